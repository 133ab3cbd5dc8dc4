"""The oxide split, decay integration and deck parsing of benches/retention.py, and the ladder measurement of
benches/decayed_read.sp, on inputs with a known answer."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import retention  # noqa: E402

YEAR = retention.YEAR
COX = 3.9 * retention.EPSILON_0 / 4.23e-9
MODEL = {"toxe": 4.23e-9, "epsrox": 3.9, "cgso": 5.0e-11, "cgsl": 1.0e-11, "cf": 1.2e-11, "dwc": 0.0}
FLAT_BAND = {"Cc": 0.26, "Ct": 0.90}


def synthetic_point(v, ldd_share=0.5):
    """One sweep point: channel charge Cox W L (V - flat band) with ngspice's pMOS sign, and an LDD overlap that
    holds ldd_share of its full capacitance at every level."""
    devices = {}
    for name, (width, length) in retention.CAPACITORS.items():
        qg = -COX * width * length * (v - FLAT_BAND[name])
        overlap = (MODEL["cgso"] + MODEL["cf"] + ldd_share * MODEL["cgsl"]) * width
        devices[name] = (qg, overlap, overlap)
    return (v, 10e-15, devices)


def synthetic_points(**keywords):
    return [synthetic_point(v, **keywords) for v in retention.GRID]


def models():
    return {name: dict(MODEL) for name in retention.CAPACITORS}


def region(regions, name):
    return next(entry for entry in regions if entry[0] == name)


def value_at(entry, v):
    return retention.Table(retention.GRID, entry[3])(v)


# OXIDE SPLIT
def test_channel_oxide_voltage_is_charge_over_cox():
    regions = retention.oxide_regions(synthetic_points(), models())
    assert value_at(region(regions, "Cc_channel"), 0.99) == pytest.approx(0.99 - 0.26, abs=1e-9)
    assert value_at(region(regions, "Ct_channel"), 0.99) == pytest.approx(0.99 - 0.90, abs=1e-9)
    assert value_at(region(regions, "Ct_channel"), 0.0) == pytest.approx(-0.90, abs=1e-9)
    assert region(regions, "Cc_channel")[1] == pytest.approx(1.26e-6 * 0.84e-6)


def test_overlap_sees_the_level_and_ldd_its_share():
    regions = retention.oxide_regions(synthetic_points(ldd_share=0.5), models())
    overlap = region(regions, "Ct_overlap")
    ldd = region(regions, "Ct_ldd")
    assert value_at(overlap, 0.99) == pytest.approx(0.99)
    assert overlap[1] == pytest.approx(2 * MODEL["cgso"] * 0.42e-6 / COX)
    assert value_at(ldd, 0.99) == pytest.approx(0.495, rel=1e-6)
    assert value_at(ldd, -0.4) == pytest.approx(-0.2, rel=1e-6)
    assert ldd[1] == pytest.approx(2 * MODEL["cgsl"] * 0.42e-6 / COX)


def test_fringe_is_left_out():
    regions = retention.oxide_regions(synthetic_points(ldd_share=0.0), models())
    assert value_at(region(regions, "Cc_ldd"), 0.99) == pytest.approx(0.0, abs=1e-12)


def test_overlap_that_does_not_fit_the_model_fails():
    points = synthetic_points()
    v, c_total, devices = points[50]
    qg, cgso, cgdo = devices["Ct"]
    devices = dict(devices, Ct=(qg, 0.9 * cgso, 0.9 * cgdo))
    points[50] = (v, c_total, devices)
    with pytest.raises(retention.DeckError):
        retention.oxide_regions(points, models())


def test_leakage_takes_each_region_at_its_own_voltage_and_area():
    regions = retention.oxide_regions(synthetic_points(), models())
    parts = {name: (vox, current) for name, vox, current in retention.leakage_parts(regions, retention.GRID)(0.99)}
    assert parts["Cc_channel"][1] == pytest.approx(retention.fn_current(0.73, 1.26e-6 * 0.84e-6), rel=1e-6)
    assert parts["Ct_overlap"][1] == pytest.approx(
        retention.fn_current(0.99, 2 * MODEL["cgso"] * 0.42e-6 / COX), rel=1e-6)
    assert parts["Mr"][1] == pytest.approx(retention.fn_current(0.99, 0.84e-6 * 0.5e-6, 11.6e-9), rel=1e-6)
    assert parts["Ct_channel"][1] > 0
    assert retention.leakage_parts(regions, retention.GRID)(0.5)[3][2] < 0


# DECAY
def linear(conductance, rest):
    return lambda v: conductance * (v - rest)


def test_exponential_decay_and_crossings_in_either_order():
    capacitance = 10e-15
    conductance = capacitance / YEAR
    times = [YEAR / 12, YEAR, 2 * YEAR]
    for thresholds in ([0.9, 0.5], [0.5, 0.9]):
        found, crossed = retention.decay(lambda v: capacitance, linear(conductance, 0.0), 1.0, times, thresholds)
        for t in times:
            assert found[t] == pytest.approx(math.exp(-t / YEAR), abs=2e-4)
        assert crossed[0.9] == pytest.approx(YEAR * math.log(1 / 0.9), rel=2e-3)
        assert crossed[0.5] == pytest.approx(YEAR * math.log(2), rel=2e-3)


def test_negative_current_lifts_the_level():
    capacitance = 5e-15
    conductance = capacitance / YEAR
    found, crossed = retention.decay(lambda v: capacitance, linear(conductance, 0.8), 0.1, [YEAR], [0.5])
    assert found[YEAR] == pytest.approx(0.8 - 0.7 * math.exp(-1), abs=2e-4)
    assert crossed[0.5] == pytest.approx(YEAR * math.log(0.7 / 0.3), rel=2e-3)


def test_level_settles_where_the_current_vanishes():
    capacitance = 10e-15
    conductance = capacitance / YEAR
    found, crossed = retention.decay(lambda v: capacitance, linear(conductance, 0.3), 0.99, [30 * YEAR], [0.2])
    assert found[30 * YEAR] == pytest.approx(0.3, abs=1e-3)
    assert crossed[0.2] is None


# DECK OUTPUT
def deck_text(drop=None, garble=None, missing_key=None):
    lines = []
    for temperature in retention.TEMPERATURES:
        for k, v in enumerate(retention.GRID):
            _, c_total, devices = synthetic_point(v)
            values = [c_total, *devices["Cc"], *devices["Ct"]]
            line = f"point {temperature} {v} " + " ".join(f"{value:.6e}" for value in values)
            if (temperature, k) == drop:
                continue
            if (temperature, k) == garble:
                line = line.replace("e-15", "e-1x", 1)
            lines.append(line)
    for name in retention.CAPACITORS:
        lines += [f"device {name}", " BSIM4v5 models (Berkeley Short Channel IGFET Model-4)", "      model x"]
        lines += [f"       {key}      {value:g}" for key, value in MODEL.items() if key != missing_key]
    return "\n".join(lines) + "\n"


def test_deck_output_parses():
    points, parsed = retention.parse_deck(deck_text())
    assert sorted(points) == retention.TEMPERATURES
    assert len(points[27]) == len(retention.GRID)
    assert parsed["Ct"]["cgsl"] == pytest.approx(MODEL["cgsl"])


@pytest.mark.parametrize("damage", [{"drop": (70, 10)}, {"drop": (0, 72)}, {"garble": (27, 5)},
                                    {"missing_key": "cf"}])
def test_damaged_deck_output_fails(damage):
    with pytest.raises(retention.DeckError):
        retention.parse_deck(deck_text(**damage))


def test_empty_deck_output_fails():
    with pytest.raises(retention.DeckError):
        retention.parse_deck("")


# DECAYED READ MEASUREMENT
# The frame, access and level-limit block of benches/decayed_read.sp on synthetic ReadSyn and DOUT waveforms.
from deck_tools import deck_block, pwl, run_ngspice  # noqa: E402

DECAYED_READ = ROOT / "benches" / "decayed_read.sp"
PERIOD = 390.625e-9
T_CLOCK = 2e-6
VDD = 1.8
LADDER = [0.99, 0.96, 0.93, 0.90, 0.86, 0.81, 0.73, 0.60]
COLUMNS = list(range(16)) + list(range(15, -1, -1))


def ladder_block():
    return deck_block(DECAYED_READ, "let t_clock = v(mt_clock)[0]", 'so the limit lies above it"\nend')


def read_waveforms(passes, access_ns, zero_ns=40.0, invert=False, missing_syn=None):
    """ReadSyn pulses 1.5 ns after their clock edges and a DOUT that turns to each frame's bit access_ns(f) after
    ReadSyn rises; None for a '1' keeps DOUT where it was, as a cell too weak to trip the latch."""
    syn, dout = [(0, 0)], [(0, 0)]
    level = 0
    for f in range(16 * passes):
        bit = COLUMNS[f] % 2
        t_rise = T_CLOCK + (9 + 4 * f) * PERIOD + 1.5e-9
        if f != missing_syn:
            syn += [(t_rise, 0), (t_rise + 1e-9, VDD), (t_rise + PERIOD, VDD), (t_rise + PERIOD + 1e-9, 0)]
        delay = access_ns(f) if bit else zero_ns
        shown = bit ^ invert
        if delay is not None and shown != level:
            t_out = t_rise + 0.5e-9 + delay * 1e-9
            dout += [(t_out, level * VDD), (t_out + 1e-9, shown * VDD)]
            level = shown
    return syn, dout


def run_ladder(tmp_path, passes, syn, dout, ladder=LADDER):
    levels = "\n".join(f"vmt_one{k + 1} mt_one{k + 1} 0 {value}" for k, value in enumerate(ladder))
    deck = f"""synthetic ladder read
vdd vdd 0 {VDD}
vsyn readsyn 0 pwl({pwl(syn)})
{"" if dout is None else f"vdout dout 0 pwl({pwl(dout)})"}
vmt_clock mt_clock 0 {T_CLOCK}
vmt_passes mt_passes 0 {passes}
{levels}
.tran 5n {T_CLOCK + (8 + 64 * passes) * PERIOD}
.control
set num_threads=1
run
{ladder_block()}
.endc
.end
"""
    return run_ngspice(tmp_path, deck)


def figure(figures, name):
    return float(figures[name])


def level_of(f):
    return COLUMNS[f] // 2


def test_known_access_ladder(tmp_path):
    syn, dout = read_waveforms(1, lambda f: 50 + 40 * (level_of(f) + 1))
    code, out, figures = run_ladder(tmp_path, 1, syn, dout)
    assert code == 0, out
    assert figure(figures, "one1_forward_access_ns") == pytest.approx(90.5, abs=1)
    assert figure(figures, "one6_forward_access_ns") == pytest.approx(290.5, abs=1)
    assert figure(figures, "one6_forward_ok") == 1
    assert figure(figures, "one7_forward_ok") == 0
    assert figure(figures, "passed_levels") == 6
    assert figure(figures, "erased_read_limit_v") == pytest.approx(0.81)
    assert figure(figures, "zero_errors") == 0
    assert figure(figures, "zero_access_ns") == pytest.approx(40.5, abs=1)
    assert "one1_reverse_ok" not in figures


def test_weak_one_does_not_inherit_the_crossing_before_it(tmp_path):
    syn, dout = read_waveforms(1, lambda f: None if level_of(f) == 2 else 100)
    code, out, figures = run_ladder(tmp_path, 1, syn, dout)
    assert code == 0, out
    assert figure(figures, "one2_forward_ok") == 1
    assert figure(figures, "one3_forward_ok") == 0
    assert figure(figures, "one3_forward_access_ns") > 1e6
    assert figure(figures, "one4_forward_ok") == 1
    assert figure(figures, "passed_levels") == 2
    assert figure(figures, "erased_read_limit_v") == pytest.approx(0.96)
    assert figure(figures, "zero_errors") == 0


def test_reverse_pass_counts(tmp_path):
    syn, dout = read_waveforms(2, lambda f: 350 if f >= 16 and level_of(f) == 1 else 100)
    code, out, figures = run_ladder(tmp_path, 2, syn, dout)
    assert code == 0, out
    assert figure(figures, "one2_forward_ok") == 1
    assert figure(figures, "one2_reverse_ok") == 0
    assert figure(figures, "one2_reverse_access_ns") == pytest.approx(350.5, abs=1)
    assert figure(figures, "passed_levels") == 1
    assert figure(figures, "erased_read_limit_v") == pytest.approx(0.99)


def test_inverted_dout_passes_nothing(tmp_path):
    syn, dout = read_waveforms(1, lambda f: 100, invert=True)
    code, out, figures = run_ladder(tmp_path, 1, syn, dout)
    assert code == 0, out
    assert figure(figures, "passed_levels") == 0
    assert "erased_read_limit_v" not in figures
    assert figure(figures, "zero_errors") == 8


def test_missing_readsyn_fails_its_bit(tmp_path):
    syn, dout = read_waveforms(1, lambda f: 100, missing_syn=5)
    code, out, figures = run_ladder(tmp_path, 1, syn, dout)
    assert code == 0, out
    assert figure(figures, "readsyn_missing") == 1
    assert figure(figures, "one3_forward_ok") == 0
    assert figure(figures, "passed_levels") == 2


def test_rising_ladder_is_refused(tmp_path):
    syn, dout = read_waveforms(1, lambda f: 100)
    code, out, figures = run_ladder(tmp_path, 1, syn, dout, ladder=[0.99, 0.96, 0.97, 0.90, 0.86, 0.81, 0.73, 0.60])
    assert code != 0
    assert "does not fall at one3" in out
    assert "passed_levels" not in figures


def test_missing_dout_passes_nothing(tmp_path):
    syn, _ = read_waveforms(1, lambda f: 100)
    code, out, figures = run_ladder(tmp_path, 1, syn, None)
    assert "erased_read_limit_v" not in figures
    assert code != 0 or figure(figures, "passed_levels") == 0
