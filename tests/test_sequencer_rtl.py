"""The read sequencer's RTL against its self-checking testbench in Icarus."""

import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "read_sequencer.sv"
TESTBENCH = ROOT / "tests" / "cases" / "read_sequencer_tb.sv"


def run_testbench(tmp_path, design=DESIGN):
    assert shutil.which("iverilog"), "iverilog is not installed"
    assert shutil.which("vvp"), "vvp is not installed"
    compiled = tmp_path / "read_sequencer_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), str(design), str(TESTBENCH)],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return ran.stdout


def test_sequencer_passes_testbench(tmp_path):
    output = run_testbench(tmp_path)
    assert "PASS read_sequencer_tb" in output, output
    assert "FAIL" not in output, output


def test_testbench_catches_late_ready(tmp_path):
    text = DESIGN.read_text()
    assert "ready   <= 1'b1;" in text
    broken = tmp_path / "late_ready.sv"
    broken.write_text(text.replace("2'd2: begin", "2'd3: begin", 1))
    output = run_testbench(tmp_path, broken)
    assert "PASS read_sequencer_tb" not in output, output
    assert "FAILED read_sequencer_tb" in output, output


def test_testbench_catches_short_settle(tmp_path):
    text = DESIGN.read_text()
    target = "settle_count == COUNT_BITS'(SETTLE_CYCLES)) begin"
    assert target in text
    broken = tmp_path / "short_settle.sv"
    broken.write_text(text.replace(target, "settle_count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin", 1))
    output = run_testbench(tmp_path, broken)
    assert "PASS read_sequencer_tb" not in output, output


def test_time_precision_is_fine_enough_for_cosimulation():
    """d_cosim advances Icarus in whole units of the precision, so a coarse one moves every output edge."""
    match = re.search(r"^`timescale\s+\d+\s*[munpf]?s\s*/\s*(\d+)\s*([munpf]?s)", DESIGN.read_text(), re.M)
    assert match, "no timescale in the RTL"
    scale = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    assert int(match.group(1)) * scale[match.group(2)] <= 1e-12
