"""The bit and access measurement of benches/macro_rw.sp on synthetic waveforms with a known answer."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "macro_rw.sp"
PERIOD = 390.625e-9
T_CLOCK = 100.7e-3
VDD = 1.8
WRITTEN = [1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 0, 1, 1]
UNTOUCHED = [0, 1, 1, 0, 1, 0, 0, 1, 0, 0, 1, 1, 1, 1, 0, 0]


def measurement_block():
    text = BENCH.read_text()
    start = text.index("* BITS READ")
    end = text.index("print bit_errors access_ns") + len("print bit_errors access_ns")
    return text[start:end]


def pwl(points):
    return " ".join(f"{t:.12g} {v:g}" for t, v in points)


def waveforms(rise_ns, fall_ns, flip=None, stuck=None):
    """readsyn pulses at the sequencer's frames and a DOUT that follows the stored bits."""
    bits = WRITTEN + UNTOUCHED
    shown = list(bits)
    if flip is not None:
        shown[flip] ^= 1
    syn, dout = [(0, 0)], [(0, 0)]
    level = 0
    for k, bit in enumerate(shown):
        frame = k if k < 16 else k + 16
        t_syn = T_CLOCK + (9 + 4 * frame) * PERIOD
        syn += [(t_syn, 0), (t_syn + 1e-9, VDD), (t_syn + PERIOD, VDD), (t_syn + PERIOD + 1e-9, 0)]
        if bit != level and k != stuck:
            t_out = t_syn + 0.5e-9 + (rise_ns if bit else fall_ns) * 1e-9
            dout += [(t_out, level * VDD), (t_out + 1e-9, bit * VDD)]
            level = bit
    return syn, dout


def run(tmp_path, syn, dout, dout_node="dout"):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = f"""synthetic read-back
vdd vdd 0 {VDD}
vsyn readsyn 0 pwl({pwl(syn)})
vdout {dout_node} 0 pwl({pwl(dout)})
vclock mt_clock 0 {T_CLOCK}
.tran 10u {T_CLOCK + 200 * PERIOD}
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
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    out = result.stdout + result.stderr
    figures = dict(re.findall(r"^(bit_errors|access_ns) = (\S+)", out, re.M))
    return out, {name: float(value) for name, value in figures.items()}


def test_known_answer(tmp_path):
    _, figures = run(tmp_path, *waveforms(rise_ns=40, fall_ns=25))
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(40, abs=1.5)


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
