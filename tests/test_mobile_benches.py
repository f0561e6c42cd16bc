# MOBILE inverter bench decks
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from test_benches import check_absent, simulate
from test_benches import simulate_cleanly as simulate_without_errors

CASES = ROOT / "tests" / "cases"
GATE_PORTS = "A Y VGGD VGGL VS VDD VSS"
VOLTS = 0.002
MICROAMPERES = 2
NANOSECONDS = 0.1
VS_HIGH_NS = 1.0
RUN_END_NS = 100000
STRESS = ["vce_greatest", "ic_per_emitter_greatest", "thin_gate_greatest", "thick_gate_greatest"]
SWING = ["y_high_least", "y_low_greatest"]
WINDOW = ["vp_sum", "vs_above_vp_sum", "vv_sum", "vs_below_vv_sum"]
RETENTION = ["retention_ns", "retention_lower_bound_ns", "retention_least_ns"]


def gate(model, load="XQ1L", driver="XQ1D"):
    # Name the two stand-in npn13G2 as the deck's probes expect, unless a case renames them
    return (CASES / "bench_mobile_gates.sp").read_text() + (
        f".subckt acs_mobile_inv_1 {GATE_PORTS}\n"
        f"XCASE {GATE_PORTS} LOAD DRIVE {model}\n"
        f"{load} LOAD VSS VSS VSS npn13g2 nx=2\n"
        f"{driver} DRIVE VSS VSS VSS npn13g2\n"
        "RBL bl VSS 1meg\n"
        "RBD bd VSS 1meg\n"
        ".ends\n")


def qco_check(tmp_path, bench):
    """Run the qco check on a run's deck and log, as signoff runs it after each bench run."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "npn_qco.py"), str(tmp_path), "--deck", f"{bench}.sp",
                           "--log", "run.log"], capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    return done


def simulate_cleanly(tmp_path, bench, cell):
    figures = simulate_without_errors(tmp_path, bench, cell)
    assert qco_check(tmp_path, bench).returncode == 0, "the qco check failed on a clean run"
    return figures


def levels(kind, first, second=None, third=None):
    second = first if second is None else second
    third = first if third is None else third
    return f"{kind}_first={first} {kind}_second={second} {kind}_third={third}"


def check_near(figures, name, value, tolerance):
    print(f"checking {name} = {value}")
    assert name in figures, f"{name} is not printed"
    assert figures[name] == pytest.approx(value, abs=tolerance), name


def worst(result, quantity):
    # Read the device and input of the worst run from the deck's text line
    match = re.search(rf"^greatest {quantity} on the (load|driver) npn13G2 \(\w+\), "
                      rf"with (\S+) ns edges and A at (\S+) V$", result.stdout, re.M)
    assert match, f"no line names the worst run for {quantity}"
    print(f"worst {quantity}: {match.group(1)}, A at {match.group(3)} V")
    return match.group(1), float(match.group(3))


def errors(result):
    return [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]


# npn_stress

@pytest.mark.parametrize("high, over", [(1.41, True), (1.39, False)])
def test_npn_stress_vce_at_limit(tmp_path, high, over):
    figures = simulate_cleanly(tmp_path, "npn_stress", gate(f"bench_gate {levels('high', high)}"))
    check_near(figures, "vce_greatest", high, VOLTS)
    assert (figures["vce_greatest"] > 1.4) == over


# The load has two emitters, so its current per emitter is half its collector current
@pytest.mark.parametrize("load_high, over", [(3.02, True), (2.98, False)])
def test_npn_stress_current_at_limit(tmp_path, load_high, over):
    figures = simulate_cleanly(tmp_path, "npn_stress", gate(f"bench_gate load_high={load_high}"))
    check_near(figures, "ic_per_emitter_greatest", load_high * 1000 / 2, MICROAMPERES)
    assert (figures["ic_per_emitter_greatest"] > 1500) == over


def test_npn_stress_driver_current_at_limit(tmp_path):
    figures = simulate_cleanly(tmp_path, "npn_stress", gate("bench_gate drive_high=1.51 load_high=0.2"))
    check_near(figures, "ic_per_emitter_greatest", 1510, MICROAMPERES)


# Y follows VS, so the greatest thin-oxide voltage is the greater of VS and Y; the thick oxide sees
# the bias lines, with both base nodes held at VSS in the stand-in
@pytest.mark.parametrize("high, over", [(1.33, True), (1.31, False)])
def test_npn_stress_thin_gate_at_limit(tmp_path, high, over):
    figures = simulate_cleanly(tmp_path, "npn_stress", gate(f"bench_gate {levels('high', high)}"))
    check_near(figures, "thin_gate_greatest", high, VOLTS)
    assert (figures["thin_gate_greatest"] > 1.32) == over


@pytest.mark.parametrize("vggl, vggd", [(3.31, 1.6), (1.6, 3.31), (1.6, 1.59)])
def test_npn_stress_thick_gate_worst(tmp_path, vggl, vggd):
    text = (ROOT / "benches" / "npn_stress.sp").read_text()
    text = text.replace(".param vggl = 1.6", f".param vggl = {vggl}").replace(".param vggd = 1.6", f".param vggd = {vggd}")
    result, figures = simulate(tmp_path, "npn_stress", gate("bench_gate"), text=text)
    assert result.returncode == 0 and errors(result) == [], result.stdout + result.stderr
    check_near(figures, "thick_gate_greatest", max(vggl, vggd), VOLTS)


# Y is a fraction of VS for each input, so a negative fraction stresses the load and one above
# 1 the driver. The worst lies in the earlier runs (A at 0) or the later ones (A at 1).
VCE_ORDERS = {
    "load, later runs": (f"{levels('high', 1.2)} {levels('low', -0.3)}", 1.3, "load", 1.0),
    "driver, later runs": (f"{levels('high', -0.2)} {levels('low', 1.3)}", 1.3, "driver", 1.0),
    "load, earlier runs": (f"{levels('high', -0.3)} {levels('low', 1.2)}", 1.3, "load", 0.0),
    "driver, earlier runs": (f"{levels('high', 1.3)} {levels('low', -0.2)}", 1.3, "driver", 0.0),
}


@pytest.mark.parametrize("case", sorted(VCE_ORDERS))
def test_npn_stress_vce_worst(tmp_path, case):
    model, value, device, input_level = VCE_ORDERS[case]
    result, figures = simulate(tmp_path, "npn_stress", gate(f"bench_gate {model}"))
    assert result.returncode == 0 and errors(result) == [], result.stdout + result.stderr
    check_near(figures, "vce_greatest", value, VOLTS)
    assert worst(result, "VCE") == (device, input_level)


CURRENT_ORDERS = {
    "load, earlier runs": ("load_high=1.8 drive_low=0.7 load_low=0.2 drive_high=0.2", 900, "load", 0.0),
    "driver, earlier runs": ("drive_high=0.9 load_low=1.4 load_high=0.2 drive_low=0.2", 900, "driver", 0.0),
    "load, later runs": ("load_low=1.8 drive_high=0.7 load_high=0.2 drive_low=0.2", 900, "load", 1.0),
    "driver, later runs": ("drive_low=0.9 load_high=1.4 load_low=0.2 drive_high=0.2", 900, "driver", 1.0),
}


@pytest.mark.parametrize("case", sorted(CURRENT_ORDERS))
def test_npn_stress_current_worst(tmp_path, case):
    model, value, device, input_level = CURRENT_ORDERS[case]
    result, figures = simulate(tmp_path, "npn_stress", gate(f"bench_gate {model}"))
    assert result.returncode == 0 and errors(result) == [], result.stdout + result.stderr
    check_near(figures, "ic_per_emitter_greatest", value, MICROAMPERES)
    assert worst(result, "collector current") == (device, input_level)


def test_npn_stress_renamed_devices(tmp_path):
    result, figures = simulate(tmp_path, "npn_stress", gate("bench_gate", load="XQ1", driver="XQ2"))
    assert errors(result), "a probe of a missing device gave no error"
    check_absent(figures, STRESS)


# inv_turnover. The bench steps A by 50 mV from 0 and halves the first 1-to-0 bracket six times,
# so it finds a turnover within 0.8 mV.
TURN_VOLTS = 0.001


@pytest.mark.parametrize("turn", [0.6, 0.7495, 0.7505])
def test_turnover_and_margins(tmp_path, turn):
    figures = simulate_cleanly(tmp_path, "inv_turnover", gate(f"bench_turn_gate turn={turn}"))
    check_near(figures, "turnovers", 1, 0)
    check_near(figures, "turnover", turn, TURN_VOLTS)
    check_near(figures, "noise_margin_low", turn - 0.2, TURN_VOLTS)
    check_near(figures, "noise_margin_high", 0.8 - turn, TURN_VOLTS)


# Just either side of the 50 mV margin to the 1 level: 0.7495 V leaves more, 0.7505 V less
def test_turnover_margin_either_side_of_its_limit(tmp_path):
    (tmp_path / "inside").mkdir()
    (tmp_path / "outside").mkdir()
    first = simulate_cleanly(tmp_path / "inside", "inv_turnover", gate("bench_turn_gate turn=0.7495"))
    second = simulate_cleanly(tmp_path / "outside", "inv_turnover", gate("bench_turn_gate turn=0.7505"))
    assert first["noise_margin_high"] > 0.05 > second["noise_margin_high"]


# A second change of decision after the first 1-to-0 change, and before it; the turnover is the
# 1-to-0 change either way
@pytest.mark.parametrize("model, turn", [("bench_turn_gate turn=0.4 back=0.8", 0.4),
                                         ("bench_turn_gate turn=0.6 under=0.2", 0.6)])
def test_turnover_takes_the_one_to_zero_change(tmp_path, model, turn):
    figures = simulate_cleanly(tmp_path, "inv_turnover", gate(model))
    check_near(figures, "turnovers", 2, 0)
    check_near(figures, "turnover", turn, TURN_VOLTS)


def test_turnover_never_reached(tmp_path):
    result, figures = simulate(tmp_path, "inv_turnover", gate("bench_turn_gate turn=2"))
    assert result.returncode == 0, result.stdout + result.stderr
    check_near(figures, "turnovers", 0, 0)
    check_absent(figures, ["turnover", "noise_margin_low", "noise_margin_high"])


def test_turnover_with_misnamed_devices(tmp_path):
    result, figures = simulate(tmp_path, "inv_turnover", gate("bench_turn_gate", load="XQ1", driver="XQ2"))
    assert errors(result), "a qco setting of a missing device gave no error"
    assert qco_check(tmp_path, "inv_turnover").returncode != 0


# mobile_inv

@pytest.mark.parametrize("high", [0.79, 0.81])
def test_mobile_inv_y_high_at_limit(tmp_path, high):
    figures = simulate_cleanly(tmp_path, "mobile_inv", gate(f"bench_gate {levels('high', high)}"))
    check_near(figures, "y_high_least", high, VOLTS / 2)
    assert (figures["y_high_least"] < 0.8) == (high < 0.8)


@pytest.mark.parametrize("low", [0.19, 0.21])
def test_mobile_inv_y_low_at_limit(tmp_path, low):
    figures = simulate_cleanly(tmp_path, "mobile_inv", gate(f"bench_gate {levels('low', low)}"))
    check_near(figures, "y_low_greatest", low, VOLTS / 2)
    assert (figures["y_low_greatest"] > 0.2) == (low > 0.2)


# Levels of the runs with 0.5, 0.7 and 1.0 ns edges, in that order
SWING_ORDERS = {
    "worst first": (levels("high", 0.85, 0.9, 0.95), levels("low", 0.15, 0.1, 0.05)),
    "worst last": (levels("high", 0.95, 0.9, 0.85), levels("low", 0.05, 0.1, 0.15)),
    "worst between": (levels("high", 0.9, 0.85, 0.95), levels("low", 0.1, 0.15, 0.05)),
}


@pytest.mark.parametrize("case", sorted(SWING_ORDERS))
def test_mobile_inv_swing_worst(tmp_path, case):
    high, low = SWING_ORDERS[case]
    figures = simulate_cleanly(tmp_path, "mobile_inv", gate(f"bench_gate {high} {low}"))
    check_near(figures, "y_high_least", 0.85, VOLTS / 2)
    check_near(figures, "y_low_greatest", 0.15, VOLTS / 2)


# Unequal load and driver, each way round: the sums must not depend on which is which
WINDOW_ORDERS = {
    "load's peak and valley higher": ("load_vp=0.3 drive_vp=0.25 load_vv=0.6 drive_vv=0.55", 0.55, 1.15),
    "driver's peak and valley higher": ("load_vp=0.25 drive_vp=0.35 load_vv=0.5 drive_vv=0.65", 0.6, 1.15),
}


@pytest.mark.parametrize("case", sorted(WINDOW_ORDERS))
def test_mobile_inv_window_sums(tmp_path, case):
    model, vp, vv = WINDOW_ORDERS[case]
    figures = simulate_cleanly(tmp_path, "mobile_inv", gate(f"bench_gate {model}"))
    check_near(figures, "vp_sum", vp, VOLTS)
    check_near(figures, "vv_sum", vv, VOLTS)
    check_near(figures, "vs_above_vp_sum", 1.0 - vp, VOLTS)
    check_near(figures, "vs_below_vv_sum", vv - 1.0, VOLTS)


# A peak or valley one sweep step either side of the 0.1 V margins (the load's Vp is 0.3 V by
# default)
WINDOW_EDGES = {
    "peak inside": ("drive_vp=0.598 drive_vv=0.8", "vs_above_vp_sum", 0.102),
    "peak outside": ("drive_vp=0.602 drive_vv=0.8", "vs_above_vp_sum", 0.098),
    "valley inside": ("load_vv=0.452 drive_vv=0.65", "vs_below_vv_sum", 0.102),
    "valley outside": ("load_vv=0.448 drive_vv=0.65", "vs_below_vv_sum", 0.098),
}


@pytest.mark.parametrize("case", sorted(WINDOW_EDGES))
def test_mobile_inv_window_at_limit(tmp_path, case):
    model, name, margin = WINDOW_EDGES[case]
    figures = simulate_cleanly(tmp_path, "mobile_inv", gate(f"bench_gate {model}"))
    check_near(figures, name, margin, VOLTS)
    assert (figures[name] > 0.1) == (margin > 0.1)


@pytest.mark.parametrize("model", ["load_vv=1.2 load_end=2u", "drive_vv=1.2 drive_end=2u"])
def test_mobile_inv_without_valley(tmp_path, model):
    figures = simulate_cleanly(tmp_path, "mobile_inv", gate(f"bench_gate {model}"))
    check_near(figures, "vp_sum", 0.55, VOLTS)
    check_absent(figures, ["vv_sum", "vs_below_vv_sum"])


# retention

# Y falls linearly from level to low_level between fall_start and fall_end
FALLS = {
    "just under the limit": ("level=0.9 low_level=0.7 fall_start=90n fall_end=110n", 99.0),
    "just over the limit": ("level=0.9 low_level=0.7 fall_start=92n fall_end=112n", 101.0),
    "past the fine step": ("fall_start=10u fall_end=30u", 10000 + 20000 * 0.15 / 0.35 - VS_HIGH_NS),
}


@pytest.mark.parametrize("case", sorted(FALLS))
def test_retention_fall(tmp_path, case):
    model, retention = FALLS[case]
    figures = simulate_cleanly(tmp_path, "retention", gate(f"bench_hold {model}"))
    check_near(figures, "retention_ns", retention, NANOSECONDS)
    check_near(figures, "retention_least_ns", retention, NANOSECONDS)
    assert (figures["retention_least_ns"] < 100) == (retention < 100)
    check_absent(figures, ["retention_lower_bound_ns"])


def test_retention_never_high(tmp_path):
    result, figures = simulate(tmp_path, "retention", gate("bench_hold level=0.75"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert all("y_rise" in line for line in errors(result)), "\n".join(errors(result))
    assert "Y never rises above its stated level" in result.stdout
    check_absent(figures, RETENTION)


def test_retention_held(tmp_path):
    result, figures = simulate(tmp_path, "retention", gate("bench_hold fall_start=200u fall_end=300u"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert all("y_fall" in line for line in errors(result)), "\n".join(errors(result))
    check_absent(figures, ["retention_ns"])
    check_near(figures, "retention_lower_bound_ns", RUN_END_NS - VS_HIGH_NS, NANOSECONDS)
    check_near(figures, "retention_least_ns", RUN_END_NS - VS_HIGH_NS, NANOSECONDS)


# recovery

# Phases 1, 4 and 5 latch 1 and phases 0, 2 and 3 latch 0; the worst of each first and last
PHASES = {
    "levels as stated": ("", 0.95, 0.05),
    "worst high first": ("f1=0.81 f4=0.9 f5=0.9", 0.81, 0.05),
    "worst high last": ("f1=0.9 f4=0.9 f5=0.81", 0.81, 0.05),
    "worst low first": ("f0=0.19 f2=0.1 f3=0.1", 0.95, 0.19),
    "worst low last": ("f0=0.1 f2=0.1 f3=0.19", 0.95, 0.19),
    "high just under the limit": ("f4=0.79", 0.79, 0.05),
    "low just over the limit": ("f2=0.21", 0.95, 0.21),
}


@pytest.mark.parametrize("case", sorted(PHASES))
def test_recovery_phases(tmp_path, case):
    model, high, low = PHASES[case]
    figures = simulate_cleanly(tmp_path, "recovery", gate(f"bench_phases {model}"))
    check_near(figures, "y_high_least", high, VOLTS / 2)
    check_near(figures, "y_low_greatest", low, VOLTS / 2)
    assert (figures["y_high_least"] >= 0.8) == (high >= 0.8)
    assert (figures["y_low_greatest"] <= 0.2) == (low <= 0.2)


# Failures

@pytest.mark.parametrize("bench, names", [
    ("npn_stress", STRESS), ("mobile_inv", SWING), ("retention", RETENTION), ("recovery", SWING)])
def test_aborted_transient(tmp_path, bench, names):
    result, figures = simulate(tmp_path, bench, gate("bench_runaway"))
    assert "Timestep too small" in result.stdout + result.stderr, "the transient did not abort"
    check_absent(figures, names)


ALL_FIGURES = {"npn_stress": STRESS, "mobile_inv": SWING + WINDOW, "retention": RETENTION, "recovery": SWING}


@pytest.mark.parametrize("bench", sorted(ALL_FIGURES))
def test_missing_cell(tmp_path, bench):
    result, figures = simulate(tmp_path, bench, "")
    print("ngspice exit status", result.returncode)
    assert result.returncode != 0 or errors(result), "a deck without its cell ran cleanly"
    check_absent(figures, ALL_FIGURES[bench])


@pytest.mark.parametrize("bench", sorted(ALL_FIGURES))
def test_garbled_cell(tmp_path, bench):
    result, figures = simulate(tmp_path, bench, gate("bench_garbled"))
    print("ngspice exit status", result.returncode)
    assert result.returncode != 0 or errors(result), "a garbled cell ran cleanly"
    check_absent(figures, ALL_FIGURES[bench])


# inv_array, on a behavioural array built from the committed CDL's slots

def mixed_array(gate_models=None, element_models=None):
    """acs_mobile_inv_1_array with stand-in gates and elements; models by slot, such as {"0_0": "..."}."""
    netlist = (ROOT / "cells" / "acs_mobile_inv_1_array.cdl").read_text()
    header = re.search(r"^\.SUBCKT acs_mobile_inv_1_array (.*)$", netlist, re.M)
    slots = re.findall(r"^X([GE])(\d+_\d+) (.*) acs_\w+$", netlist, re.M)
    assert header and slots, "cells/acs_mobile_inv_1_array.cdl has no slots"
    lines = [(CASES / "bench_ndr_curves.sp").read_text(), (CASES / "bench_mobile_gates.sp").read_text(),
             f".subckt acs_mobile_inv_1_array {header.group(1)}"]
    for kind, slot, nodes in slots:
        # Name each stand-in npn13G2 as the flat extracted array does
        if kind == "G":
            model = (gate_models or {}).get(slot, "bench_gate")
            lines.append(f"XG{slot} {nodes} LOAD_{slot} DRIVE_{slot} {model}")
            lines.append(f"XG{slot}_XQ1L LOAD_{slot} VSS VSS VSS npn13g2")
            lines.append(f"XG{slot}_XQ1D DRIVE_{slot} VSS VSS VSS npn13g2")
        else:
            model = (element_models or {}).get(slot, "bench_lambda")
            lines.append(f"XE{slot} {' '.join(nodes.split()[:7])} {model}")
            lines.append(f"XE{slot}_XQ1 VSS VSS VSS VSS npn13g2")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def array_slots(kind):
    netlist = (ROOT / "cells" / "acs_mobile_inv_1_array.cdl").read_text()
    return re.findall(rf"^X{kind}(\d+_\d+) ", netlist, re.M)


def test_inv_array_as_built(tmp_path):
    figures = simulate_cleanly(tmp_path, "inv_array", mixed_array())
    check_near(figures, "y_high_least", 0.95, VOLTS / 2)
    check_near(figures, "y_low_greatest", 0.05, VOLTS / 2)
    check_near(figures, "ip_spread", 1.0, 0.001)


@pytest.mark.parametrize("where", ["first", "last"])
def test_inv_array_worst_gate(tmp_path, where):
    gates = array_slots("G")
    slot = gates[0] if where == "first" else gates[-1]
    models = {slot: "bench_gate high_first=0.79 low_first=0.21"}
    figures = simulate_cleanly(tmp_path, "inv_array", mixed_array(gate_models=models))
    check_near(figures, "y_high_least", 0.79, VOLTS / 2)
    check_near(figures, "y_low_greatest", 0.21, VOLTS / 2)
    assert figures["y_high_least"] < 0.8 and figures["y_low_greatest"] > 0.2


# Spreads one step either side of 1.02, with the odd element first and then last
SPREADS = {
    "under, greater first": ("first", "ip=50.9u", 50.9 / 50),
    "over, greater last": ("last", "ip=51.1u", 51.1 / 50),
    "over, lesser first": ("first", "ip=49.0u", 50 / 49.0),
    "under, lesser last": ("last", "ip=49.1u", 50 / 49.1),
}


@pytest.mark.parametrize("case", sorted(SPREADS))
def test_inv_array_spread(tmp_path, case):
    where, model, spread = SPREADS[case]
    elements = array_slots("E")
    slot = elements[0] if where == "first" else elements[-1]
    figures = simulate_cleanly(tmp_path, "inv_array", mixed_array(element_models={slot: f"bench_lambda {model}"}))
    check_near(figures, "ip_spread", spread, 0.002)
    assert (figures["ip_spread"] <= 1.02) == (spread <= 1.02)


def test_inv_array_element_without_peak(tmp_path):
    slot = array_slots("E")[2]
    result, figures = simulate(tmp_path, "inv_array", mixed_array(element_models={slot: "bench_rising"}))
    assert f"element {slot} has no peak inside the sweep" in result.stdout
    check_absent(figures, ["ip_spread", "ip_least", "ip_greatest"])


def test_inv_array_garbled_gate(tmp_path):
    slot = array_slots("G")[4]
    result, figures = simulate(tmp_path, "inv_array", mixed_array(gate_models={slot: "bench_garbled"}))
    assert result.returncode != 0 or errors(result), "a garbled gate ran cleanly"
    check_absent(figures, ["y_high_least", "y_low_greatest"])


def test_inv_array_missing_cell(tmp_path):
    result, figures = simulate(tmp_path, "inv_array", "")
    assert result.returncode != 0 or errors(result), "a deck without its cell ran cleanly"
    check_absent(figures, ["y_high_least", "y_low_greatest", "ip_spread"])
