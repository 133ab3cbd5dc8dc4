"""The read and glitch measurement of benches/sense_latch.sp on synthetic waveforms with a known answer."""

import pathlib

import pytest

from deck_tools import deck_block, pwl, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sense_latch.sp"
PERIOD = 390.625e-9
T_CLOCK = 4e-6
VDD = 1.8
FRAMES = 8
FIGURES = ("wrong_reads", "dout_glitches", "dout_disturb_mv")


def measurement_block():
    return deck_block(BENCH, "* READS AND GLITCHES", "print wrong_reads dout_glitches dout_disturb_mv")


def waveforms(access_ns=30.0, flip=None, glitch=None, no_fall=None, bump_mv=0.0):
    """ReadSyn pulses in cycle 1 of each frame and a DOUT that takes '1' in even frames and '0' in odd ones.

    flip = k reads the wrong bit in frame k, glitch = (k, delay_ns) puts a 5 ns pulse across VDD/2 on DOUT that long
    after ReadSyn's fall in frame k, no_fall = k keeps ReadSyn high from frame k's rise to frame k + 1's fall, and
    bump_mv moves DOUT that far towards the other rail for 5 ns after every fall.
    """
    syn, dout = [(0, 0)], [(0, 0)]
    level = 0
    for k in range(FRAMES):
        t_rise = T_CLOCK + (4 * k + 1) * PERIOD + 0.5e-9
        t_fall = t_rise + PERIOD
        if no_fall is None or k not in (no_fall, no_fall + 1):
            syn += [(t_rise, 0), (t_rise + 1e-9, VDD), (t_fall, VDD), (t_fall + 1e-9, 0)]
        elif k == no_fall:
            syn += [(t_rise, 0), (t_rise + 1e-9, VDD)]
        else:
            syn += [(t_fall, VDD), (t_fall + 1e-9, 0)]
        bit = 1 - k % 2
        if k == flip:
            bit = 1 - bit
        if bit != level:
            t_out = t_rise + access_ns * 1e-9
            dout += [(t_out, level * VDD), (t_out + 1e-9, bit * VDD)]
            level = bit
        toward = (1 - 2 * level) * bump_mv * 1e-3
        if bump_mv:
            dout += [(t_fall + 2e-9, level * VDD), (t_fall + 3e-9, level * VDD + toward),
                     (t_fall + 8e-9, level * VDD + toward), (t_fall + 9e-9, level * VDD)]
        if glitch and glitch[0] == k:
            t_glitch = t_fall + glitch[1] * 1e-9
            dout += [(t_glitch, level * VDD), (t_glitch + 1e-9, (1 - level) * VDD),
                     (t_glitch + 6e-9, (1 - level) * VDD), (t_glitch + 7e-9, level * VDD)]
    return syn, dout


def run(tmp_path, syn, dout, dout_node="dout"):
    deck = f"""synthetic latch reads
vdd vdd 0 {VDD}
vsyn readsyn 0 pwl({pwl(syn)})
vdout {dout_node} 0 pwl({pwl(dout)})
vclock mt_clock 0 {T_CLOCK}
.tran 1n {T_CLOCK + (4 * FRAMES + 1) * PERIOD}
.control
set num_threads=1
run
let t_clock = v(mt_clock)[0]
let period = 390.625e-9
let frames = {FRAMES}
let half = vecmax(v(vdd)) / 2
{measurement_block()}
.endc
.end
"""
    _, out, figures = run_ngspice(tmp_path, deck)
    return out, {name: float(figures[name]) for name in FIGURES if name in figures}


def test_known_answer(tmp_path):
    _, figures = run(tmp_path, *waveforms())
    assert figures["wrong_reads"] == 0
    assert figures["dout_glitches"] == 0
    assert figures["dout_disturb_mv"] < 1


def test_wrong_bit_is_counted(tmp_path):
    _, figures = run(tmp_path, *waveforms(flip=3))
    assert figures["wrong_reads"] == 1


@pytest.mark.parametrize("k", [2, 5])
def test_glitch_after_fall_is_counted(tmp_path, k):
    _, figures = run(tmp_path, *waveforms(glitch=(k, 1.0)))
    assert figures["dout_glitches"] == 1
    assert figures["wrong_reads"] == 0


def test_late_glitch_in_hold_is_counted(tmp_path):
    _, figures = run(tmp_path, *waveforms(glitch=(4, 600.0)))
    assert figures["dout_glitches"] == 1


def test_glitches_in_two_frames_add(tmp_path):
    syn, dout = waveforms(glitch=(1, 1.0))
    _, more = waveforms(glitch=(6, 1.0))
    merged = sorted(set(dout) | set(more))
    _, figures = run(tmp_path, syn, merged)
    assert figures["dout_glitches"] == 2


def test_disturbance_is_measured(tmp_path):
    _, figures = run(tmp_path, *waveforms(bump_mv=300))
    assert figures["dout_disturb_mv"] == pytest.approx(300, abs=15)
    assert figures["dout_glitches"] == 0


def test_readsyn_that_never_falls_counts(tmp_path):
    _, figures = run(tmp_path, *waveforms(no_fall=3))
    assert figures["dout_glitches"] >= 1


def test_missing_waveform_is_an_error(tmp_path):
    out, figures = run(tmp_path, *waveforms(), dout_node="dout_renamed")
    assert "Error" in out or "error" in out
    assert "wrong_reads" not in figures or figures["wrong_reads"] != 0
