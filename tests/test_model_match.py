"""The model_match measurement: cell-current fit, block figures and the access comparison."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import model_match  # noqa: E402
from deck_tools import deck_block, pwl, run_ngspice  # noqa: E402

FG = np.arange(-0.3, 1.301, 0.05)


def curve(ion_is, ion_vt, ion_n, temp_c=27.0):
    return np.column_stack([FG, model_match.ekv(FG, ion_is, ion_vt, ion_n, temp_c)])


def blocks_log(ion_is=2e-6, ion_vt=1.0, ion_n=2.0, boost=0.02, leak_pa=1.0, temp_c=27.0, charge=90e3, delay=2.0,
               levels=(0.93, 0.97, 1.01, 1.05)):
    """A characterisation log whose driven reads follow t = charge / (Ion + 15 leak - Iref) + delay exactly."""
    points = curve(ion_is, ion_vt, ion_n, temp_c)
    lines = [f"ion_curve {fg:.4g} {ion + 15 * leak_pa * 1e-12:.6e}" for fg, ion in points]
    lines += [f"fg_boost_v = {boost}", "v_pre_v = 1.3", "v_trip_v = 0.8", "iref_na = 50", f"leak_pa = {leak_pa}",
              "t_zero_ns = 1.3", "readsyn_ns = 390.625"]
    for k, level in enumerate(levels, start=1):
        net = model_match.ekv(level, ion_is, ion_vt, ion_n, temp_c) * 1e9 + 15 * leak_pa * 1e-3 - 50
        lines += [f"fg_drive_v_{k} = {level}", f"t_one_ns_{k} = {charge / net + delay:.6g}"]
    return "\n".join(lines) + "\n"


def parameters(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# FIT

def test_fit_recovers_known_curve():
    ion_is, ion_vt, ion_n = model_match.fit_ekv(curve(2e-6, 0.6, 1.4), 27.0)
    assert ion_is == pytest.approx(2e-6, rel=0.02)
    assert ion_vt == pytest.approx(0.6, abs=0.004)
    assert ion_n == pytest.approx(1.4, abs=0.011)


def test_fit_follows_a_doubled_current():
    single = model_match.fit_ekv(curve(1e-6, 0.8, 1.8), 27.0)
    double = model_match.fit_ekv(curve(2e-6, 0.8, 1.8), 27.0)
    assert double[0] / single[0] == pytest.approx(2.0, rel=0.02)


def test_fit_refers_threshold_to_stored_level(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text(blocks_log(boost=0.03))
    figures = parameters(model_match.fit(log, 27.0))
    assert figures["ion_vt_v"] == pytest.approx(1.0 - 0.03, abs=0.005)
    assert figures["ion_fit_erased_na"] == pytest.approx(figures["ion_erased_na"], rel=0.03)


def test_fit_recovers_charge_and_delay(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text(blocks_log(charge=90e3, delay=2.0))
    figures = parameters(model_match.fit(log, 27.0))
    assert figures["c_sbl_ff"] == pytest.approx(90.0 / 0.5, rel=0.02)
    assert figures["t_decision_ns"] == pytest.approx(2.0, abs=0.1)


def test_fit_follows_a_doubled_charge(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text(blocks_log(charge=180e3, delay=2.0))
    assert parameters(model_match.fit(log, 27.0))["c_sbl_ff"] == pytest.approx(360.0, rel=0.02)


def test_fit_leaves_out_reads_after_readsyn(tmp_path):
    log = tmp_path / "blocks.log"
    text = blocks_log(charge=90e3, delay=2.0).replace("t_one_ns_1 = ", "t_one_ns_1 = 3000 ## ")
    log.write_text("\n".join(line.split(" ## ")[0] for line in text.splitlines()) + "\n")
    figures = parameters(model_match.fit(log, 27.0))
    assert figures["c_sbl_ff"] == pytest.approx(180.0, rel=0.02)


def test_fit_fails_on_a_zero_that_never_fell(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text(blocks_log().replace("t_zero_ns = 1.3", "t_zero_ns = 3126"))
    with pytest.raises(ValueError, match="did not fall"):
        model_match.fit(log, 27.0)


def test_fit_fails_on_short_curve(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text("\n".join(blocks_log().splitlines()[25:]))
    with pytest.raises(ValueError):
        model_match.fit(log, 27.0)


def test_fit_fails_on_missing_figure(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text(blocks_log().replace("iref_na = 50\n", ""))
    with pytest.raises(ValueError, match="iref_na"):
        model_match.fit(log, 27.0)


# FIGURES

def test_figure_takes_last_value():
    assert model_match.figure("access_ns = 10\naccess_ns = 12.5\n", "access_ns") == 12.5


def test_figure_rejects_garbled_value():
    with pytest.raises(ValueError):
        model_match.figure("access_ns = nan\n", "access_ns")
    with pytest.raises(ValueError):
        model_match.figure("access_ns = \n", "access_ns")


# COMPARISON

def write_pair(tmp_path, transistor, model):
    read = tmp_path / "read.log"
    read.write_text(f"bit_errors = 0\naccess_ns = {transistor}\n")
    result = tmp_path / "model.log"
    result.write_text(f"model_access_ns = {model}\nmodel_bit_errors = 0\n")
    return read, result


@pytest.mark.parametrize("transistor, model", [(100.0, 110.0), (100.0, 90.0)])
def test_error_in_both_directions(tmp_path, transistor, model):
    read, result = write_pair(tmp_path, transistor, model)
    figures = dict(line.split(" = ") for line in model_match.compare(read, result).splitlines())
    assert float(figures["access_error_pct"]) == pytest.approx(10.0)


def test_error_is_against_the_transistors(tmp_path):
    read, result = write_pair(tmp_path, 50.0, 100.0)
    figures = dict(line.split(" = ") for line in model_match.compare(read, result).splitlines())
    assert float(figures["access_error_pct"]) == pytest.approx(100.0)


def test_compare_fails_without_model_figure(tmp_path):
    read, result = write_pair(tmp_path, 100.0, 110.0)
    result.write_text("model_bit_errors = 0\n")
    with pytest.raises(ValueError):
        model_match.compare(read, result)


def test_compare_fails_on_zero_transistor_access(tmp_path):
    read, result = write_pair(tmp_path, 0.0, 110.0)
    with pytest.raises(ValueError):
        model_match.compare(read, result)


# READ_WORD MEASUREMENT

READ_DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "read_word.sp"
WORD = [1, 1, 0, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1]
T0 = 200e-9
TC = 390.625e-9
VDD = 1.8
ZERO_NS = 1.3


def read_waveforms(rise_ns=40.0, fall_ns=ZERO_NS, stuck=None, late=None, flip=None, no_readsyn=None):
    """ReadSyn pulses at the pin and a DOUT that follows the stored word as the sense amplifier drives it.

    A '1' after a '1' dips to 0 at ZERO_NS and comes back at rise_ns. stuck = k leaves DOUT where it was in frame k,
    late = (k, ns) moves frame k's edge to ns after ReadSyn's rise, flip = k shows the wrong bit in frame k and
    no_readsyn = k drops frame k's ReadSyn pulse.
    """
    syn, dout = [(0, 0)], [(0, 0)]
    level = 0
    for k, bit in enumerate(WORD):
        t_rise = T0 + (4 * k + 1) * TC + 0.4e-9
        if k != no_readsyn:
            syn += [(t_rise, 0), (t_rise + 0.2e-9, VDD), (t_rise + TC, VDD), (t_rise + TC + 0.2e-9, 0)]
        shown = bit ^ 1 if k == flip else bit
        delay = (rise_ns if shown else fall_ns) * 1e-9
        if late and late[0] == k:
            delay = late[1] * 1e-9
        if k == stuck:
            continue
        if shown and level:
            t_dip = t_rise + ZERO_NS * 1e-9
            dout += [(t_dip, VDD), (t_dip + 0.3e-9, 0), (t_rise + delay, 0), (t_rise + delay + 0.3e-9, VDD)]
        elif shown != level:
            dout += [(t_rise + delay, level * VDD), (t_rise + delay + 0.3e-9, shown * VDD)]
        level = shown
    return syn, dout


def run_read_measure(tmp_path, syn, dout, dout_node="dout"):
    block = deck_block(READ_DECK, "* BITS READ", "print bit_errors access_ns")
    deck = f"""synthetic read_word frames
vdd vdd 0 {VDD}
vsyn readsyn 0 pwl({pwl(syn)})
vdout {dout_node} 0 pwl({pwl(dout)})
.tran 0.1n {T0 + 65 * TC}
.control
set num_threads=1
run
let t0 = {T0}
let tc = {TC}
let half = {VDD / 2}
{block}
.endc
.end
"""
    code, out, figures = run_ngspice(tmp_path, deck)
    return code, out, {name: float(figures[name]) for name in ("bit_errors", "access_ns") if name in figures}


def test_read_word_known_answer(tmp_path):
    code, _, figures = run_read_measure(tmp_path, *read_waveforms(rise_ns=40.0))
    assert code == 0
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(40.15, abs=0.3)


def test_read_word_doubled_access_is_seen(tmp_path):
    _, _, figures = run_read_measure(tmp_path, *read_waveforms(rise_ns=80.0))
    assert figures["access_ns"] == pytest.approx(80.15, abs=0.3)


def test_read_word_worst_of_both_orders(tmp_path):
    _, _, figures = run_read_measure(tmp_path, *read_waveforms(rise_ns=20.0, fall_ns=45.0))
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(45.15, abs=0.3)


def test_read_word_wrong_bit_is_counted(tmp_path):
    _, _, figures = run_read_measure(tmp_path, *read_waveforms(flip=4))
    assert figures["bit_errors"] == 1


@pytest.mark.parametrize("frame, bit", [(6, 1), (2, 0)])
def test_read_word_unresolved_frame_does_not_inherit(tmp_path, frame, bit):
    """Frame 6 is a '1' after four '0' reads, whose DOUT then rises only in frame 7; frame 2 is a '0' after a '1',
    whose DOUT never falls before frame 3. Neither may take an access from another frame."""
    assert WORD[frame] == bit and WORD[frame - 1] != bit
    _, out, figures = run_read_measure(tmp_path, *read_waveforms(stuck=frame))
    assert figures["bit_errors"] >= 1
    assert figures["access_ns"] >= 1e9
    assert f"frame {frame}, DOUT did not cross" in out


@pytest.mark.parametrize("frame", [10, 14])
def test_read_word_edge_after_readsyn_fails(tmp_path, frame):
    """A '1' (frame 10) or a '0' (frame 14) whose DOUT edge comes after ReadSyn has fallen."""
    _, _, figures = run_read_measure(tmp_path, *read_waveforms(late=(frame, 400.0)))
    assert figures["bit_errors"] >= 1
    assert figures["access_ns"] >= 1e9


def test_read_word_missing_readsyn_fails_the_run(tmp_path):
    code, out, figures = run_read_measure(tmp_path, *read_waveforms(no_readsyn=9))
    assert code != 0
    assert "frame 9 has no ReadSyn pulse" in out
    assert "access_ns" not in figures


def test_read_word_missing_dout_fails(tmp_path):
    code, out, figures = run_read_measure(tmp_path, *read_waveforms(), dout_node="dout_renamed")
    assert code != 0 or "error" in out.lower()
    assert "access_ns" not in figures or figures["access_ns"] >= 1e9


# UNSELECTED COLUMNS

BLOCKS_DECK = READ_DECK.with_name("model_match_blocks.sp")
COLUMN = """* column, extracted
.subckt column vdd vss sl tg csel cseln sbl rbl_pin
X1 rbl csel sbl vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 rbl cseln sbl vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 mid rwl0 rbl vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
Cw1 csel sbl 2e-16
Cw2 cseln sbl 0.4e-16
Cw3 rbl sbl 2.2e-16
Cw4 sbl vdd 0.5e-16
Cw5 sbl vss 0.6e-16
Cw6 rwl0 sbl 0.1e-16
Cw7 rbl vss 10e-15
Cw8 rbl sl 2e-15
Cw9 cg0 sl 5e-15
.ends column
"""
OTHERS = """xothers_n rbl_others csel_off sbl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xothers_p rbl_others cseln_off sbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
cothers_csel sbl csel_off 3f
cothers_cseln sbl cseln_off 0.6f
cothers_rbl sbl rbl_others 3.3f
cothers_vdd sbl vdd 0.75f
cothers_vss sbl 0 1.05f
cothers_rbl_wire rbl_others 0 180f
cothers_sl sl 0 105f
"""


def test_load_of_fifteen_columns_passes():
    figures = dict(line.split(" = ") for line in model_match.check_load(COLUMN, [("deck", OTHERS)]).splitlines())
    assert float(figures["unselected_sl_ff"]) == pytest.approx(105.0)
    assert float(figures["unselected_vss_ff"]) == pytest.approx(1.05)


@pytest.mark.parametrize("line, value", [("cothers_sl sl 0 105f", "210f"), ("cothers_csel sbl csel_off 3f", "3.1f"),
                                         ("cothers_rbl_wire rbl_others 0 180f", "90f")])
def test_load_off_the_extraction_fails(line, value):
    deck = OTHERS.replace(line, line.rsplit(" ", 1)[0] + " " + value)
    with pytest.raises(ValueError, match=line.split()[0]):
        model_match.check_load(COLUMN, [("deck", deck)])


def test_load_follows_a_changed_extraction():
    with pytest.raises(ValueError, match="cothers_vdd"):
        model_match.check_load(COLUMN.replace("Cw4 sbl vdd 0.5e-16", "Cw4 sbl vdd 1e-16"), [("deck", OTHERS)])


def test_load_missing_capacitor_fails():
    with pytest.raises(ValueError, match="no cothers_sl"):
        model_match.check_load(COLUMN, [("deck", OTHERS.replace("cothers_sl sl 0 105f\n", ""))])


@pytest.mark.parametrize("old, new", [("pd=1.42 ps=1.42 m=15\nxothers_p", "pd=1.42 ps=1.42 m=1\nxothers_p"),
                                      ("w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15\ncothers",
                                       "w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15\ncothers")])
def test_select_pair_off_the_extraction_fails(old, new):
    assert old in OTHERS
    with pytest.raises(ValueError, match="select device"):
        model_match.check_load(COLUMN, [("deck", OTHERS.replace(old, new))])


def test_netlist_without_column_fails():
    with pytest.raises(ValueError, match="no subcircuit column"):
        model_match.check_load(COLUMN.replace("column", "col"), [("deck", OTHERS)])


def test_read_and_blocks_decks_carry_the_same_columns():
    read = model_match.deck_load(READ_DECK.read_text())
    blocks = model_match.deck_load(BLOCKS_DECK.read_text())
    assert read == blocks
    assert len(read[0]) == 7 and sorted(read[1]) == ["csel", "cseln"]


def test_compare_passes_transistor_bit_errors(tmp_path):
    read, result = write_pair(tmp_path, 100.0, 110.0)
    read.write_text("bit_errors = 3\naccess_ns = 100\n")
    figures = dict(line.split(" = ") for line in model_match.compare(read, result).splitlines())
    assert figures["transistor_bit_errors"] == "3"


def test_select_of_the_wrong_kind_fails():
    swapped = OTHERS.replace("csel_off sbl 0 sky130_fd_pr__nfet_01v8", "csel_off sbl 0 sky130_fd_pr__pfet_01v8")
    with pytest.raises(ValueError, match="pfet_01v8, the extracted column's sky130_fd_pr__nfet_01v8"):
        model_match.check_load(COLUMN, [("deck", swapped)])
