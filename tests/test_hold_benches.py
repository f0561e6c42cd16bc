# Bistability and hold bench decks
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from test_benches import check_absent, simulate
from test_iv import model_libraries, spiceinit
from test_mobile_benches import qco_check
from test_mobile_second import bench_figures

CASES = ROOT / "tests" / "cases"
GATE_PORTS = "A Y VGGD VGGL VS VDD VSS"
VOLTS = 0.001
BISTABLE = ["stable_points", "stable_0", "stable_1", "driver_peak_ua", "load_at_0_ua", "hold_ratio"]
HOLD = ["held_0_end", "held_1_end", "held_0_rise_0_ns", "held_0_rise_1_ns", "held_1_fall_1_ns",
        "held_1_fall_0_ns", "held_0_base_offset_mv", "held_1_base_offset_mv"]
CROSSINGS = ("held_0_rise_0_at", "held_0_rise_1_at", "held_1_fall_1_at", "held_1_fall_0_at")

# A falls 3 ns into the run, 2 ns after VS reaches its high level
A_FALL_NS = 3.0


def gate(model):
    # Wrap a behavioural gate as the extracted inverter: base nodes bl and bd, and two stand-in
    # npn13G2 named as the deck's qco loop expects
    return (CASES / "bench_hold_gates.sp").read_text() + (
        f".subckt acs_mobile_inv_1 {GATE_PORTS}\n"
        f"XCASE {GATE_PORTS} BL BD {model}\n"
        "XQ1L VSS VSS VSS VSS npn13g2 nx=1\n"
        "XQ1D VSS VSS VSS VSS npn13g2 nx=1\n"
        ".ends\n")


def net(**points):
    # Net current points n0 to n12 in uA, at Y = -0.1, 0, 0.1 ... 1.1 V
    return " ".join(f"{name}={value}" for name, value in points.items())


def errors(result, allowed=()):
    lines = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    return [line for line in lines if not any(name in line for name in allowed)]


def simulate_shorter(tmp_path, bench, cell, hold_time="300n"):
    # Run inv_hold with a shorter hold, which every case but the one run as written can take
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    if bench == "inv_hold":
        assert ".param hold_time = 1u\n" in text, "inv_hold states no 1 us hold"
        text = text.replace(".param hold_time = 1u\n", f".param hold_time = {hold_time}\n")
    print("with a hold of", hold_time)
    return simulate(tmp_path, bench, cell, text)


def run_cleanly(tmp_path, bench, model, allowed=CROSSINGS, shorter=True):
    if shorter:
        result, figures = simulate_shorter(tmp_path, bench, gate(model))
    else:
        result, figures = simulate(tmp_path, bench, gate(model))
    assert result.returncode == 0, result.stdout + result.stderr
    assert errors(result, allowed) == [], "\n".join(errors(result, allowed))
    return result, figures


def check_near(figures, name, value, tolerance):
    print(f"checking {name} = {value}")
    assert name in figures, f"{name} is not printed"
    assert figures[name] == pytest.approx(value, abs=tolerance), name


def zero(y_low, n_low, n_high):
    return y_low + 0.1 * n_low / (n_low - n_high)


# inv_bistable

# Net current curves and their stable points, rising Y
STABLE_COUNTS = {
    "none": (net(n0=1, n1=1, n2=1, n3=1, n4=1, n5=1, n6=1, n7=1, n8=1, n9=1, n10=1, n11=1, n12=1), []),
    "one": (net(n2=1, n3=1, n4=1, n5=1, n6=1, n7=1, n8=1, n9=0.5, n10=-0.5), [0.85]),
    "two": ("", [0.15, 0.75]),
    "three": (net(n2=-1, n3=-1, n4=1, n5=1, n6=-1, n7=-1, n8=1, n9=1, n10=-1),
              [0.05, 0.45, 0.85]),
}


@pytest.mark.parametrize("case", sorted(STABLE_COUNTS))
def test_bistable_stable_points(tmp_path, case):
    model, stable = STABLE_COUNTS[case]
    result, figures = run_cleanly(tmp_path, "inv_bistable", f"bench_net_gate {model}")
    check_near(figures, "stable_points", len(stable), 0)
    found = [float(value) for value in re.findall(r"(?m)^stable point at Y = (\S+) V", result.stdout)]
    print("stable points found:", found)
    assert found == pytest.approx(stable, abs=VOLTS)
    if stable:
        check_near(figures, "stable_0", min(stable), VOLTS)
        check_near(figures, "stable_1", max(stable), VOLTS)
    else:
        check_absent(figures, ["stable_0", "stable_1"])


# The deeper well first and then last, so that neither level is picked by its current
@pytest.mark.parametrize("deeper", ["first", "last"])
def test_bistable_least_and_greatest(tmp_path, deeper):
    if deeper == "first":
        model = net(n1=5, n2=-5, n3=-5, n4=1, n5=1, n6=-0.2, n7=-0.2, n8=0.2, n9=0.2, n10=-0.2)
    else:
        model = net(n1=0.2, n2=-0.2, n3=-0.2, n4=1, n5=1, n6=-0.2, n7=-0.2, n8=5, n9=5, n10=-5)
    result, figures = run_cleanly(tmp_path, "inv_bistable", f"bench_net_gate {model}")
    check_near(figures, "stable_points", 3, 0)
    check_near(figures, "stable_0", 0.05, VOLTS)
    check_near(figures, "stable_1", 0.85, VOLTS)


# VGGD droop: the bench lowers VGGD from 1.6 V in 10 mV steps. Lost just under 50 mV of droop is
# found at the fifth step, and just over it at the sixth.
@pytest.mark.parametrize("lost_below, droop", [(1.6 - 0.045, 50), (1.6 - 0.055, 60)])
def test_bistable_droop_either_side_of_a_step(tmp_path, lost_below, droop):
    result, figures = run_cleanly(tmp_path, "inv_bistable", f"bench_droop_gate lost_below={lost_below}")
    check_near(figures, "hold_droop_mv", droop, 0.001)
    assert re.search(r"(?m)^held 0 lost with VGGD \S+ V low: stable point found 0", result.stdout), result.stdout


def test_bistable_droop_kept_through_every_step(tmp_path):
    result, figures = run_cleanly(tmp_path, "inv_bistable", "bench_droop_gate lost_below=0")
    check_absent(figures, ["hold_droop_mv"])
    assert "the held 0 survives every stated droop" in result.stdout


# A load current from 0.18 V up keeps the stable 0 at 0.15 V but lowers the hold ratio to 1.5 / 2,
# so the held 0 is lost by its ratio
def test_bistable_droop_lost_by_the_ratio(tmp_path):
    result, figures = run_cleanly(tmp_path, "inv_bistable", f"bench_droop_gate lost_below={1.6 - 0.025} extra=1 from=0.18")
    check_near(figures, "hold_droop_mv", 30, 0.001)
    assert re.search(r"(?m)^held 0 lost with VGGD \S+ V low: stable point found 1, hold ratio 0\.", result.stdout), result.stdout


# Stable levels just either side of the 0 and the 1 level
LEVELS = {
    "0 just under": (net(n3=-0.01, n2=1), "stable_0", zero(0.1, 1, -0.01), True),
    "0 just over": (net(n3=0.01), "stable_0", zero(0.2, 0.01, -1), False),
    "1 just under": (net(n9=-0.01, n8=1), "stable_1", zero(0.7, 1, -0.01), False),
    "1 just over": (net(n9=0.01, n8=1, n10=-1), "stable_1", zero(0.8, 0.01, -1), True),
}


@pytest.mark.parametrize("case", sorted(LEVELS))
def test_bistable_level_at_limit(tmp_path, case):
    model, name, level, valid = LEVELS[case]
    result, figures = run_cleanly(tmp_path, "inv_bistable", f"bench_net_gate {model}")
    check_near(figures, name, level, VOLTS / 10)
    if name == "stable_0":
        assert (figures[name] <= 0.2) == valid
    else:
        assert (figures[name] >= 0.8) == valid


# The load gives 1 uA into Y; the driver side is the load less the net current
RATIOS = {
    "just over 3": (net(n3=-2.03), 3.03),
    "just under 3": (net(n3=-1.97), 2.97),
    "peak at Y = 0": (net(n1=-2.5, n3=-1.5), 3.5),
    "peak at the 0 level": (net(n1=-1.5, n3=-2.5), 3.5),
    "greater current above the 0 level": (net(n4=-5), 1.5),
}


@pytest.mark.parametrize("case", sorted(RATIOS))
def test_bistable_hold_ratio(tmp_path, case):
    model, ratio = RATIOS[case]
    result, figures = run_cleanly(tmp_path, "inv_bistable", f"bench_net_gate {model}")
    check_near(figures, "load_at_0_ua", 1.0, 0.001)
    check_near(figures, "driver_peak_ua", ratio, 0.001)
    check_near(figures, "hold_ratio", ratio, 0.001)
    assert (figures["hold_ratio"] >= 3) == (ratio >= 3)


def test_bistable_load_split(tmp_path):
    # The load's base current enters by VGGL, and part of it leaves by VS, so VS alone gives
    # 0.4 uA of the load's 1 uA
    result, figures = run_cleanly(tmp_path, "inv_bistable", "bench_net_gate collector=0.6 base=0.4 base_out=0.2")
    check_near(figures, "load_at_0_ua", 1.0, 0.001)
    check_near(figures, "hold_ratio", 1.5, 0.001)


def test_bistable_base_nodes(tmp_path):
    result, figures = run_cleanly(tmp_path, "inv_bistable", "bench_net_gate")
    found = re.findall(r"(?m)^stable point at Y = (\S+) V: load base (\S+) V, driver base (\S+) V$", result.stdout)
    print("stable points found:", found)
    assert len(found) == 2
    for y, load, driver in found:
        assert float(load) == pytest.approx(0.5 + 0.5 * float(y), abs=VOLTS)
        assert float(driver) == pytest.approx(0.3 - 0.2 * float(y), abs=VOLTS)


# inv_hold

def test_hold_as_latched(tmp_path):
    # The deck as written, with its 1 us hold
    result, figures = run_cleanly(tmp_path, "inv_hold", "bench_hold_gate", shorter=False)
    check_near(figures, "held_0_end", 0.05, VOLTS)
    check_near(figures, "held_1_end", 0.95, VOLTS)
    check_near(figures, "held_0_base_offset_mv", 0, 0.1)
    check_near(figures, "held_1_base_offset_mv", 0, 0.1)
    check_absent(figures, ["held_0_rise_0_ns", "held_0_rise_1_ns", "held_1_fall_1_ns", "held_1_fall_0_ns"])
    assert "held 0: Y does not rise through the 0 level after A falls" in result.stdout
    assert "held 1: Y does not fall through the 1 level" in result.stdout

    # Both transients ran with qco at 0 on all eight stand-in npn13G2
    done = qco_check(tmp_path, "inv_hold")
    assert "qco is 0 on all 8 npn13G2 in each of 2 tables" in done.stdout, "the two transients printed no two qco tables"


# Held levels just either side of their limits, reached by a ramp from 10 to 20 ns
HELD = {
    "0 just under": ("zero_end=0.19", "held_0_end", 0.19, True),
    "0 just over": ("zero_end=0.21", "held_0_end", 0.21, False),
    "1 just under": ("one_end=0.79", "held_1_end", 0.79, False),
    "1 just over": ("one_end=0.81", "held_1_end", 0.81, True),
}


@pytest.mark.parametrize("case", sorted(HELD))
def test_hold_level_at_limit(tmp_path, case):
    model, name, level, valid = HELD[case]
    result, figures = run_cleanly(tmp_path, "inv_hold", f"bench_hold_gate {model}")
    check_near(figures, name, level, VOLTS)
    if name == "held_0_end":
        assert (figures[name] <= 0.2) == valid
        if valid:
            check_absent(figures, ["held_0_rise_0_ns"])
        else:
            check_near(figures, "held_0_rise_0_ns", 10 + 10 * 0.15 / 0.16 - A_FALL_NS, 0.05)
    else:
        assert (figures[name] >= 0.8) == valid
        if valid:
            check_absent(figures, ["held_1_fall_1_ns"])
        else:
            check_near(figures, "held_1_fall_1_ns", 10 + 10 * 0.15 / 0.16 - A_FALL_NS, 0.05)


def test_hold_crossings(tmp_path):
    # A held 0 lost to 0.9 V and a held 1 lost to 0.1 V, both through both levels
    model = "bench_hold_gate zero_end=0.9 one_start=100n one_stop=200n one_end=0.1"
    result, figures = run_cleanly(tmp_path, "inv_hold", model)
    check_near(figures, "held_0_rise_0_ns", 10 + 10 * 0.15 / 0.85 - A_FALL_NS, 0.05)
    check_near(figures, "held_0_rise_1_ns", 10 + 10 * 0.75 / 0.85 - A_FALL_NS, 0.05)
    check_near(figures, "held_1_fall_1_ns", 100 + 100 * 0.15 / 0.85 - A_FALL_NS, 0.05)
    check_near(figures, "held_1_fall_0_ns", 100 + 100 * 0.75 / 0.85 - A_FALL_NS, 0.05)


# Base nodes just inside and just outside 10 mV of their DC values (load 0.55 and 0.95 V, driver
# 0.28 and 0.12 V), with the greater offset on either node
BASES = {
    "held 0, load inside": ("base_load_0=0.559 base_driver_0=0.285", "held_0_base_offset_mv", 9),
    "held 0, load outside": ("base_load_0=0.561 base_driver_0=0.275", "held_0_base_offset_mv", 11),
    "held 0, driver outside": ("base_load_0=0.545 base_driver_0=0.291", "held_0_base_offset_mv", 11),
    "held 1, driver inside": ("base_load_1=0.955 base_driver_1=0.111", "held_1_base_offset_mv", 9),
    "held 1, driver outside": ("base_load_1=0.945 base_driver_1=0.109", "held_1_base_offset_mv", 11),
    "held 1, load outside": ("base_load_1=0.939 base_driver_1=0.125", "held_1_base_offset_mv", 11),
}


@pytest.mark.parametrize("case", sorted(BASES))
def test_hold_base_nodes(tmp_path, case):
    model, name, offset = BASES[case]
    result, figures = run_cleanly(tmp_path, "inv_hold", f"bench_hold_gate {model}")
    check_near(figures, name, offset, 0.01)
    assert (figures[name] <= 10) == (offset <= 10)


def test_hold_judged_against_the_outer_stable_points(tmp_path):
    # Three stable points, 0.1, 0.5 and 0.9 V: the held 0 is judged against the first and the
    # held 1 against the last
    model = net(n2=0, n3=-1, n4=-1, n5=1, n6=0, n7=-1, n8=-1, n9=1, n10=0, n11=-1)
    result, figures = run_cleanly(tmp_path, "inv_hold", f"bench_hold_gate {model}")
    assert len(re.findall(r"(?m)^DC stable point at Y", result.stdout)) == 3
    check_near(figures, "held_0_base_offset_mv", 0, 0.1)
    check_near(figures, "held_1_base_offset_mv", 0, 0.1)


def test_hold_without_stable_point(tmp_path):
    model = net(n0=1, n1=1, n2=1, n3=1, n4=1, n5=1, n6=1, n7=1, n8=1, n9=1, n10=1, n11=1, n12=1)
    result, figures = run_cleanly(tmp_path, "inv_hold", f"bench_hold_gate {model}")
    assert "no DC stable point inside the sweep" in result.stdout
    check_absent(figures, ["held_0_base_offset_mv", "held_1_base_offset_mv"])
    check_near(figures, "held_0_end", 0.05, VOLTS)


# Failures

def test_hold_aborted_transient(tmp_path):
    result, figures = simulate_shorter(tmp_path, "inv_hold", gate("bench_hold_runaway"))
    assert "Timestep too small" in result.stdout + result.stderr, "the transient did not abort"
    check_absent(figures, HOLD)


@pytest.mark.parametrize("bench, names", [("inv_bistable", BISTABLE), ("inv_hold", HOLD)])
def test_missing_cell(tmp_path, bench, names):
    result, figures = simulate(tmp_path, bench, "")
    print("ngspice exit status", result.returncode)
    assert result.returncode != 0 or errors(result), "a deck without its cell ran cleanly"
    check_absent(figures, names)


@pytest.mark.parametrize("bench, names", [("inv_bistable", BISTABLE), ("inv_hold", HOLD)])
def test_garbled_cell(tmp_path, bench, names):
    result, figures = simulate(tmp_path, bench, gate("bench_hold_garbled"))
    print("ngspice exit status", result.returncode)
    assert result.returncode != 0 or errors(result), "a garbled cell ran cleanly"
    check_absent(figures, names)


# Second simulation on the extracted gate

def test_stable_1_against_a_free_operating_point(tmp_path):
    figures = bench_figures("inv_bistable")
    netlist = ROOT / "build/signoff/acslice.sim.inv_bistable/netlists/acs_mobile_inv_1.spice"
    assert netlist.exists(), f"signoff sim left no {netlist}"
    shutil.copy(netlist, tmp_path / "netlist.spice")
    (tmp_path / "models.spice").write_text(model_libraries())
    (tmp_path / ".spiceinit").write_text(spiceinit())
    shutil.copy(CASES / "inv_free_operating_point.sp", tmp_path / "deck.sp")

    print("running ngspice on tests/cases/inv_free_operating_point.sp in", tmp_path, flush=True)
    done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)}, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    match = re.search(r"(?m)^v\(y\) = (\S+)$", log)
    assert match, log
    print(f"stable 1 at typ: bench {figures['stable_1']} V, free operating point {float(match[1]):.5f} V", flush=True)
    assert float(figures["stable_1"]) == pytest.approx(float(match[1]), abs=0.01)


def test_hold_ratio_against_the_load_line():
    figures = bench_figures("inv_bistable")

    # Take the driver's peak and the load family at VS high from acslice loadline's own sweeps
    command = [str(ROOT / "build/cmake/acslice"), "loadline", "mobile_inv", "--in", "0", "--corner", "typ"]
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, flush=True)
    assert done.returncode == 0, done.stderr
    peak = re.search(r"(?m)^driver peak = (\S+) uA at Y = (\S+) V$", done.stdout)
    assert peak and float(peak[2]) <= 0.2, done.stdout
    rows = [[float(word) for word in line.split()]
            for line in (ROOT / "build/loadline/mobile_inv_in0_typ/loadline_load.txt").read_text().splitlines() if line.strip()]
    at_high = [row for row in rows if abs(row[1] - 1.0) < 1e-6 and abs(row[0] - 0.2) < 1e-6]
    assert len(at_high) == 1, "the load family has no single point at VS = 1.0 V, Y = 0.2 V"
    load = at_high[0][3] * 1e6

    # The bench's ratio against the ratio of the two sweeps
    ratio = float(peak[1]) / load
    print(f"hold ratio at typ: bench {figures['hold_ratio']}, load line {float(peak[1]):.4f} uA over {load:.4f} uA = "
          f"{ratio:.4f}", flush=True)
    assert float(figures["hold_ratio"]) == pytest.approx(ratio, rel=0.05)
