# Logic vectors bench deck
import re

import pytest

from conftest import ROOT
from test_benches import check_absent, simulate
from test_mobile_benches import qco_check, simulate_cleanly

CASES = ROOT / "tests" / "cases"
VECTORS = range(1, 9)
LEVELS = {1: 0.95, 2: 0.05, 3: 0.05, 4: 0.05, 5: 0.05, 6: 0.05, 7: 0.95, 8: 0.05}
FIGURES = [f"y_{k}" for k in VECTORS] + [f"halved_y_{k}" for k in VECTORS] + ["halving_move", "halving_decisions"]
VOLTS = 0.0005


def gate(kind, **values):
    """A stand-in of kind renamed acs_mobile_inv_1, after the stand-in npn13G2 and the level lines."""
    text = (CASES / "bench_logic_gates.sp").read_text()
    device = re.search(r"^\.subckt npn13g2 .*?^\.ends\n", text, re.M | re.S)
    body = re.search(rf"^\.subckt {kind} (.*?)^\.ends\n", text, re.M | re.S)
    assert device and body, f"tests/cases/bench_logic_gates.sp has no {kind}"
    levels = {f"l{k}": LEVELS[k] for k in VECTORS} | {f"g{k}": 0 for k in VECTORS} | values
    params = "".join(f".param {name}={value}\n" for name, value in levels.items())
    return params + device.group(0) + f".subckt acs_mobile_inv_1 {body.group(1)}.ends\n"


def errors(result):
    return [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]


@pytest.fixture(scope="module")
def drift(tmp_path_factory):
    """Y of the stand-in's drift node at the end of a vector, at the stated step and at half of it."""
    folder = tmp_path_factory.mktemp("drift")
    values = {f"l{k}": 0 for k in VECTORS} | {f"g{k}": 1 for k in VECTORS}
    result, figures = simulate(folder, "inv_logic", gate("logic_gate", **values))
    assert result.returncode == 0 and errors(result) == [], result.stdout + result.stderr
    stated, halved = figures["y_1"], figures["halved_y_1"]
    print(f"drift node: {stated} V at the stated step, {halved} V halved")
    assert abs(stated - halved) > 0.005, "the drift node does not depend on the step"
    return stated, halved


def moving(drift, vector, stated, halved):
    """Level and gain that put Y of one vector at stated, and at halved when the step is halved."""
    gain = (stated - halved) / (drift[0] - drift[1])
    return {f"l{vector}": stated - gain * drift[0], f"g{vector}": gain}


def check_near(figures, name, value, tolerance=VOLTS):
    print(f"checking {name} = {value}")
    assert name in figures, f"{name} is not printed"
    assert figures[name] == pytest.approx(value, abs=tolerance), name


def test_levels_as_stated(tmp_path):
    figures = simulate_cleanly(tmp_path, "inv_logic", gate("logic_gate"))
    for k in VECTORS:
        check_near(figures, f"y_{k}", LEVELS[k])
        check_near(figures, f"halved_y_{k}", LEVELS[k])
    check_near(figures, "halving_move", 0, 1e-6)
    check_near(figures, "halving_decisions", 0, 0)

    # Each run prints qco of both npn13G2, and both are 0
    done = qco_check(tmp_path, "inv_logic")
    assert "qco is 0 on all 2 npn13G2 in each of 2 tables" in done.stdout, "the two runs printed no two qco tables"


# A 1 and a 0 one millivolt either side of the 0.8 and 0.2 V levels, the 1 first and last
LIMITS = {
    "outside, 1 first": ({"l1": 0.799, "l8": 0.201}, {"y_1": 0.799, "y_8": 0.201}, False),
    "inside, 1 last": ({"l7": 0.801, "l2": 0.199}, {"y_7": 0.801, "y_2": 0.199}, True),
}


@pytest.mark.parametrize("case", sorted(LIMITS))
def test_levels_at_limit(tmp_path, case):
    values, expected, inside = LIMITS[case]
    figures = simulate_cleanly(tmp_path, "inv_logic", gate("logic_gate", **values))
    for name, value in expected.items():
        check_near(figures, name, value)
        held = figures[name] >= 0.8 if value > 0.5 else figures[name] <= 0.2
        assert held == inside, name


# Moves of Y when the step is halved, the greatest one step either side of 10 mV, first and last
MOVES = {
    "over, greatest first": ((1, 0.0101), (8, 0.0099), 0.0101),
    "under, greatest last": ((1, 0.0095), (8, 0.0099), 0.0099),
}


@pytest.mark.parametrize("case", sorted(MOVES))
def test_halving_move(tmp_path, drift, case):
    (first, first_move), (last, last_move), greatest = MOVES[case]
    values = moving(drift, first, LEVELS[first], LEVELS[first] - first_move)
    values |= moving(drift, last, LEVELS[last], LEVELS[last] + last_move)
    figures = simulate_cleanly(tmp_path, "inv_logic", gate("logic_gate", **values))
    check_near(figures, "halving_move", greatest, 1e-5)
    assert (figures["halving_move"] > 0.01) == (greatest > 0.01)
    check_near(figures, "halving_decisions", 0, 0)


# A 1 and a 0 each lost and gained when the step is halved, by 5 mV either side of a level
DECISIONS = {
    "1 lost, 0 gained": ((1, 0.805, 0.795), (8, 0.205, 0.195)),
    "1 gained, 0 lost": ((7, 0.795, 0.805), (2, 0.195, 0.205)),
}


@pytest.mark.parametrize("case", sorted(DECISIONS))
def test_halving_decisions(tmp_path, drift, case):
    values = {}
    for vector, stated, halved in DECISIONS[case]:
        values |= moving(drift, vector, stated, halved)
    figures = simulate_cleanly(tmp_path, "inv_logic", gate("logic_gate", **values))
    for vector, stated, halved in DECISIONS[case]:
        check_near(figures, f"y_{vector}", stated, 1e-5)
        check_near(figures, f"halved_y_{vector}", halved, 1e-5)
    check_near(figures, "halving_decisions", 2, 0)


# Failures

def test_wrong_instance_path(tmp_path):
    result, figures = simulate(tmp_path, "inv_logic", gate("logic_renamed"))
    missed = [line for line in errors(result) if "xdut.xq1l:npn13g2_nx_vbic" in line]
    assert missed, "a wrong per-instance model name gave no error"

    # The shipped qco stays on both devices in both tables, and the qco check of the run finds it
    done = qco_check(tmp_path, "inv_logic")
    assert done.returncode == 1, "a wrong instance path passed the qco check"
    for table in (1, 2):
        assert done.stderr.count(f"qco table {table}: xdut.") == 2, f"qco table {table} does not hold both devices at 1e-18"
    assert done.stderr.count("has qco 1e-18, not 0") == 4


def test_aborted_transient(tmp_path):
    result, figures = simulate(tmp_path, "inv_logic", gate("logic_runaway"))
    assert "Timestep too small" in result.stdout + result.stderr, "the transient did not abort"
    check_absent(figures, FIGURES)


def test_missing_cell(tmp_path):
    result, figures = simulate(tmp_path, "inv_logic", "")
    print("ngspice exit status", result.returncode)
    assert result.returncode != 0 or errors(result), "a deck without its cell ran cleanly"
    check_absent(figures, FIGURES)


def test_garbled_cell(tmp_path):
    result, figures = simulate(tmp_path, "inv_logic", gate("logic_garbled"))
    print("ngspice exit status", result.returncode)
    assert result.returncode != 0 or errors(result), "a garbled cell ran cleanly"
    check_absent(figures, FIGURES)
