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
    target = "settle_count == COUNT_BITS'(COUNT_END)) begin"
    assert target in text
    broken = tmp_path / "short_settle.sv"
    broken.write_text(text.replace(target, "settle_count == COUNT_BITS'(COUNT_END - 1)) begin", 1))
    output = run_testbench(tmp_path, broken)
    assert "PASS read_sequencer_tb" not in output, output


def mutate(tmp_path, name, old, new):
    text = DESIGN.read_text()
    assert text.count(old) == 1, old
    broken = tmp_path / f"{name}.sv"
    broken.write_text(text.replace(old, new))
    return broken


def test_testbench_catches_exit_waiting_for_a_clock(tmp_path):
    # Without the clear from the MODE decode, the frame and its outputs stay as they were when the clock stopped.
    broken = mutate(tmp_path, "exit_on_reset_only", "assign read_clear_n = rst_n && mode == MODE_READ;",
                    "assign read_clear_n = rst_n;")
    output = run_testbench(tmp_path, broken)
    assert "FAILED read_sequencer_tb" in output, output
    assert re.search(r"^FAIL t=\S+ ns unit 0 not idle after the exit to erase", output, re.M), output


def test_testbench_catches_a_one_stage_synchroniser(tmp_path):
    # One stage fewer opens the first frame an edge early, so both synchroniser edges must be in the settle count.
    broken = mutate(tmp_path, "one_stage", "assign entered = entry_sync[1];", "assign entered = entry_sync[0];")
    output = run_testbench(tmp_path, broken)
    assert "FAILED read_sequencer_tb" in output, output


def test_settle_shorter_than_the_synchroniser_is_refused(tmp_path):
    source = tmp_path / "short.sv"
    source.write_text("module short_settle;\n    logic clk, rst_n, pre_n, readsyn, rwl_en, ready;\n"
                      "    logic [1:0] mode;\n    logic [3:0] a_col, col;\n"
                      "    read_sequencer #(.SETTLE_CYCLES(1)) dut (.*);\nendmodule\n")
    built = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "short.vvp"), str(DESIGN), str(source)],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode != 0
    assert "SETTLE_CYCLES must cover the synchroniser stages" in built.stdout + built.stderr


def test_time_precision_is_fine_enough_for_cosimulation():
    """d_cosim advances Icarus in whole units of the precision, so a coarse one moves every output edge."""
    match = re.search(r"^`timescale\s+\d+\s*[munpf]?s\s*/\s*(\d+)\s*([munpf]?s)", DESIGN.read_text(), re.M)
    assert match, "no timescale in the RTL"
    scale = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    assert int(match.group(1)) * scale[match.group(2)] <= 1e-12
