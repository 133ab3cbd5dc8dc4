"""Known-answer test of models/fn_tunnel.va: ngspice against a direct integration of the same law."""

import pathlib
import shutil
import subprocess

import pytest

from fn_reference import integrate

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "fn_linear_cell.sp"
CC, CT = 8.7e-15, 0.55e-15
AREA = 0.063e-12
VW = 5.0
T_END = 10e-3
PROBES = [50e-6, 200e-6, 1e-3, 10e-3]
TOLERANCE = 0.03


def build_osdi(source, target):
    assert shutil.which("openvaf"), "openvaf is not installed"
    subprocess.run(["openvaf", str(source), "-o", str(target)], check=True, capture_output=True)
    return target


def simulate(tmp_path, osdi, area, extra_options="", t_end=T_END):
    assert shutil.which("ngspice"), "ngspice is not installed"
    out = tmp_path / "fg.txt"
    deck = DECK.read_text()
    deck = deck.replace("OSDI_PATH", str(osdi)).replace("TSTOP", repr(t_end))
    deck = deck.replace("OUT_PATH", str(out)).replace("EXTRA_OPTIONS", extra_options)
    deck = deck.replace(".param area=0.063e-12", f".param area={area!r}")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    subprocess.run(["ngspice", "-b", str(path)], check=True, capture_output=True, cwd=tmp_path, timeout=120)
    rows = [line.split() for line in out.read_text().splitlines() if line.strip()]
    assert rows, "ngspice wrote no data"
    return [(float(r[0]), float(r[1])) for r in rows]


def value_at(trace, t):
    if abs(t - trace[-1][0]) < 1e-9:
        return trace[-1][1]
    for (t0, v0), (t1, v1) in zip(trace, trace[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
    raise ValueError(f"time {t} outside the trace")


def shift_errors(simulated, probes=PROBES):
    """Relative error of the tunnelling shift of FG (FG minus its capacitive value) at each probe time."""
    reference = integrate(CC, CT, AREA, [(0, 0.0)], [(0, 0.0), (10e-6, 0.0), (11e-6, VW)], max(probes))
    capacitive = VW * CT / (CC + CT)
    errors = []
    for t in probes:
        want = value_at(reference, t) - capacitive
        got = value_at(simulated, t) - capacitive
        errors.append(abs(got - want) / abs(want))
    return errors


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    return build_osdi(ROOT / "models" / "fn_tunnel.va", folder / "fn_tunnel.osdi")


def test_matches_direct_integration(tmp_path, osdi):
    errors = shift_errors(simulate(tmp_path, osdi, AREA))
    assert max(errors) < TOLERANCE, errors


def test_kit_scale_option_leaves_area_alone(tmp_path, osdi):
    errors = shift_errors(simulate(tmp_path, osdi, AREA, "scale=1e-6"))
    assert max(errors) < TOLERANCE, errors


def test_doubled_area_is_caught(tmp_path, osdi):
    errors = shift_errors(simulate(tmp_path, osdi, 2 * AREA))
    assert max(errors) > TOLERANCE, errors


def test_swapped_sign_is_caught(tmp_path):
    source = (ROOT / "models" / "fn_tunnel.va").read_text()
    flipped = source.replace("(vox >= 0.0 ? 1.0 : -1.0)", "(vox >= 0.0 ? -1.0 : 1.0)")
    assert flipped != source, "the sign expression was not found in the model"
    va = tmp_path / "fn_tunnel.va"
    va.write_text(flipped)
    osdi = build_osdi(va, tmp_path / "fn_tunnel.osdi")
    # a reversed current runs away within 200 us, so only the first probe is compared
    errors = shift_errors(simulate(tmp_path, osdi, AREA, t_end=PROBES[0]), PROBES[:1])
    assert max(errors) > TOLERANCE, errors
