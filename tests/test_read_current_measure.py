"""The supply current and word check of benches/read_current.sp on synthetic waveforms with a known answer."""

import pathlib

import pytest

from deck_tools import deck_block, pwl, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "read_current.sp"
PERIOD = 390.625e-9
T_CLOCK = 40.2e-6
VDD = 1.8


def measurement_block():
    return deck_block(BENCH, "let t_clock = v(mt_clock)[0]", "print idd_ua idd_vdd_ua idd_vpp_ua ones")


def dout_wave(bits):
    """DOUT holding bits[k] from cycle 1 of frame k (E(9 + 4k)) to cycle 1 of the next frame."""
    points, level = [(0, 0)], 0
    for k, bit in enumerate(bits):
        t_change = T_CLOCK + (9 + 4 * k) * PERIOD + 20e-9
        if bit != level:
            points += [(t_change, level * VDD), (t_change + 1e-9, bit * VDD)]
            level = bit
    return pwl(points)


def run(tmp_path, bits, vdd_ohms=1.8e6, vpp_ohms=5e6):
    deck = f"""synthetic supply current
vdd vdd 0 {VDD}
rload vdd 0 {vdd_ohms}
vpp vpp 0 5
rpp vpp 0 {vpp_ohms}
vdout dout 0 pwl({dout_wave(bits)})
vclock mt_clock 0 {T_CLOCK}
.tran 5n {T_CLOCK + 82 * PERIOD}
.control
set num_threads=1
run
{measurement_block()}
.endc
.end
"""
    code, _, figures = run_ngspice(tmp_path, deck)
    return code, {name: float(value) for name, value in figures.items()}


ALTERNATING = [k % 2 for k in range(20)]


def test_known_answer(tmp_path):
    code, figures = run(tmp_path, ALTERNATING)
    assert code == 0
    assert figures["idd_vdd_ua"] == pytest.approx(1.0, rel=0.01)
    assert figures["idd_vpp_ua"] == pytest.approx(1.0, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(2.0, rel=0.01)
    assert figures["ones"] == 8


def test_doubled_current_is_seen(tmp_path):
    code, figures = run(tmp_path, ALTERNATING, vdd_ohms=0.9e6)
    assert code == 0
    assert figures["idd_vdd_ua"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("k", [2, 17])
def test_wrong_bit_voids_the_run(tmp_path, k):
    bits = list(ALTERNATING)
    bits[k] ^= 1
    code, figures = run(tmp_path, bits)
    assert code != 0
    assert "idd_ua" not in figures


def test_shifted_word_voids_the_run(tmp_path):
    code, figures = run(tmp_path, [1 - bit for bit in ALTERNATING])
    assert code != 0
    assert "idd_ua" not in figures


def test_silent_dout_voids_the_run(tmp_path):
    code, figures = run(tmp_path, [0] * 20)
    assert code != 0
