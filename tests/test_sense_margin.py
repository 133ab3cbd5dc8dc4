"""The sense ratio measurement: the cell currents of benches/sense_margin.sp, the ratios of the reference pool,
and the script that joins the two runs, each on synthetic inputs with a known answer."""

import os
import pathlib
import stat
import subprocess

import pytest

from deck_tools import deck_block, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ROOT / "benches" / "sense_margin.sp"
POOL = ROOT / "benches" / "lib" / "reference_pool.spice"
SCRIPT = ROOT / "benches" / "sense_margin.sh"
TROW = 20e-6
TPHASE = 1.5e-6


def ngspice(tmp_path, deck):
    code, out, figures = run_ngspice(tmp_path, deck)
    return code, out, {name: float(value) for name, value in figures.items()}


# CELL CURRENTS

def current_source(name, node, leak, per_row):
    """A PWL current into node: leak before the first row, then per_row[r] through the phase of row r."""
    points = [(0.0, leak), (TROW, leak)]
    for r, value in enumerate(per_row):
        start = TROW + r * TPHASE
        points += [(start + 1e-9, value), (start + TPHASE, value)]
    text = " ".join(f"{t:.12g} {v:.6g}" for t, v in points)
    return f"i{name} 0 {node} pwl({text})\nv{name} {node} 0 0\n"


def cells_deck(one, zero, leak, leak_zero=(0.0, 0.0, 0.0, 0.0)):
    measurement = deck_block(CELLS, "* CURRENTS", "print ion_na ion_max_na leak_column_pa zero_cell_pa leak_total_pa trip_v")
    sources = "".join(current_source(f"one{c}", f"n_one{c}", leak[c], [one[r][c] for r in range(16)])
                      for c in range(4))
    sources += "".join(current_source(f"zero{c}", f"n_zero{c}", leak_zero[c], [zero[r][c] for r in range(16)])
                       for c in range(4))
    return f"""synthetic cell currents
{sources}
vtrip trip 0 0.8
vtrow ntrow 0 {TROW!r}
vtphase ntphase 0 {TPHASE!r}
.tran 10n {TROW + 16 * TPHASE + 1e-6!r} 0 20n
.control
set num_threads=1
run
let trow = v(ntrow)[0]
let tphase = v(ntphase)[0]
{measurement}
.endc
.end
"""


def grid(base, low=None, at=(0, 0)):
    values = [[base * (1 + 0.01 * (r + c)) for c in range(4)] for r in range(16)]
    if low is not None:
        values[at[0]][at[1]] = low
    return values


def test_cell_currents_known_answer(tmp_path):
    one = grid(400e-9, low=250e-9, at=(0, 0))
    zero = grid(20e-12, low=60e-12, at=(7, 2))
    code, out, figures = ngspice(tmp_path, cells_deck(one, zero, [10e-12, 12e-12, 11e-12, 9e-12]))
    assert code == 0, out
    assert figures["ion_na"] == pytest.approx(250, rel=0.01)
    assert figures["leak_column_pa"] == pytest.approx(12, rel=0.01)
    assert figures["zero_cell_pa"] == pytest.approx(60, rel=0.02)
    assert figures["leak_total_pa"] == pytest.approx(15 / 16 * 12 + 60, rel=0.02)
    assert figures["trip_v"] == pytest.approx(0.8)


def test_selected_zero_cell_excludes_its_column(tmp_path):
    # every '0' column draws 32 pA with no row selected, so a selected cell adds 60 - 30 pA over 15/16 of that
    zero = grid(60e-12)
    code, out, figures = ngspice(tmp_path, cells_deck(grid(400e-9), zero, [10e-12] * 4, leak_zero=[32e-12] * 4))
    assert code == 0, out
    assert figures["zero_cell_pa"] == pytest.approx(max(max(row) for row in zero) * 1e12 - 30, rel=0.02)


def test_selected_zero_cell_is_never_a_credit(tmp_path):
    # 48 pA unselected against 20 pA selected would subtract 25 pA, so only the erased column counts
    code, out, figures = ngspice(tmp_path, cells_deck(grid(400e-9), grid(20e-12), [16e-12] * 4, leak_zero=[48e-12] * 4))
    assert code == 0, out
    assert figures["zero_cell_pa"] == 0
    assert figures["leak_total_pa"] == pytest.approx(15, rel=0.02)


def test_weakest_cell_found_in_the_last_row(tmp_path):
    one = grid(400e-9, low=250e-9, at=(15, 3))
    code, out, figures = ngspice(tmp_path, cells_deck(one, grid(20e-12), [10e-12] * 4))
    assert code == 0, out
    assert figures["ion_na"] == pytest.approx(250, rel=0.01)


def test_dead_cell_fails(tmp_path):
    one = grid(400e-9, low=0.0, at=(9, 1))
    code, out, _ = ngspice(tmp_path, cells_deck(one, grid(20e-12), [10e-12] * 4))
    assert code != 0, out
    assert "a cell current was not measured" in out


# REFERENCE POOL RATIOS

def pool_deck(resistance, ion_na, leak_pa, trip_cells=0.8):
    return f"""synthetic reference pool
.subckt sense_amp vdd vss sbl pre_n readsyn dout
rload vdd sbl {resistance!r}
rdecision decision vss 1k
rout dout vss 1meg
.ends sense_amp
vdd vdd 0 1.8
vhigh high 0 1.8
rpre high pre_n 1k
vtrip trip 0 0.8
eforce force 0 trip 0 1
vresult_ion result_ion 0 {ion_na!r}
vresult_leak result_leak 0 {leak_pa!r}
vresult_trip result_trip 0 {trip_cells!r}
{POOL.read_text()}"""


def test_pool_ratio_limited_by_ion(tmp_path):
    # Iref = 1 V / 20 Mohm = 50 nA; Ion 250 nA gives 5, Iref over 80 pA gives 625
    code, out, figures = ngspice(tmp_path, pool_deck(20e6, 250.0, 80.0))
    assert code == 0, out
    assert figures["iref_na"] == pytest.approx(50, rel=0.01)
    assert figures["ratio_on"] == pytest.approx(5, rel=0.01)
    assert figures["ratio_off"] == pytest.approx(625, rel=0.01)
    assert figures["sense_ratio"] == pytest.approx(5, rel=0.01)


def test_pool_ratio_limited_by_leakage(tmp_path):
    # Iref 50 nA over 25,000 pA of leakage gives 2, below Ion's 5
    code, out, figures = ngspice(tmp_path, pool_deck(20e6, 250.0, 25000.0))
    assert code == 0, out
    assert figures["sense_ratio"] == pytest.approx(2, rel=0.01)


def test_pool_refuses_a_trip_point_that_moved(tmp_path):
    code, out, _ = ngspice(tmp_path, pool_deck(20e6, 250.0, 80.0, trip_cells=0.79))
    assert code != 0, out
    assert "do not line up" in out


def test_pool_refuses_a_dead_reference(tmp_path):
    code, out, _ = ngspice(tmp_path, pool_deck(1e30, 250.0, 80.0))
    assert code != 0, out
    assert "a reference current was not measured" in out


# THE SCRIPT

FAKE_NGSPICE = """#!/bin/sh
deck="$2"
case "$(head -n 1 "$deck")" in
  *cells*)
    [ -n "${FAKE_CELLS_FAIL:-}" ] && exit 1
    echo "ion_na = 250"
    echo "leak_total_pa = 80"
    [ -z "${FAKE_NO_TRIP:-}" ] && echo "trip_v = 0.8"
    echo "fg_one_min = 0.99"
    ;;
  *references*)
    grep -q '^vresult_ion result_ion 0 250$' "$deck" || exit 3
    grep -q '^vresult_leak result_leak 0 80$' "$deck" || exit 3
    grep -q '^vresult_trip result_trip 0 0.8$' "$deck" || exit 3
    grep -q '^\\.control' "$deck" || exit 3
    echo "sense_ratio = 5"
    ;;
  *) exit 2 ;;
esac
exit 0
"""


def run_script(tmp_path, **env):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    environment = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_DIR=str(run_dir),
                       SIGNOFF_HEADER=str(run_dir / "header.spice"), SIGNOFF_NETLIST=str(run_dir / "cells.spice"),
                       **env)
    result = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=environment,
                            timeout=60)
    return result, run_dir


def test_script_passes_the_cell_figures_to_the_pool(tmp_path):
    result, run_dir = run_script(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ion_na = 250" in result.stdout
    assert "sense_ratio = 5" in result.stdout
    references = (run_dir / "references.sp").read_text()
    assert "xref49 vdd force readsyn pre_n reference_branch" in references
    assert references.count(".control") == 1


def test_script_fails_when_the_cells_run_fails(tmp_path):
    result, _ = run_script(tmp_path, FAKE_CELLS_FAIL="1")
    assert result.returncode != 0


def test_script_fails_on_a_missing_figure(tmp_path):
    result, _ = run_script(tmp_path, FAKE_NO_TRIP="1")
    assert result.returncode != 0
    assert "printed no trip_v" in result.stderr
