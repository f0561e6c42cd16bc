# qco check of the transient benches
import subprocess
import sys

import pytest

from conftest import ROOT
from test_benches import simulate
from test_mobile_benches import gate, mixed_array, qco_check

CHECK = ROOT / "benches" / "npn_qco.py"

# Two inverters of two npn13G2 each, one through a wrapper, and one more npn13G2 at the top level
DECK = """qco check case
.subckt cell A Y VSS
XQ1L A Y VSS VSS npn13g2 nx=1
XQ1D Y
+ VSS VSS VSS npn13g2 Nx = 1
M1 Y A VSS VSS nmos
.ends
.subckt wrapper A Y VSS
XINNER A Y VSS cell
.ends
XDUT A Y 0 cell
XTWO A Y2 0 wrapper
XQ9 A B 0 0 npn13G2
XR A 0 sg13_lv_nmos w=1u l=0.13u
.control
* X lines here are commands, not instances
XQ8 A B 0 0 npn13g2
.endc
.end
"""

HEADER = " VBIC models (Vertical Bipolar Inter-Company Model)"


def block(values, names=None):
    names = names or [f"x{index}.xq1:npn13g2_nx_" for index in range(len(values))]
    return [HEADER, "      model " + " ".join(f"{name:>21}" for name in names), "",
            "        qco " + " ".join(f"{value:>21}" for value in values), ""]


def table(*blocks):
    lines = []
    for values in blocks:
        lines += block(values)
    return lines


def run_check(tmp_path, log_lines, deck=DECK):
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "run.log").write_text("\n".join(["Circuit: qco check case", ""] + log_lines + ["Note: done"]) + "\n")
    done = subprocess.run([sys.executable, str(CHECK), str(tmp_path)], capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    return done


def fails_with(done, words):
    assert done.returncode == 1, "the check passed"
    assert words in done.stderr, f"no line says '{words}'"


# Counting and reading

def test_every_instance_at_zero(tmp_path):
    done = run_check(tmp_path, table(["0", "0", "0"], ["0", "0"]))
    assert done.returncode == 0, done.stderr
    assert "qco is 0 on all 5 npn13G2 in each of 1 tables" in done.stdout


def test_tables_after_each_transient(tmp_path):
    lines = table(["0", "0"], ["0", "0", "0"]) + ["run_y = 0.9", ""] + table(["0", "0", "0", "0", "0"])
    done = run_check(tmp_path, lines)
    assert done.returncode == 0, done.stderr
    assert "in each of 2 tables" in done.stdout


@pytest.mark.parametrize("count", [4, 6])
def test_count_one_off(tmp_path, count):
    fails_with(run_check(tmp_path, table(["0"] * count)), f"lists {count} npn13G2 models, and the netlist has 5")


@pytest.mark.parametrize("where", [0, 4])
def test_shipped_value_first_or_last(tmp_path, where):
    values = ["0"] * 5
    values[where] = "1e-18"
    fails_with(run_check(tmp_path, table(values)), f"x{where}.xq1:npn13g2_nx_ has qco 1e-18, not 0")


def test_later_table_after_a_reset(tmp_path):
    lines = table(["0"] * 5) + ["Reset re-loads circuit", ""] + table(["1e-18"] * 5)
    fails_with(run_check(tmp_path, lines), "qco table 2")


def test_no_table(tmp_path):
    fails_with(run_check(tmp_path, ["run_y = 0.9"]), "holds no qco table")


@pytest.mark.parametrize("word", ["zero", "0.0.0", "nan?"])
def test_garbled_value(tmp_path, word):
    fails_with(run_check(tmp_path, table(["0", "0", word, "0", "0"])), "is no number")


def test_row_shorter_than_its_models(tmp_path):
    lines = block(["0", "0"], ["a:npn13g2", "b:npn13g2", "c:npn13g2"])
    fails_with(run_check(tmp_path, lines), "holds 2 values for 3 models")


def test_block_without_qco_row(tmp_path):
    lines = [HEADER, "      model a:npn13g2", "", "run_y = 0.9"]
    fails_with(run_check(tmp_path, lines), "has no qco row")


def test_log_ends_inside_a_block(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "run.log").write_text(HEADER + "\n      model a:npn13g2\n")
    done = subprocess.run([sys.executable, str(CHECK), str(tmp_path)], capture_output=True, text=True, timeout=60)
    print(done.stderr)
    fails_with(done, "ends inside a VBIC model block")


# Error lines

def test_wrong_instance_path(tmp_path):
    lines = ["Error: no such device or model name xdut.xq9l:npn13g2_nx_vbic"] + table(["0"] * 5)
    fails_with(run_check(tmp_path, lines), "error line")


def test_failed_measure_is_no_error(tmp_path):
    lines = ["Error: measure  y_fall  when(WHEN) : out of interval", "Error: &y_fall: no such variable.",
             " meas tran y_fall when v(y)=0.8 fall=1 failed!"] + table(["0"] * 5)
    done = run_check(tmp_path, lines)
    assert done.returncode == 0, done.stderr


def test_missing_variable_of_no_measure(tmp_path):
    lines = ["Error: measure  y_fall  when(WHEN) : out of interval", "Error: &y_rise: no such variable."]
    fails_with(run_check(tmp_path, lines + table(["0"] * 5)), "y_rise")


# Missing or garbled inputs

def test_missing_log(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    done = subprocess.run([sys.executable, str(CHECK), str(tmp_path)], capture_output=True, text=True, timeout=60)
    fails_with(done, "cannot read")


def test_missing_deck(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(table(["0"] * 5)))
    done = subprocess.run([sys.executable, str(CHECK), str(tmp_path)], capture_output=True, text=True, timeout=60)
    fails_with(done, "cannot read")


def test_missing_include(tmp_path):
    fails_with(run_check(tmp_path, table(["0"] * 5), DECK + ".include cells.spice\n"), "cannot read")


def test_title_line_is_no_instance(tmp_path):
    done = run_check(tmp_path, table(["0"] * 5), "XQ7 titled like an instance npn13g2\n" + DECK.split("\n", 1)[1])
    assert done.returncode == 0, done.stderr


def test_deck_without_npn(tmp_path):
    fails_with(run_check(tmp_path, table(["0"]), "no npn\nR1 a 0 1k\n.end\n"), "instantiates no npn13G2")


def test_subcircuit_inside_itself(tmp_path):
    deck = "loop\n.subckt cell A\nXSELF A cell\nXQ A A 0 0 npn13g2\n.ends\nXDUT A cell\n.end\n"
    fails_with(run_check(tmp_path, table(["0"]), deck), "instantiates itself")


def test_included_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt cell A Y VSS\nXQ1L A Y VSS VSS npn13g2\nXQ1D A Y VSS VSS npn13g2\n.ends\n")
    done = run_check(tmp_path, table(["0"] * 6), "included\n.include cells.spice\nXA A Y 0 cell\nXB A Y 0 cell\nXC A Y 0 cell\n.end\n")
    assert done.returncode == 0, done.stderr


def test_no_folder():
    done = subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True, timeout=60,
                          env={"PATH": "/usr/bin:/bin"})
    print(done.stderr)
    assert done.returncode == 2 and "SIGNOFF_DIR is not set" in done.stderr


# Planted settings in copies of the benches, run on behavioural gates

BENCHES = {
    "mobile_inv": ("xdut.xq1l", "xdut.xq9l"),
    "npn_stress": ("xdut.xq1l", "xdut.xq9l"),
    "retention": ("xdut.xq1l", "xdut.xq9l"),
    "recovery": ("xdut.xq1l", "xdut.xq9l"),
    "inv_array": ("xdut.xg0_0_xq1l", "xdut.xg0_0_xq9l"),
}


def cell_of(bench):
    return mixed_array() if bench == "inv_array" else gate("bench_gate" if bench != "retention" else "bench_hold")


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_planted_wrong_instance_path(tmp_path, bench):
    right, wrong = BENCHES[bench]
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert f"foreach npn {right} " in text, f"{bench} sets qco on no {right}"
    planted = text.replace(f"foreach npn {right} ", f"foreach npn {wrong} ", 1)
    result, _ = simulate(tmp_path, bench, cell_of(bench), planted)
    print("ngspice exit status", result.returncode)
    done = qco_check(tmp_path, bench)
    assert done.returncode == 1, "a wrong instance path passed the qco check"
    assert "Error: no such device or model name" in done.stderr
    assert "has qco 1e-18, not 0" in done.stderr


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_planted_missing_instance(tmp_path, bench):
    right, _ = BENCHES[bench]
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    planted = text.replace(f"foreach npn {right} ", "foreach npn ", 1)
    result, _ = simulate(tmp_path, bench, cell_of(bench), planted)
    assert result.returncode == 0, result.stdout + result.stderr
    done = qco_check(tmp_path, bench)
    assert done.returncode == 1, "an instance left at the shipped qco passed the qco check"
    assert "has qco 1e-18, not 0" in done.stderr
