"""The co-simulation warning count of benches/cosim_warnings.py on logs with a known answer."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cosim_warnings.py"

CLEAN = """Circuit: macro write and read-back
Reducing trtol to 1 for xspice 'A' devices
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver
bit_errors = 0.000000e+00
access_ns = 4.812000e+01
readsyn_skew_ns = 2.030000e+00
"""

WARNINGS = [
    "Instance: a.xseq.aseq   Message: WARNING: output scheduled with impossible delay (-9.21053e-09) at 3.33392e-05/3.3329e-05.",
    "Instance: a.xseq.aseq   Message: WARNING: output scheduled with impossible delay (-2.4e-09) at 3.7e-05/3.6e-05.",
    "Error: time reversal (1.000000002e-04->1e-04) in Icarus Shim VPI!",
    "Instance: a.xseq.aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 8/0.",
    "This VVP simulation has already run and can not be reused",
]


def run(tmp_path, text, figure="readsyn_skew_ns", env_dir=True):
    if text is not None:
        (tmp_path / "run.log").write_bytes(text if isinstance(text, bytes) else text.encode())
    env = {"PATH": "/usr/bin:/bin"}
    if env_dir:
        env["SIGNOFF_DIR"] = str(tmp_path)
    return subprocess.run([sys.executable, str(SCRIPT), figure], capture_output=True, text=True, env=env, timeout=60)


def count(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("cosim_warnings = ")]
    assert len(lines) == 1, result.stdout
    return int(lines[0].split("=")[1])


def test_clean_log_counts_zero(tmp_path):
    assert count(run(tmp_path, CLEAN)) == 0


def test_known_answer(tmp_path):
    lines = CLEAN.splitlines()
    text = "\n".join(lines[:3] + WARNINGS[:2] + lines[3:4] + WARNINGS[2:] + lines[4:]) + "\n"
    assert count(run(tmp_path, text)) == 5


def test_single_warning_is_seen(tmp_path):
    text = CLEAN.replace("Using KLU", WARNINGS[0] + "\nUsing KLU")
    assert count(run(tmp_path, text)) == 1


def test_missing_log_fails(tmp_path):
    assert run(tmp_path, None).returncode != 0


def test_unset_folder_fails(tmp_path):
    assert run(tmp_path, CLEAN, env_dir=False).returncode != 0


def test_log_cut_short_fails(tmp_path):
    text = CLEAN[: CLEAN.index("readsyn_skew_ns")]
    assert run(tmp_path, text).returncode != 0


def test_garbled_figure_fails(tmp_path):
    assert run(tmp_path, CLEAN.replace("2.030000e+00", "2.03e+0x")).returncode != 0
    assert run(tmp_path, CLEAN.replace("2.030000e+00", "nan")).returncode != 0


def test_binary_log_fails(tmp_path):
    assert run(tmp_path, b"\xff\xfe\x00garbage" + CLEAN.encode()).returncode != 0


def test_other_figure_names_the_end(tmp_path):
    assert count(run(tmp_path, CLEAN, figure="bit_errors")) == 0
    assert run(tmp_path, CLEAN, figure="idd_ua").returncode != 0
