# Operating point study: netlist copy, readers and figures
import shutil
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "study"))
import run_op_point as study  # noqa: E402

CASES = ROOT / "tests" / "cases"

EXTRACTED = """* acs_mobile_inv_1, extracted by Magic
.subckt acs_mobile_inv_1 A Y VGGD VGGL VS VDD VSS
X0 VSS Y bd VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=0.98u w=0.3u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 bd VGGD VGGD VSS sg13_hv_nmos ad=0.102p pd=0.98u as=0.102p ps=1.28u w=0.3u l=2u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 bl VS Y VSS sg13_lv_nmos ad=0.102p pd=0.98u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X5 Y A VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 VGGL VGGL bl VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=0.98u w=0.3u l=2u pre_layout=0
XQ1D Y bd VSS VSS npn13g2 nx=1
XQ1L VS bl Y VSS npn13g2 nx=2
Cw0 A VGGD 1.532e-17
Cw28 Y bl 3.74e-16
.ends acs_mobile_inv_1
"""

# The first drawn inverter: thin-oxide MN1 of 0.3/1.4 um, one emitter in the load and a 3 um input
THIN = (EXTRACTED.replace("sg13_hv_nmos", "sg13_lv_nmos").replace("w=0.3u l=2u", "w=0.3u l=1.4u")
        .replace("w=2u l=0.13u", "w=1u l=0.13u").replace("npn13g2 nx=2", "npn13g2 nx=1"))


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


# Netlist copy

def test_copy_sets_each_named_device():
    point = study.build_point({"mn1_driver_l": 3.0, "mn2_load_w": 0.6, "nx_driver": 2, "input_w": 3.0,
                               "mn1_model": "sg13_lv_nmos"})
    copy = study.point_netlist(EXTRACTED, point)
    print(copy)
    assert device(copy, "X6")[5:] == ["sg13_lv_nmos", "ad=0.102p", "pd=1.28u", "as=0.102p", "ps=0.98u", "w=0.3u",
                                      "l=2u", "pre_layout=0"]
    assert "l=3u" in device(copy, "X2") and "sg13_lv_nmos" in device(copy, "X2")
    assert "w=0.6u" in device(copy, "X4") and "w=0.3u" in device(copy, "X0")
    assert all("w=1u" in device(copy, name) for name in ("X1", "X3", "X5"))
    assert device(copy, "XQ1L")[-1] == "nx=2" and device(copy, "XQ1D")[-1] == "nx=2"
    assert "Cw28 Y bl 3.74e-16" in copy and "Cw0 A VGGD 1.532e-17" in copy


def test_copy_keeps_the_wiring():
    copy = study.point_netlist(THIN, study.build_point({}))
    for original, copied in zip(THIN.splitlines(), copy.splitlines()):
        assert original.split()[:5] == copied.split()[:5]


def test_base_note_names_what_the_copy_changes():
    assert study.base_note(study.drawn_devices(EXTRACTED)) == "base netlist: the extracted acs_mobile_inv_1 as drawn"
    note = study.base_note(study.drawn_devices(THIN))
    print(note)
    assert "mn1_load set to sg13_hv_nmos 0.3/2 um (drawn sg13_lv_nmos 0.3/1.4 um)" in note
    assert "mn1_driver set to sg13_hv_nmos 0.3/2 um (drawn sg13_lv_nmos 0.3/1.4 um)" in note
    assert "nx_load set to 2 (drawn 1)" in note
    assert "input set to 6 um (drawn 3 um)" in note


@pytest.mark.parametrize("change, message", [
    (("X4 bl VS Y VSS", "X4 bl VS VDD VSS"), "no role"),
    (("X0 VSS Y bd VSS", "X0 VSS Y bd VDD"), "no role"),
    (("XQ1D Y bd VSS VSS npn13g2 nx=1", "XQ1D Y bd VSS VSS npn13g2"), "states no nx"),
    (("XQ1L VS bl Y", "XQ1L Y bl VS"), "not wired"),
    (("X5 Y A VSS VSS sg13_lv_nmos", "X5 Y A VSS VSS sg13_lv_pmos"), "unknown device"),
    (("A Y VGGD VGGL VS VDD VSS", "A Y VGGD VGGL VS VSS"), "ports"),
    (("w=0.3u l=2u", "w=0.3 l=2u"), "unreadable size"),
    (("X2 bd VGGD VGGD VSS sg13_hv_nmos ad=0.102p pd=0.98u as=0.102p ps=1.28u w=0.3u l=2u pre_layout=0\n", ""),
     "lacks mn1_driver"),
])
def test_garbled_netlist_fails(change, message):
    text = EXTRACTED.replace(*change, 1)
    assert text != EXTRACTED
    with pytest.raises(study.StudyError, match=message):
        study.point_netlist(text, study.build_point({}))


def test_second_subcircuit_fails():
    with pytest.raises(study.StudyError, match="2 .subckt"):
        study.drawn_devices(EXTRACTED + ".subckt other A\n.ends\n")


# Readers

def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "hold_0"
    path.write_text(" v-sweep  net  load\n 0.0 1e-6 2e-6\n 0.1 -1e-6 3e-6\n")
    assert study.read_columns(path, ["v-sweep", "load"]) == {"v-sweep": [0.0, 0.1], "load": [2e-6, 3e-6]}


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" v-sweep  net\n 0.0 1e-6 2e-6\n 0.1 -1e-6 3e-6\n", "no column load"),
    (" v-sweep  net  load\n 0.0 1e-6\n 0.1 -1e-6 3e-6\n", "holds 2 values for 3"),
    (" v-sweep  net  load\n 0.0 1e-6 x\n 0.1 -1e-6 3e-6\n", "no row of numbers"),
    (" v-sweep  net  load\n 0.0 1e-6 nan\n 0.1 -1e-6 3e-6\n", "not finite"),
    (" v-sweep  net  load\n 0.0 1e-6 2e-6\n", "fewer than two rows"),
])
def test_garbled_columns_fail(tmp_path, text, message):
    path = tmp_path / "hold_0"
    path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.read_columns(path, ["v-sweep", "net", "load"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.read_columns(tmp_path / "tran_0", ["time"])


def test_interpolation_outside_the_data_fails():
    assert study.interpolate([0, 1], [0, 2], 0.25) == pytest.approx(0.5)
    with pytest.raises(study.StudyError, match="outside"):
        study.interpolate([0, 1], [0, 2], 1.001)


# DC figures

YS = [round(-0.1 + 0.1 * i, 3) for i in range(13)]


def sweep(net_ua, load_ua):
    return YS, [n * 1e-6 for n in net_ua], [l * 1e-6 for l in load_ua]


def test_stable_points_fall_through_zero():
    net = [2, 1, -1, -1, -1, 1, 1, 1, 1, 1, -1, -1, -1]
    assert study.stable_points(YS, net) == pytest.approx([0.05, 0.85])


def test_stable_levels_take_the_least_and_the_greatest():
    net = [1, -1, 1, -1, -1, 1, -1, -1, 1, -1, 1, -1, -1]
    figures = study.dc_figures(*sweep(net, [1] * 13), vs_high=1.0)
    assert len(figures["stable"]) == 5
    assert figures["stable_0"] == pytest.approx(-0.05)
    assert figures["stable_1"] == pytest.approx(0.95)


def test_a_lone_high_point_gives_no_stable_0():
    net = [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, -1, -1, -1]
    figures = study.dc_figures(*sweep(net, [1] * 13), vs_high=1.0)
    assert figures["stable_0"] is None and figures["stable_1"] == pytest.approx(0.85)


@pytest.mark.parametrize("net", [[0] + [-1] * 12, [1] * 12 + [0]])
def test_net_current_that_does_not_span_the_sweep_fails(net):
    with pytest.raises(study.StudyError, match="does not fall"):
        study.dc_figures(*sweep(net, [1] * 13), vs_high=1.0)


@pytest.mark.parametrize("first, second", [(5, 3), (3, 5)])
def test_hold_ratio_takes_the_greatest_driver_current_up_to_the_0_level(first, second):
    # Driver is load less net: points at Y = 0.1 and 0.2 carry first and second
    load = [2] * 13
    net = [2] * 13
    net[2], net[3] = 2 - first, 2 - second
    assert study.hold_ratio(*sweep(net, load)) == pytest.approx(max(first, second) / 2)


def test_hold_ratio_leaves_out_the_driver_past_the_0_level():
    load = [2] * 13
    net = [0] * 13
    net[4] = -20
    assert study.hold_ratio(*sweep(net, load)) == pytest.approx(1.0)


def test_hold_ratio_without_load_current_fails():
    with pytest.raises(study.StudyError, match="no hold ratio"):
        study.hold_ratio(*sweep([1] * 13, [0] * 13))


def test_vs_window_adds_both_elements():
    xs = [0.1 * i for i in range(13)]
    load = [0, 5, 9, 4, 2, 1, 0.5, 1, 2, 3, 4, 5, 6]
    driver = [0, 3, 4, 6, 3, 1, 0.2, 0.1, 0.3, 1, 2, 3, 4]
    assert study.vs_window(xs, load, driver) == pytest.approx((0.2 + 0.3, 0.6 + 0.7))


@pytest.mark.parametrize("curve", [
    [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12],
    [0, 5, 9, 4, 2, 1, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05, 0],
    [9, 5, 4, 3, 2, 1, 0.5, 1, 2, 3, 4, 5, 6],
])
def test_element_curve_without_peak_or_valley_fails(curve):
    xs = [0.1 * i for i in range(13)]
    good = [0, 3, 4, 6, 3, 1, 0.2, 0.1, 0.3, 1, 2, 3, 4]
    with pytest.raises(study.StudyError, match="no peak or no valley"):
        study.vs_window(xs, curve, good)


def test_droop_loss_just_past_the_0_level():
    steps = [(0.0, [0.05, 0.9], 3.0), (0.01, [0.2, 0.9], 2.0), (0.02, [0.201, 0.9], 1.5)]
    assert study.droop_loss(steps) == 0.02


def test_droop_loss_just_past_a_hold_ratio_of_one():
    steps = [(0.02, [0.05, 0.9], 0.999), (0.0, [0.05, 0.9], 3.0), (0.01, [0.05, 0.9], 1.0)]
    assert study.droop_loss(steps) == 0.02


def test_droop_loss_takes_the_least_droop_in_either_order():
    lost = [(0.03, [0.9], 3.0), (0.05, [0.05, 0.9], 0.5)]
    assert study.droop_loss([(0.0, [0.05], 3.0)] + lost) == 0.03
    assert study.droop_loss([(0.0, [0.05], 3.0)] + lost[::-1]) == 0.03


def test_droop_never_lost_gives_none():
    assert study.droop_loss([(0.0, [0.05, 0.9], 3.0), (0.01, [0.06, 0.9], 2.0)]) is None


# Transient figures

def transient(**changes):
    times = [0.0, 1e-9, 4e-9, 8e-9, 11e-9]
    data = {"time": times, "v(y)": [0, 0.5, 0.9, 0.95, 0.97], "v(a)": [0] * 5, "v(vs)": [0, 1, 1, 1, 1],
            "v(vggl)": [1.7] * 5, "v(vggd)": [1.6] * 5, "v(xdut.bl)": [0.8, 1.2, 1.6, 1.5, 1.5],
            "v(xdut.bd)": [0.7, 0.8, 0.1, 0.1, 0.1], "load_collector": [0, 1e-3, 2e-4, 1e-4, 1e-4],
            "driver_collector": [0, 5e-4, 1.2e-3, 1e-5, 1e-5]}
    data.update(changes)
    return data


def test_transient_reads_y_3_ns_after_vs_is_high_and_at_the_end():
    figures = study.tran_figures(transient(), study.build_point({}))
    assert figures["y_read"] == pytest.approx(0.9)
    assert figures["y_end"] == pytest.approx(0.97)
    assert (figures["decision_read"], figures["decision_end"]) == (1, 1)


def test_decision_splits_at_half_the_vs_high_level():
    assert study.decision(0.5, 1.0) == 1
    assert study.decision(0.499, 1.0) == 0


@pytest.mark.parametrize("load, driver", [([0, 1e-3, 0, 0, 0], [0, 2.4e-3, 0, 0, 0]),
                                          ([0, 2.4e-3, 0, 0, 0], [0, 1e-3, 0, 0, 0])])
def test_collector_current_is_the_greatest_per_emitter(load, driver):
    point = study.build_point({"nx_load": 2, "nx_driver": 1})
    figures = study.tran_figures(transient(load_collector=load, driver_collector=driver), point)
    assert figures["load_emitter"] == pytest.approx(max(load) / 2)
    assert figures["driver_emitter"] == pytest.approx(max(driver))


@pytest.mark.parametrize("y, expected", [([0, 0.2, 1.3, 0.1, 0.1], 1.3), ([0, 0.2, -0.4, 0.1, 0.1], 1.4)])
def test_vce_is_the_greatest_of_load_and_driver(y, expected):
    # Y of 1.3 V puts 1.3 V on the driver, and Y of -0.4 V puts 1.4 V on the load
    figures = study.tran_figures(transient(**{"v(y)": y}), study.build_point({}))
    assert figures["vce"] == pytest.approx(expected)


def test_gate_voltage_is_taken_against_each_terminal():
    figures = study.tran_figures(transient(), study.build_point({}))
    assert figures["gate_mn1_load"] == pytest.approx(1.7)
    assert figures["gate_mn2_load"] == pytest.approx(1.0)
    assert figures["gate_mn1_driver"] == pytest.approx(1.6)
    assert figures["gate_mn2_driver"] == pytest.approx(0.97)
    assert figures["gate_input"] == pytest.approx(0.97)
    figures = study.tran_figures(transient(**{"v(xdut.bl)": [0.8, 2.8, 1.6, 1.5, 1.5]}), study.build_point({}))
    assert figures["gate_mn2_load"] == pytest.approx(1.8)


def test_transient_that_ends_early_fails():
    data = transient(time=[0.0, 1e-9, 4e-9, 8e-9, 10.9e-9])
    with pytest.raises(study.StudyError, match="ended at"):
        study.tran_figures(data, study.build_point({}))


def limit_runs(**changes):
    run = {"load_emitter": 1.0e-3, "driver_emitter": 1.0e-3, "vce": 1.0, "gate_mn1_load": 1.7,
           "gate_mn1_driver": 1.6, "gate_mn2_load": 1.0, "gate_mn2_driver": 1.0, "gate_input": 1.0}
    changed = dict(run)
    changed.update(changes)
    return [run, changed]


@pytest.mark.parametrize("changes, model, expected", [
    ({"driver_emitter": 1.5e-3, "vce": 1.4, "gate_input": 1.32, "gate_mn1_load": 3.3}, "sg13_hv_nmos", []),
    ({"driver_emitter": 1.501e-3}, "sg13_hv_nmos", ["collector"]),
    ({"load_emitter": 1.501e-3}, "sg13_hv_nmos", ["collector"]),
    ({"vce": 1.401}, "sg13_hv_nmos", ["VCE"]),
    ({"gate_mn1_driver": 3.301}, "sg13_hv_nmos", ["MN1 gate"]),
    ({"gate_mn1_driver": 1.321, "gate_mn1_load": 1.0}, "sg13_lv_nmos", ["MN1 gate"]),
    ({"gate_mn2_load": 1.321}, "sg13_hv_nmos", ["thin gate"]),
])
def test_past_limits_just_past_each_budget(changes, model, expected):
    runs = limit_runs(**changes)
    if model == "sg13_lv_nmos":
        for run in runs:
            run["gate_mn1_load"], run["gate_mn1_driver"] = 1.0, 1.0
        runs[1].update(changes)
    point = study.build_point({"mn1_model": model})
    assert study.past_limits(runs, point) == expected
    assert study.past_limits(runs[::-1], point) == expected


def test_oxide_limits():
    assert study.oxide_limit("sg13_hv_nmos") == 3.3
    assert study.oxide_limit("sg13_lv_nmos") == 1.32


@pytest.mark.parametrize("a0, a1, expected", [
    ((1, 1), (0, 0), "right"), ((0, 1), (0, 0), "late"), ((1, 1), (1, 0), "late"),
    ((1, 0), (0, 0), "WRONG"), ((1, 1), (0, 1), "WRONG")])
def test_verdict(a0, a1, expected):
    runs = [{"decision_read": read, "decision_end": end} for read, end in (a0, a1)]
    assert study.verdict(*runs) == expected


def test_turnovers_are_found_in_either_order():
    levels = [(0.0, 1), (0.05, 1), (0.1, 0), (0.15, 0), (0.2, 1)]
    expected = [(0.05, 0.1, 1, 0), (0.15, 0.2, 0, 1)]
    assert study.turnovers(levels) == expected
    assert study.turnovers(levels[::-1]) == expected
    assert study.turnovers([(0.0, 1), (0.05, 1)]) == []


def test_fine_levels_fill_each_bracket():
    assert study.fine_levels([(0.4, 0.45, 1, 0)]) == [0.41, 0.42, 0.43, 0.44]


def figures(**changes):
    base = {name: 0.5 for name in study.LEVEL_NAMES}
    base.update({name: 1e-3 for name in study.SHARE_NAMES})
    base.update({"decision_read": 1, "decision_end": 1})
    base.update(changes)
    return base


def test_step_rule_holds_at_its_limits():
    assert study.step_misses(figures(), figures(y_read=0.5099, load_emitter=1.0199e-3),
                             study.LEVEL_NAMES, study.SHARE_NAMES) == []


@pytest.mark.parametrize("coarse, fine", [({"y_end": 0.5101}, {}), ({}, {"y_end": 0.5101})])
def test_step_rule_catches_a_level_just_past_10_mv(coarse, fine):
    misses = study.step_misses(figures(**coarse), figures(**fine), study.LEVEL_NAMES, study.SHARE_NAMES)
    assert misses == ["y_end moves 10.1 mV"]


@pytest.mark.parametrize("coarse, fine", [({"driver_emitter": 1.0205e-3}, {}), ({}, {"driver_emitter": 0.9795e-3})])
def test_step_rule_catches_a_current_just_past_2_percent(coarse, fine):
    misses = study.step_misses(figures(**coarse), figures(**fine), study.LEVEL_NAMES, study.SHARE_NAMES)
    assert len(misses) == 1 and misses[0].startswith("driver_emitter moves 2.")


def test_step_rule_catches_a_changed_decision():
    misses = study.step_misses(figures(decision_end=0), figures(), study.LEVEL_NAMES, study.SHARE_NAMES)
    assert misses == ["decision_end changes from 1 to 0"]


# Decks on a behavioural gate

def run_deck(tmp_path, deck, extra, gate_case=CASES / "op_point_gates.sp"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(study.STUDY / deck, tmp_path / "run.sp")
    (tmp_path / "corner.sp").write_text(".param vdd=1.2\n.temp 25\n")
    point = study.build_point({})
    (tmp_path / "point.sp").write_text(study.point_file(point, extra))
    shutil.copy(gate_case, tmp_path / "gate.spice")
    print("running", deck, "in", tmp_path)
    return study.simulate(tmp_path, extra.get("shipped") == 0, 300)


def test_dc_deck_lowers_vggd_alone_step_by_step(tmp_path):
    run_deck(tmp_path, "op_point_dc.sp", {"droop_step": 0.05, "droop_count": 3})
    for step, shift in enumerate((0.0, 0.5, 1.0)):
        data = study.read_columns(tmp_path / f"hold_{step}", ["v-sweep", "net", "load"])
        net = dict(zip((round(y, 3) for y in data["v-sweep"]), data["net"]))
        print(f"step {step}: net at Y = 0 is {net[0.0]:g} A")
        # The stand-in npn13G2's base current adds about 10 nA
        assert net[0.0] == pytest.approx((1 - shift) * 1e-6, abs=0.05e-6)
        assert data["load"][0] == pytest.approx(1e-6, abs=0.05e-6)
    first = study.read_columns(tmp_path / "hold_0", ["v-sweep", "net", "load"])
    figures = study.dc_figures(first["v-sweep"], first["net"], first["load"], 1.0)
    assert figures["stable"] == pytest.approx([0.1, 0.9], abs=1e-3)


def test_transient_deck_applies_each_level_after_its_reset(tmp_path):
    run_deck(tmp_path, "op_point_tran.sp", {"max_step": "10p", "shipped": 0, "level_count": 2,
                                            "level_0": 0, "level_1": 1.0})
    point = study.build_point({})
    columns = ["time"] + [c for c in study.NODES.values() if c] + ["load_collector", "driver_collector"]
    low = study.tran_figures(study.read_columns(tmp_path / "tran_0", columns), point)
    high_data = study.read_columns(tmp_path / "tran_1", columns)
    high = study.tran_figures(high_data, point)
    assert high_data["v(a)"][-1] == pytest.approx(1.0)
    assert (low["decision_read"], low["decision_end"], high["decision_read"], high["decision_end"]) == (1, 1, 0, 0)
    assert abs(low["load_emitter"]) < 1e-9 and abs(high["driver_emitter"]) < 1e-9


def test_transient_deck_with_a_misnamed_npn_fails(tmp_path):
    case = tmp_path / "misnamed.sp"
    case.write_text((CASES / "op_point_gates.sp").read_text().replace("XQ1D Y bd", "XQ1 Y bd"))
    with pytest.raises(study.StudyError):
        run_deck(tmp_path, "op_point_tran.sp", {"max_step": "10p", "shipped": 0, "level_count": 1,
                                                "level_0": 0}, case)


def test_shipped_read_keeps_the_card_and_fails_the_qco_check(tmp_path):
    extra = {"max_step": "10p", "shipped": 1, "level_count": 1, "level_0": 0}
    run_deck(tmp_path, "op_point_tran.sp", extra)
    with pytest.raises(study.StudyError, match="qco 1e-18"):
        study.simulate(tmp_path, True, 300)


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    monkeypatch.setattr(sys, "argv", ["run_op_point.py"])
    with pytest.raises(study.StudyError, match="not on PATH"):
        study.main()
