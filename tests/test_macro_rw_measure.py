"""The bit, access and ReadSyn timing measurements of benches/macro_rw.sp on synthetic waveforms with a known answer."""

import pathlib

import pytest

from deck_tools import deck_block, pwl, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "macro_rw.sp"
PERIOD = 390.625e-9
T_CLOCK = 100.7e-3
VDD = 1.8
WRITTEN = [1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 0, 1, 1]
UNTOUCHED = [0, 1, 1, 0, 1, 0, 0, 1]
FIGURES = ("bit_errors", "access_ns", "access_written_ns", "access_untouched_ns", "readsyn_skew_ns")


def measurement_block():
    return deck_block(BENCH, "* BITS READ", "print readsyn_skew_ns")


def frame_of(k):
    return k if k < 16 else k + 16


def waveforms(rise_ns, fall_ns, flip=None, stuck=None, skew_ns=2.0, late=None, slip=None, clock_gap=None,
              rise_untouched_ns=None):
    """Host clock bursts, ReadSyn pulses a fixed delay after their clock edges, and a DOUT that follows the bits.

    late = (k, edge, extra_ns) delays one ReadSyn edge of bit k ("rise" or "fall"), slip = (k, cycles) moves the whole
    ReadSyn pulse of bit k by whole clock cycles, clock_gap = n removes clock edge E(n), and rise_untouched_ns gives
    the untouched row's rising DOUT edges a delay of their own.
    """
    bits = WRITTEN + UNTOUCHED
    shown = list(bits)
    if flip is not None:
        shown[flip] ^= 1
    clk = [(0, 0)]
    for n in list(range(0, 74)) + list(range(127, 170)):
        if n == clock_gap:
            continue
        t_edge = T_CLOCK + n * PERIOD
        clk += [(t_edge, 0), (t_edge + 1e-9, VDD), (t_edge + PERIOD / 2, VDD), (t_edge + PERIOD / 2 + 1e-9, 0)]
    syn, dout = [(0, 0)], [(0, 0)]
    level = 0
    for k, bit in enumerate(shown):
        frame = frame_of(k)
        shift = slip[1] * PERIOD if slip and slip[0] == k else 0
        t_rise = T_CLOCK + (9 + 4 * frame) * PERIOD + skew_ns * 1e-9 + shift
        t_fall = t_rise + PERIOD
        if late and late[0] == k:
            if late[1] == "rise":
                t_rise += late[2] * 1e-9
            else:
                t_fall += late[2] * 1e-9
        syn += [(t_rise, 0), (t_rise + 1e-9, VDD), (t_fall, VDD), (t_fall + 1e-9, 0)]
        if bit != level and k != stuck:
            rise = rise_untouched_ns if rise_untouched_ns is not None and k >= 16 else rise_ns
            t_out = t_rise + 0.5e-9 + (rise if bit else fall_ns) * 1e-9
            dout += [(t_out, level * VDD), (t_out + 1e-9, bit * VDD)]
            level = bit
    return clk, syn, dout


def run(tmp_path, clk, syn, dout, dout_node="dout"):
    deck = f"""synthetic read-back
vdd vdd 0 {VDD}
vclk clk 0 pwl({pwl(clk)})
vsyn readsyn 0 pwl({pwl(syn)})
vdout {dout_node} 0 pwl({pwl(dout)})
vclock mt_clock 0 {T_CLOCK}
.tran 10u {T_CLOCK + 171 * PERIOD}
.control
set num_threads=1
run
let t_clock = v(mt_clock)[0]
let period = 390.625e-9
let vdd_run = vecmax(v(vdd))
let half = vdd_run / 2
{measurement_block()}
.endc
.end
"""
    _, out, figures = run_ngspice(tmp_path, deck, timeout=300)
    return out, {name: float(figures[name]) for name in FIGURES if name in figures}


def test_known_answer(tmp_path):
    _, figures = run(tmp_path, *waveforms(rise_ns=40, fall_ns=25))
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(40, abs=1.5)
    assert figures["readsyn_skew_ns"] == pytest.approx(2.0, abs=0.5)


def test_worst_edge_in_both_orders(tmp_path):
    _, figures = run(tmp_path, *waveforms(rise_ns=25, fall_ns=40))
    assert figures["access_ns"] == pytest.approx(40, abs=1.5)


def test_doubled_delay_is_seen(tmp_path):
    _, figures = run(tmp_path, *waveforms(rise_ns=80, fall_ns=25))
    assert figures["access_ns"] == pytest.approx(80, abs=1.5)


def test_wrong_bit_is_counted(tmp_path):
    _, figures = run(tmp_path, *waveforms(rise_ns=40, fall_ns=25, flip=5))
    assert figures["bit_errors"] == 1


def test_missing_edge_fails_access(tmp_path):
    _, figures = run(tmp_path, *waveforms(rise_ns=40, fall_ns=25, stuck=2))
    assert figures["bit_errors"] >= 1
    assert figures["access_ns"] > 300


def test_missing_waveform_is_an_error(tmp_path):
    out, figures = run(tmp_path, *waveforms(rise_ns=40, fall_ns=25), dout_node="dout_renamed")
    assert "Error" in out or "error" in out


def test_doubled_skew_is_seen(tmp_path):
    _, figures = run(tmp_path, *waveforms(rise_ns=40, fall_ns=25, skew_ns=4.0))
    assert figures["readsyn_skew_ns"] == pytest.approx(4.0, abs=0.5)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("k", [3, 20])
def test_worst_readsyn_edge_in_both_orders(tmp_path, edge, k):
    _, figures = run(tmp_path, *waveforms(rise_ns=40, fall_ns=25, late=(k, edge, 7.0)))
    assert figures["readsyn_skew_ns"] == pytest.approx(9.0, abs=0.5)


@pytest.mark.parametrize("cycles", [2, -2])
def test_slipped_frame_fails_skew(tmp_path, cycles):
    _, figures = run(tmp_path, *waveforms(rise_ns=40, fall_ns=25, slip=(23, cycles)))
    assert figures["readsyn_skew_ns"] > 90


def test_missing_clock_edge_fails_skew(tmp_path):
    _, figures = run(tmp_path, *waveforms(rise_ns=40, fall_ns=25, clock_gap=9 + 4 * 6))
    assert figures["readsyn_skew_ns"] > 1e8


@pytest.mark.parametrize("written_ns, untouched_ns", [(40, 70), (70, 40)])
def test_access_of_each_row_in_both_orders(tmp_path, written_ns, untouched_ns):
    _, figures = run(tmp_path, *waveforms(rise_ns=written_ns, fall_ns=25, rise_untouched_ns=untouched_ns))
    assert figures["access_written_ns"] == pytest.approx(written_ns, abs=1.5)
    assert figures["access_untouched_ns"] == pytest.approx(untouched_ns, abs=1.5)
    assert figures["access_ns"] == pytest.approx(max(written_ns, untouched_ns), abs=1.5)

