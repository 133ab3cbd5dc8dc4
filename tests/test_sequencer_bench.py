"""The macro model's equations, and the sequencer's bench and reset test around it, on the real RTL and on planted
faults."""

import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/read_sequencer.sv", "model/diet_sense_model.sv", "model/model_harness.svh",
           "benches/lib/icarus_bench.sh", "benches/sequencer_bench.sv", "benches/sequencer_bench.sh",
           "benches/sequencer_reset.sv", "benches/sequencer_reset.sh"]
FAULT = ROOT / "tests" / "faults" / "sequencer_early_ready.patch"
CELL_MAP = ROOT / "model" / "cell_map.py"


@pytest.fixture(scope="module", autouse=True)
def tools():
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is not installed"


def copy_tree(destination):
    for source in SOURCES:
        target = destination / source
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, target)
    return destination


def run_script(root, script, run_dir):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run(["sh", f"benches/{script}"], cwd=root, env=environment, capture_output=True, text=True,
                          timeout=600)


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(values) == 1, output
    return int(values[0])


def test_bench_passes_on_the_rtl(tmp_path):
    ran = run_script(ROOT, "sequencer_bench.sh", tmp_path)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert figure(ran.stdout, "failures") == 0, ran.stdout
    assert figure(ran.stdout, "bits_checked") >= 150, ran.stdout


def test_bench_catches_early_ready(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    ran = run_script(tree, "sequencer_bench.sh", tmp_path / "run")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert figure(ran.stdout, "failures") > 0, ran.stdout
    assert re.search(r"^FAIL t=\S+ ns DOUT", ran.stdout, re.MULTILINE), ran.stdout


def mutate(tree, old, new):
    design = tree / "rtl" / "read_sequencer.sv"
    text = design.read_text()
    assert text.count(old) == 1, old
    design.write_text(text.replace(old, new))


def failing_bench(tmp_path, old, new):
    """The bench on a copy of the RTL with one change; it must run to its end and count failures."""
    tree = copy_tree(tmp_path / "tree")
    mutate(tree, old, new)
    ran = run_script(tree, "sequencer_bench.sh", tmp_path / "run")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert figure(ran.stdout, "failures") > 0, ran.stdout
    return ran


def test_bench_catches_an_exit_that_waits_for_the_clock(tmp_path):
    ran = failing_bench(tmp_path, "assign read_clear_n = rst_n && mode == MODE_READ;", "assign read_clear_n = rst_n;")
    assert re.search(r"^FAIL t=\S+ ns RWL of row \d+ enabled \(rwl_en 1\) in MODE 10$", ran.stdout, re.MULTILINE), ran.stdout


def test_bench_catches_a_column_cleared_at_the_exit(tmp_path):
    # The exit may clear the frame and its outputs, and nothing else
    ran = failing_bench(tmp_path,
                        "always_ff @(posedge clk or negedge rst_n) begin\n        if (!rst_n) begin\n"
                        "            col <= 4'd0;",
                        "always_ff @(posedge clk or negedge read_clear_n) begin\n        if (!read_clear_n) begin\n"
                        "            col <= 4'd0;")
    assert "a sequencer output moved away from a rising clock edge" in ran.stdout, ran.stdout


def test_bench_catches_a_frame_that_skips_the_settle(tmp_path):
    ran = failing_bench(tmp_path, "assign entered = entry_sync[1];", "assign entered = 1'b1;")
    assert re.search(r"^FAIL t=\S+ ns first frame after read entry: precharge, ReadSyn and READY at read edges 7, 8, 9, "
                     r"expected 9, 10, 11$", ran.stdout, re.MULTILINE), ran.stdout


def test_bench_fails_without_the_model(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "model" / "diet_sense_model.sv").unlink()
    ran = run_script(tree, "sequencer_bench.sh", tmp_path / "run")
    assert ran.returncode != 0
    assert "failures =" not in ran.stdout


def test_reset_leaves_no_unknown_output(tmp_path):
    ran = run_script(ROOT, "sequencer_reset.sh", tmp_path)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert figure(ran.stdout, "unknown_outputs") == 0, ran.stdout


def test_reset_test_catches_a_synchroniser_without_clear(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    mutate(tree, "        if (!read_clear_n)\n            entry_sync <= 2'b00;\n        else\n", "")
    ran = run_script(tree, "sequencer_reset.sh", tmp_path / "run")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert figure(ran.stdout, "unknown_outputs") > 0, ran.stdout


def test_reset_test_catches_a_column_without_reset(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    design = tree / "rtl" / "read_sequencer.sv"
    text = design.read_text()
    line = "            col <= 4'd0;\n"
    assert text.count(line) == 1
    design.write_text(text.replace(line, ""))
    ran = run_script(tree, "sequencer_reset.sh", tmp_path / "run")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert figure(ran.stdout, "unknown_outputs") > 0, ran.stdout


# MODEL EQUATIONS
# Small testbenches around the model with parameters of known answer. Times are in ns, levels in V.

def model_testbench(name, body, row=4, word="16'h0000"):
    return f"""
`timescale 1ns/1ps
module {name};
    logic clk = 1'b0, rst_n = 1'b1;
    logic [1:0] mode = 2'b00;
    logic [3:0] a_row = 4'd{row}, a_col = 4'd0;
    logic [15:0] din = {word};
    logic dout, ready;
    diet_sense_model dut (.clk, .rst_n, .mode, .a_row, .a_col, .din, .dout, .ready);
{body}endmodule
"""


READ_TESTBENCH = model_testbench("read_timing", """\
    always #195.3125 clk = ~clk;
    realtime rise = 0.0;
    int frame = -1;
    always @(posedge dut.readsyn) begin frame++; rise = $realtime; end
    always @(dout) if (frame >= 0) $display("event %0d %b %0.4f", frame, dout, $realtime - rise);
    initial begin
        #1;
        dut.fg[32] = 1.0; dut.fg[33] = 1.0; dut.fg[34] = 0.8; dut.fg[35] = 0.6;
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #100 mode = 2'b01;
        for (int column = 0; column < 4; column++) begin
            @(posedge ready);
            #100 a_col = 4'(column + 1);
        end
        @(negedge ready);
        #1000 $finish;
    end
""", row=2)

READ_PARAMETERS = {"ion_is_na": 10.0, "ion_vt_v": 0.5, "ion_n": 1.5, "temp": 27.0, "iref_na": 100.0, "leak_pa": 2000.0,
                   "c_sbl_ff": 100.0, "v_pre_v": 1.2, "v_trip_v": 0.7, "t_decision_ns": 2.0, "t_zero_ns": 0.5}


def simulate_model(tmp_path, name, testbench, plusargs):
    source = tmp_path / f"{name}.sv"
    source.write_text(testbench)
    compiled = tmp_path / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "rtl" / "read_sequencer.sv"),
                            str(ROOT / "model" / "diet_sense_model.sv"), str(source)],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr
    return subprocess.run(["vvp", "-n", str(compiled)] + plusargs, capture_output=True, text=True, timeout=300)


def resolve_ns(level, parameters):
    thermal = 1.380649e-23 * (parameters["temp"] + 273.15) / 1.602176634e-19
    root = math.log1p(math.exp((level - parameters["ion_vt_v"]) / (2 * parameters["ion_n"] * thermal)))
    net = parameters["ion_is_na"] * root ** 2 + 15 * parameters["leak_pa"] * 1e-3 - parameters["iref_na"]
    if net <= 0:
        return None
    return 1e3 * parameters["c_sbl_ff"] * (parameters["v_pre_v"] - parameters["v_trip_v"]) / net \
        + parameters["t_decision_ns"]


def test_read_follows_its_equations(tmp_path):
    plusargs = [f"+{name}={value}" for name, value in READ_PARAMETERS.items()]
    ran = simulate_model(tmp_path, "read_timing", READ_TESTBENCH, plusargs)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    events = {}
    for frame, value, delay in re.findall(r"^event (\d+) ([01]) (\S+)$", ran.stdout, re.MULTILINE):
        events.setdefault(int(frame), []).append((int(value), float(delay)))
    one = resolve_ns(1.0, READ_PARAMETERS)
    assert 100 < one < 390, one
    assert resolve_ns(0.8, READ_PARAMETERS) > 390.625
    assert resolve_ns(0.6, READ_PARAMETERS) is None
    zero = READ_PARAMETERS["t_zero_ns"]
    # a '1' from 0, a '1' after a '1' with its dip, a '1' too late for ReadSyn read as '0', and a '0'
    expected = {0: [(1, one)], 1: [(0, zero), (1, one)], 2: [(0, zero)]}
    assert sorted(events) == sorted(expected), ran.stdout
    for frame, changes in expected.items():
        assert [value for value, _ in events[frame]] == [value for value, _ in changes], ran.stdout
        for (_, got), (_, want) in zip(events[frame], changes):
            assert abs(got - want) < 0.002, (frame, got, want)


ERASE_TESTBENCH = model_testbench("erase_pulse", """\
    initial begin
        #10 mode = 2'b10;
        #10e6 mode = 2'b00;
        #10 $display("erased %0.6f other %0.6f", dut.fg[4 * 16 + 3], dut.fg[5 * 16 + 3]);
        $finish;
    end
""")


def linear_map(vpp=5.0, vdd=1.8, offset=0.3, capacitance=10.0):
    """Three map points with a constant standby capacitance and the erased row's FG a fixed step above its level.
    The other rows sit 0.3 V under TG in erase, where nothing tunnels."""
    levels = [-2.0, 0.0, 2.0]
    arguments = [f"+coupling_vpp={vpp}", f"+coupling_vdd={vdd}", "+map_fg_low=-2", "+map_fg_step=2", "+map_points=3"]
    for k, level in enumerate(levels):
        arguments.append(f"+map_c_standby_ff_{k}={capacitance}")
        arguments.append(f"+map_erase_selected_{k}={level + offset}")
        arguments.append(f"+map_erase_other_{k}={level + vpp - 0.3}")
        for bias in ("program_zero", "program_one", "program_other_zero", "program_other_one"):
            arguments.append(f"+map_{bias}_{k}={level}")
    return arguments


def reference_write(level, span, offset, tg, capacitance=10e-15, steps=20000):
    """One cell of linear coupling (FG = level + offset under the bias) against TG, with the tunnelling law of the
    bench model, integrated on a fine logarithmic grid."""
    charge, planck, mass = 1.602176634e-19, 6.62607015e-34, 9.1093837e-31
    barrier, ratio, area, tox = 3.2, 0.42, 0.063e-12, 4.23e-9
    a_fn = charge ** 3 / (8 * math.pi * planck * barrier * charge * ratio)
    b_fn = 8 * math.pi * math.sqrt(2 * ratio * mass) * (barrier * charge) ** 1.5 / (3 * charge * planck)

    def rate(fg):
        oxide = fg + offset - tg
        crossed = 1.0 if abs(oxide) >= barrier else 1.0 - (1.0 - abs(oxide) / barrier) ** 1.5
        current = area * a_fn * (oxide / tox) ** 2 * math.exp(-b_fn * tox * crossed / abs(oxide))
        return -math.copysign(current, oxide) / capacitance

    previous = 0.0
    for i in range(1, steps + 1):
        t = span * (math.exp(math.log(1e6) * i / steps) - 1) / (1e6 - 1)
        h = t - previous
        previous = t
        k1 = rate(level)
        k2 = rate(level + h / 2 * k1)
        k3 = rate(level + h / 2 * k2)
        k4 = rate(level + h * k3)
        level += h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return level


def test_erase_follows_fowler_nordheim(tmp_path):
    ran = simulate_model(tmp_path, "erase_pulse", ERASE_TESTBENCH, linear_map() + ["+vpp=5.0", "+vdd=1.8"])
    assert ran.returncode == 0, ran.stdout + ran.stderr
    match = re.search(r"^erased (\S+) other (\S+)$", ran.stdout, re.MULTILINE)
    assert match, ran.stdout
    want = reference_write(0.0, 10e-3, 0.3, 5.0)
    assert 0.5 < want < 0.9
    assert abs(float(match.group(1)) - want) < 1e-3, (match.group(1), want)
    assert abs(float(match.group(2))) < 1e-6


INHIBIT_TESTBENCH = model_testbench("program_inhibit", """\
    initial begin
        #10 mode = 2'b11;
        #10e9 mode = 2'b00;
        #10 $display("inhibited %0.9f", dut.fg[5 * 16 + 3]);
        $finish;
    end
""", word="16'hFFFF")


@pytest.mark.parametrize("direct", [1, 0])
def test_inhibit_disturb_follows_direct_tunnelling(tmp_path, direct):
    # Other rows in program sit at their stored level with TG at VPP/2, 2.5 V across the oxide, below the barrier.
    arguments = linear_map() + ["+vpp=5.0", "+vdd=1.8", f"+direct_tunnelling={direct}"]
    ran = simulate_model(tmp_path, "program_inhibit", INHIBIT_TESTBENCH, arguments)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    match = re.search(r"^inhibited (\S+)$", ran.stdout, re.MULTILINE)
    assert match, ran.stdout
    got = float(match.group(1))
    if direct:
        want = reference_write(0.0, 10.0, 0.0, 2.5)
        assert 2e-4 < want < 2e-3
        assert abs(got - want) < 0.02 * want, (got, want)
    else:
        assert 0.0 <= got < 2e-5, got


def test_model_refuses_a_map_of_another_vpp(tmp_path):
    ran = simulate_model(tmp_path, "erase_pulse", ERASE_TESTBENCH, linear_map(vpp=5.25) + ["+vpp=5.0", "+vdd=1.8"])
    assert ran.returncode != 0
    assert "coupling map was made at VPP" in ran.stdout + ran.stderr


# COUPLING MAP

def map_log(points=3, low=-1.0, step=0.5, errors=0, garble=None):
    lines = ["coupling_vpp = 5", "coupling_vdd = 1.8"]
    for k in range(points):
        level = low + k * step
        values = [k, level, 4.0 + k] + [level + 0.1 * (j + 1) for j in range(6)]
        lines.append("cell_map " + " ".join(str(value) for value in values))
    if garble is not None:
        lines[2 + garble] = lines[2 + garble].rsplit(" ", 1)[0]
    lines += [f"map_points = {points}", f"stored_level_errors = {errors}"]
    return "\n".join(lines) + "\n"


def run_cell_map(tmp_path, text):
    log = tmp_path / "model_cell.log"
    log.write_text(text)
    return subprocess.run(["python3", str(CELL_MAP), "plusargs", str(log)], capture_output=True, text=True,
                          timeout=60)


def test_cell_map_gives_every_point(tmp_path):
    ran = run_cell_map(tmp_path, map_log())
    assert ran.returncode == 0, ran.stderr
    arguments = dict(line[1:].split("=", 1) for line in ran.stdout.split())
    assert arguments["map_points"] == "3"
    assert float(arguments["map_fg_low"]) == -1.0 and float(arguments["map_fg_step"]) == 0.5
    assert float(arguments["map_c_standby_ff_2"]) == 6.0
    assert abs(float(arguments["map_erase_selected_1"]) - (-0.5 + 0.1)) < 1e-9
    assert abs(float(arguments["map_program_other_one_0"]) - (-1.0 + 0.6)) < 1e-9
    assert len(arguments) == 5 + 3 * 7


@pytest.mark.parametrize("text", [
    map_log(garble=1),
    map_log(errors=1),
    map_log().replace("map_points = 3", "map_points = 4"),
    map_log().replace("cell_map 1 -0.5", "cell_map 1 -0.4"),
    map_log().replace("cell_map 2 0.0 6.0", "cell_map 2 0.0 nan"),
    map_log().replace("coupling_vpp = 5\n", ""),
    "",
])
def test_cell_map_refuses_a_bad_log(tmp_path, text):
    ran = run_cell_map(tmp_path, text)
    assert ran.returncode != 0
    assert ran.stdout == ""
