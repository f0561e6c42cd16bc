#!/usr/bin/env python3
# Operating point study of acs_mobile_inv_1
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

STUDY = pathlib.Path(__file__).resolve().parent
ROOT = STUDY.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import npn_qco  # noqa: E402

RUNS = pathlib.Path("/tmp/study-runs/op_point")
WORKERS = 3

# Corners of the specification: MOS process, HBT corner, temperature, VDD
CORNERS = {
    "typ": ("tt", "typ", 25, 1.2),
    "slow": ("ss", "wcs", 125, 1.08),
    "fast": ("ff", "bcs", -40, 1.32),
}

# Limits and rules
LEVEL_0 = 0.2
THIN_OXIDE_LIMIT = 1.32
# The thick-oxide limit is the sg13_hv_nmos VGS maximum of the SG13G2 Process Specification,
# section 2.4, for L of at least 0.6 um
THICK_OXIDE_LIMIT = 3.3
EMITTER_LIMIT = 1.5e-3
VCE_LIMIT = 1.4
LEVEL_TOLERANCE = 0.010
SHARE_TOLERANCE = 0.02

# Clock of op_point_tran.sp
VS_HIGH_AT = 1.0e-9
READ_AFTER = 3.0e-9
STOP = 11.0e-9
MAX_STEP = "10p"
HALVED_STEP = "5p"

# Droop of VGGD from the point, in the DC deck
DROOP_STEP = 0.01
DROOP_COUNT = 61

# Turnover levels of A
TURNOVER_STEP = 0.05
TURNOVER_FINE = 0.01

# Gate of the extracted inverter: each MOS device by its gate and channel nodes, bulk on VSS
PORTS = ["A", "Y", "VGGD", "VGGL", "VS", "VDD", "VSS"]
MOS_ROLES = {
    "mn1_load": ("VGGL", {"VGGL", "BL"}),
    "mn2_load": ("VS", {"BL", "Y"}),
    "mn1_driver": ("VGGD", {"VGGD", "BD"}),
    "mn2_driver": ("Y", {"BD", "VSS"}),
    "input": ("A", {"Y", "VSS"}),
}
NPN_ROLES = {"XQ1L": ("VS", "BL", "Y"), "XQ1D": ("Y", "BD", "VSS")}
MOS_MODELS = ("sg13_lv_nmos", "sg13_hv_nmos")

# Transient columns of each node
NODES = {"Y": "v(y)", "A": "v(a)", "VS": "v(vs)", "VGGL": "v(vggl)", "VGGD": "v(vggd)",
         "BL": "v(xdut.bl)", "BD": "v(xdut.bd)", "VSS": None}

CHOSEN = {
    "vs_high": 1.0, "vggl": "1.6", "vggd": "1.6",
    "mn1_model": "sg13_hv_nmos", "mn1_load_w": 0.3, "mn1_load_l": 2.0,
    "mn1_driver_w": 0.3, "mn1_driver_l": 2.0,
    "mn2_load_w": 0.3, "mn2_driver_w": 0.3,
    "nx_load": 2, "nx_driver": 1, "input_w": 6.0,
}

# The schematic search's point, which the drawn cell and its benches moved from to VGGL 1.6 V and a
# 6 um input
SEARCH = {"vggl": "1.7", "input_w": 3.0}

# Two points that hold their 0 against more VGGD droop: VGGD alone raised, and with the driver's
# MN1 longer to keep its collector current further within budget
BIAS_ONLY = {"vggd": "1.65"}
CANDIDATE = {"vggd": "1.65", "mn1_driver_l": 3.0}

# Levers, each around the chosen point with the others fixed
LEVERS = [
    ("VGGL", [(f"VGGL {v} V", {"vggl": v}) for v in ("1.4", "1.5", "1.6", "1.7", "1.8", "1.9")]),
    ("VGGD", [(f"VGGD {v} V", {"vggd": v}) for v in ("1.4", "1.5", "1.6", "1.7", "1.8")]),
    ("VS high level", [(f"VS {v} V", {"vs_high": v}) for v in (0.8, 0.9, 1.0, 1.1)]),
    ("MN1 length", [
        ("load L 1.5", {"mn1_load_l": 1.5}), ("load L 2.0", {}), ("load L 3.0", {"mn1_load_l": 3.0}),
        ("driver L 1.5", {"mn1_driver_l": 1.5}), ("driver L 3.0", {"mn1_driver_l": 3.0})]),
    ("MN2 width", [
        ("both W 0.3", {}), ("load W 0.6", {"mn2_load_w": 0.6}), ("driver W 0.6", {"mn2_driver_w": 0.6})]),
    ("Nx", [
        ("load 1 driver 1", {"nx_load": 1}), ("load 2 driver 1", {}),
        ("load 1 driver 2", {"nx_load": 1, "nx_driver": 2}), ("load 2 driver 2", {"nx_driver": 2})]),
    ("MN1 oxide", [
        ("thick 0.3/2.0, 1.6/1.6 V", {}),
        ("thin 0.3/1.4, 0.85/0.70 VDD", {"mn1_model": "sg13_lv_nmos", "mn1_load_l": 1.4,
                                         "mn1_driver_l": 1.4, "vggl": "{0.85 * vdd}",
                                         "vggd": "{0.70 * vdd}"}),
        ("thin 0.3/1.4, 1.32/1.22 V", {"mn1_model": "sg13_lv_nmos", "mn1_load_l": 1.4,
                                       "mn1_driver_l": 1.4, "vggl": "1.32", "vggd": "1.22"})]),
    ("Input width", [(f"input {w:g} um", {"input_w": w}) for w in (2.0, 3.0, 4.0, 6.0, 8.0)]),
    ("Other points", [("chosen", {}), ("search point", SEARCH), ("VGGD 1.65 V", BIAS_ONLY),
                      ("candidate", CANDIDATE)]),
]

# Points of the droop and turnover studies
DROOP_POINTS = [("chosen", {}), ("search point", SEARCH), ("VGGD 1.65 V", BIAS_ONLY), ("candidate", CANDIDATE)]
TURNOVER_POINTS = DROOP_POINTS
STEP_POINTS = [("chosen", {}), ("candidate", CANDIDATE)]


class StudyError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# Netlist copy

def parse_gate(text):
    """The gate's port list and its device lines, each as (line index, words)."""
    lines = text.splitlines()
    header = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if len(header) != 1:
        raise StudyError(f"the netlist holds {len(header)} .subckt lines, expected one")
    words = lines[header[0]].split()
    if words[1] != "acs_mobile_inv_1":
        raise StudyError(f"the netlist's subcircuit is {words[1]}, not acs_mobile_inv_1")
    if [w.upper() for w in words[2:]] != PORTS:
        raise StudyError(f"acs_mobile_inv_1 has ports {' '.join(words[2:])}, expected {' '.join(PORTS)}")
    devices = [(i, line.split()) for i, line in enumerate(lines)
               if line[:1].upper() in "XMQ" and not line.startswith("*")]
    return lines, devices


def mos_role(nodes):
    drain, gate, source, bulk = (node.upper() for node in nodes)
    if bulk != "VSS":
        return None
    for role, (role_gate, channel) in MOS_ROLES.items():
        if gate == role_gate and {drain, source} == channel:
            return role
    return None


def split_params(words):
    return {w.split("=", 1)[0].lower(): w.split("=", 1)[1] for w in words if "=" in w}


def micron(value):
    match = re.fullmatch(r"([0-9.eE+-]+)u", value)
    if not match:
        raise StudyError(f"unreadable size {value}")
    return float(match.group(1))


def drawn_devices(text):
    """Each role's drawn model, W, L and Nx, with the input's total width and finger count."""
    _, devices = parse_gate(text)
    drawn = {"input_fingers": 0, "input_w": 0.0}
    for _, words in devices:
        name = words[0].upper()
        if name in NPN_ROLES:
            if len(words) < 6 or [n.upper() for n in words[1:4]] != list(NPN_ROLES[name]):
                raise StudyError(f"{name} is not wired as the gate's npn13G2: {' '.join(words)}")
            nx = split_params(words).get("nx")
            if nx is None:
                raise StudyError(f"{name} states no nx")
            drawn["nx_load" if name == "XQ1L" else "nx_driver"] = int(nx)
            continue
        if len(words) < 6 or words[5] not in MOS_MODELS:
            raise StudyError(f"unknown device in the gate: {' '.join(words)}")
        role = mos_role(words[1:5])
        if role is None:
            raise StudyError(f"device {words[0]} has no role in the gate: {' '.join(words[1:5])}")
        params = split_params(words)
        w, l = micron(params["w"]), micron(params["l"])
        if role == "input":
            drawn["input_fingers"] += 1
            drawn["input_w"] += w
            continue
        if role in drawn:
            raise StudyError(f"the gate holds two devices as {role}")
        drawn[role] = (words[5], w, l)
    missing = [r for r in list(MOS_ROLES) + ["nx_load", "nx_driver"] if r not in drawn and r != "input"]
    if missing or drawn["input_fingers"] == 0:
        raise StudyError(f"the gate lacks {', '.join(missing) or 'its input'}")
    return drawn


def point_netlist(text, point):
    """A copy of the extracted gate with the point's model, W, L and Nx on the named devices."""
    lines, devices = parse_gate(text)
    drawn = drawn_devices(text)
    sizes = {
        "mn1_load": (point["mn1_model"], point["mn1_load_w"], point["mn1_load_l"]),
        "mn1_driver": (point["mn1_model"], point["mn1_driver_w"], point["mn1_driver_l"]),
        "mn2_load": ("sg13_lv_nmos", point["mn2_load_w"], 0.13),
        "mn2_driver": ("sg13_lv_nmos", point["mn2_driver_w"], 0.13),
        "input": ("sg13_lv_nmos", point["input_w"] / drawn["input_fingers"], 0.13),
    }
    for index, words in devices:
        name = words[0].upper()
        if name in NPN_ROLES:
            nx = point["nx_load" if name == "XQ1L" else "nx_driver"]
            words = [re.sub(r"(?i)^nx=.*", f"nx={nx}", w) for w in words]
        else:
            model, w, l = sizes[mos_role(words[1:5])]
            words = words[:5] + [model] + [
                f"w={w:g}u" if p.lower().startswith("w=") else f"l={l:g}u" if p.lower().startswith("l=") else p
                for p in words[6:]]
        lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


def base_note(drawn):
    """How the drawn gate differs from the chosen point, or that it is drawn at it."""
    wanted = {
        "mn1_load": (CHOSEN["mn1_model"], CHOSEN["mn1_load_w"], CHOSEN["mn1_load_l"]),
        "mn1_driver": (CHOSEN["mn1_model"], CHOSEN["mn1_driver_w"], CHOSEN["mn1_driver_l"]),
        "mn2_load": ("sg13_lv_nmos", CHOSEN["mn2_load_w"], 0.13),
        "mn2_driver": ("sg13_lv_nmos", CHOSEN["mn2_driver_w"], 0.13),
    }
    differences = []
    for role, (model, w, l) in wanted.items():
        if drawn[role] != (model, w, l):
            was = drawn[role]
            differences.append(f"{role} set to {model} {w:g}/{l:g} um (drawn {was[0]} {was[1]:g}/{was[2]:g} um)")
    for role in ("nx_load", "nx_driver"):
        if drawn[role] != CHOSEN[role]:
            differences.append(f"{role} set to {CHOSEN[role]} (drawn {drawn[role]})")
    if abs(drawn["input_w"] - CHOSEN["input_w"]) > 1e-9:
        differences.append(f"input set to {CHOSEN['input_w']:g} um (drawn {drawn['input_w']:g} um)")
    if not differences:
        return "base netlist: the extracted acs_mobile_inv_1 as drawn"
    return "base netlist: a copy of the extracted acs_mobile_inv_1 with " + "; ".join(differences)


# Reading the decks' files

def read_columns(path, names):
    """The named columns of a wrdata file with vector names, as lists of floats."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise StudyError(f"{path} is empty")
    header = [word.lower() for word in lines[0].split()]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise StudyError(f"{path} has no column {name}")
        columns[name] = header.index(name.lower())
    data = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise StudyError(f"{path} line {number} holds {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"{path} line {number} is no row of numbers: {line.strip()}")
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise StudyError(f"{path} line {number} holds a value that is not finite")
        for name, column in columns.items():
            data[name].append(values[column])
    if len(data[names[0]]) < 2:
        raise StudyError(f"{path} holds fewer than two rows")
    return data


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise StudyError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")
    for i in range(1, len(xs)):
        if xs[i] >= x:
            if xs[i] == xs[i - 1]:
                return ys[i]
            return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1])
    return ys[-1]


# DC figures

def stable_points(ys, net):
    """Each Y where the net current into Y falls through zero as Y rises."""
    points = []
    for i in range(len(ys) - 1):
        if net[i] > 0 and net[i + 1] <= 0:
            points.append(ys[i] + (ys[i + 1] - ys[i]) * net[i] / (net[i] - net[i + 1]))
    return points


def hold_ratio(ys, net, load, level_0=LEVEL_0):
    """The driver side's peak from Y = 0 up to the 0 level over the load's current into Y there."""
    pitch = ys[1] - ys[0]
    driver = [l - n for l, n in zip(load, net)]
    window = [d for y, d in zip(ys, driver) if -pitch / 2 <= y <= level_0 + pitch / 2]
    if not window:
        raise StudyError("the sweep holds no point from 0 to the 0 level")
    load_at_0 = interpolate(ys, load, level_0)
    if load_at_0 <= 0:
        raise StudyError(f"the load gives {load_at_0:g} A into Y at the 0 level, no hold ratio")
    return max(window) / load_at_0


def dc_figures(ys, net, load, vs_high):
    """Stable points, the stable 0 and 1 (each on its side of half the VS high level) and hold ratio."""
    if net[0] <= 0 or net[-1] >= 0:
        raise StudyError("the net current into Y does not fall from positive to negative over the sweep")
    stable = stable_points(ys, net)
    low = [point for point in stable if point < vs_high / 2]
    high = [point for point in stable if point >= vs_high / 2]
    return {"stable": stable, "stable_0": min(low) if low else None, "stable_1": max(high) if high else None,
            "hold_ratio": hold_ratio(ys, net, load)}


def curve_corners(xs, current):
    """Vp and Vv of one element curve, each None where the curve has no such point."""
    pitch = xs[1] - xs[0]
    peak = max(range(len(xs)), key=lambda i: current[i])
    if xs[peak] <= xs[0] + pitch / 2 or min(current[peak:]) >= current[peak]:
        return None, None
    valley = min(range(peak, len(xs)), key=lambda i: current[i])
    if current[-1] <= current[valley]:
        return xs[peak], None
    return xs[peak], xs[valley]


def vs_window(xs, load, driver):
    load_vp, load_vv = curve_corners(xs, load)
    driver_vp, driver_vv = curve_corners(xs, driver)
    if None in (load_vp, load_vv, driver_vp, driver_vv):
        raise StudyError("an element curve has no peak or no valley inside the sweep")
    return load_vp + driver_vp, load_vv + driver_vv


def droop_loss(steps):
    """The first droop at which the held 0 is lost, from (droop, stable points, hold ratio) steps."""
    for droop, stable, ratio in sorted(steps):
        if not any(point <= LEVEL_0 for point in stable) or ratio is None or ratio < 1:
            return droop
    return None


# Transient figures

def decision(y, vs_high):
    return 1 if y >= vs_high / 2 else 0


def tran_figures(data, point):
    vs_high = float(point["vs_high"])
    t = data["time"]
    if t[-1] < STOP * 0.999:
        raise StudyError(f"the transient ended at {t[-1]:g} s, before {STOP:g} s")
    y_read = interpolate(t, data["v(y)"], VS_HIGH_AT + READ_AFTER)
    y_end = data["v(y)"][-1]
    figures = {
        "y_read": y_read, "y_end": y_end,
        "decision_read": decision(y_read, vs_high), "decision_end": decision(y_end, vs_high),
        "load_emitter": max(data["load_collector"]) / point["nx_load"],
        "driver_emitter": max(data["driver_collector"]) / point["nx_driver"],
        "vce": max(max(vs - y for vs, y in zip(data["v(vs)"], data["v(y)"])), max(data["v(y)"])),
    }
    for role, (gate, channel) in MOS_ROLES.items():
        worst = 0.0
        for other in channel | {"VSS"}:
            for g, v in zip(*(voltages(data, node) for node in (gate, other))):
                worst = max(worst, abs(g - v))
        figures["gate_" + role] = worst
    return figures


def voltages(data, node):
    column = NODES[node]
    return data[column] if column else [0.0] * len(data["time"])


def worst(runs, name):
    return max(run[name] for run in runs)


def oxide_limit(model):
    return THICK_OXIDE_LIMIT if model == "sg13_hv_nmos" else THIN_OXIDE_LIMIT


def turnovers(levels):
    """Each pair of neighbouring input levels between which the decision changes."""
    ordered = sorted(levels)
    return [(x0, x1, d0, d1) for (x0, d0), (x1, d1) in zip(ordered, ordered[1:]) if d0 != d1]


def step_misses(coarse, fine, names_level, names_share):
    """Figures of a run at the halved step that move past the rule, and changed decisions."""
    misses = []
    for name in names_level:
        if abs(coarse[name] - fine[name]) > LEVEL_TOLERANCE:
            misses.append(f"{name} moves {1e3 * abs(coarse[name] - fine[name]):.1f} mV")
    for name in names_share:
        if abs(coarse[name] - fine[name]) > SHARE_TOLERANCE * abs(fine[name]):
            misses.append(f"{name} moves {100 * abs(coarse[name] - fine[name]) / abs(fine[name]):.1f} %")
    for name in ("decision_read", "decision_end"):
        if coarse[name] != fine[name]:
            misses.append(f"{name} changes from {fine[name]} to {coarse[name]}")
    return misses


LEVEL_NAMES = ["y_read", "y_end", "vce"] + ["gate_" + role for role in MOS_ROLES]
SHARE_NAMES = ["load_emitter", "driver_emitter"]


# Running ngspice

def corner_file(corner):
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process, hbt, temp, vdd = CORNERS[corner]
    return (f".lib {models}/cornerMOSlv.lib mos_{process}\n.lib {models}/cornerMOShv.lib mos_{process}\n"
            f".lib {models}/cornerHBT.lib hbt_{hbt}\n.temp {temp}\n.param vdd={vdd}\n")


def point_file(point, extra):
    lines = [f".param vs_high = {point['vs_high']}", f".param vggl = {point['vggl']}",
             f".param vggd = {point['vggd']}"]
    lines += [f".{'csparam' if re.fullmatch(r'level_[0-9]+', name) else 'param'} {name} = {value}"
              for name, value in extra.items()]
    return "\n".join(lines) + "\n"


def prepare(folder, deck, corner, point, netlist, extra):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(STUDY / deck, folder / "run.sp")
    (folder / "corner.sp").write_text(corner_file(corner))
    (folder / "point.sp").write_text(point_file(point, extra))
    (folder / "gate.spice").write_text(point_netlist(netlist, point))


def simulate(folder, qco_zero, timeout):
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    started = time.monotonic()
    try:
        with open(folder / "run.log", "w") as out:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, env=env, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice in {folder} ran past {timeout} s")
    if result.returncode != 0:
        raise StudyError(f"ngspice in {folder} exited {result.returncode}")
    log_lines = (folder / "run.log").read_text(errors="replace").splitlines()
    errors = npn_qco.error_lines(log_lines)
    if errors:
        raise StudyError(f"ngspice in {folder} reports: {errors[0]}")
    if qco_zero:
        try:
            npn_qco.check(folder / "run.sp", folder / "run.log")
        except npn_qco.CheckError as error:
            raise StudyError(f"qco check of {folder}: {error}")
    return time.monotonic() - started


def dc_job(kind, label, corner, point, netlist, droop_count=1):
    folder = RUNS / kind / slug(label) / corner
    prepare(folder, "op_point_dc.sp", corner, point, netlist,
            {"droop_step": DROOP_STEP, "droop_count": droop_count})
    seconds = simulate(folder, False, 300)
    window = read_columns(folder / "window.txt", ["v-sweep", "load", "driver"])
    vp_sum, vv_sum = vs_window(window["v-sweep"], window["load"], window["driver"])
    steps = []
    for step in range(droop_count):
        data = read_columns(folder / f"hold_{step}", ["v-sweep", "net", "load"])
        steps.append(dc_figures(data["v-sweep"], data["net"], data["load"], float(point["vs_high"])))
    return {"steps": steps, "vp_sum": vp_sum, "vv_sum": vv_sum, "seconds": seconds}


def tran_job(kind, label, corner, point, netlist, levels, max_step=MAX_STEP, shipped=False):
    folder = RUNS / kind / slug(label) / corner
    extra = {"max_step": max_step, "shipped": int(shipped), "level_count": len(levels)}
    extra.update({f"level_{i}": level for i, level in enumerate(levels)})
    prepare(folder, "op_point_tran.sp", corner, point, netlist, extra)
    seconds = simulate(folder, not shipped, 600)
    runs = []
    for i in range(len(levels)):
        columns = ["time"] + [column for column in NODES.values() if column] + ["load_collector", "driver_collector"]
        runs.append(tran_figures(read_columns(folder / f"tran_{i}", columns), point))
    return {"runs": runs, "seconds": seconds}


def run_jobs(jobs):
    """Run each job on the workers, and fail once all have ended if any failed."""
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {pool.submit(function, *args): key for key, (function, args) in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            name = " ".join(str(part) for part in key)
            try:
                results[key] = future.result()
            except (StudyError, OSError, KeyError, ValueError) as error:
                failures.append(f"{name}: {error}")
                log(f"{name} FAILED: {error}")
                continue
            log(f"{name} done in {results[key]['seconds']:.1f} s ({len(results)} of {len(jobs)})")
    if failures:
        raise StudyError(f"{len(failures)} of {len(jobs)} runs failed:\n" + "\n".join(failures))
    return results


def slug(label):
    return re.sub(r"[^a-z0-9.]+", "_", label.lower()).strip("_")


def build_point(changes):
    point = dict(CHOSEN)
    point.update(changes)
    return point


def point_key(point):
    return tuple(sorted((name, str(value)) for name, value in point.items()))


def fine_levels(changes):
    """Input levels a fine step apart strictly inside each coarse bracket."""
    count = int(round(TURNOVER_STEP / TURNOVER_FINE))
    return sorted({round(x0 + k * TURNOVER_FINE, 3) for x0, _, _, _ in changes for k in range(1, count)})


# Tables

def number(value, digits=3):
    return "none" if value is None else f"{value:.{digits}f}"


def print_table(title, header, rows):
    print(f"\n{title}")
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    for row in [header] + rows:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())


def verdict(a0, a1):
    """right, late where only the read 3 ns after VS is high is wrong, or WRONG."""
    if (a0["decision_end"], a1["decision_end"]) != (1, 0):
        return "WRONG"
    if (a0["decision_read"], a1["decision_read"]) != (1, 0):
        return "late"
    return "right"


def past_limits(runs, point):
    """The budgets that a point's transients break: collector current, VCE and gate voltage."""
    broken = []
    if max(worst(runs, "load_emitter"), worst(runs, "driver_emitter")) > EMITTER_LIMIT:
        broken.append("collector")
    if worst(runs, "vce") > VCE_LIMIT:
        broken.append("VCE")
    if max(worst(runs, "gate_mn1_load"), worst(runs, "gate_mn1_driver")) > oxide_limit(point["mn1_model"]):
        broken.append("MN1 gate")
    if max(worst(runs, "gate_" + role) for role in ("mn2_load", "mn2_driver", "input")) > THIN_OXIDE_LIMIT:
        broken.append("thin gate")
    return broken


def lever_row(label, corner, point, dc, tran):
    figures = dc["steps"][0]
    runs = tran["runs"]
    a0, a1 = runs
    mn1 = max(worst(runs, "gate_mn1_load"), worst(runs, "gate_mn1_driver"))
    thin = max(worst(runs, "gate_" + role) for role in ("mn2_load", "mn2_driver", "input"))
    return [label, corner, len(figures["stable"]), number(figures["stable_0"]), number(figures["stable_1"]),
            number(figures["hold_ratio"], 2), f"{a0['y_read']:.3f}/{a0['y_end']:.3f}",
            f"{a1['y_read']:.3f}/{a1['y_end']:.3f}", verdict(a0, a1),
            f"{1e3 * worst(runs, 'load_emitter'):.3f}", f"{1e3 * worst(runs, 'driver_emitter'):.3f}",
            f"{worst(runs, 'vce'):.3f}", f"{mn1:.3f}/{oxide_limit(point['mn1_model']):g}",
            f"{thin:.3f}/{THIN_OXIDE_LIMIT:g}", f"{dc['vp_sum']:.3f} to {dc['vv_sum']:.3f}",
            ", ".join(past_limits(runs, point)) or "none"]


LEVER_HEADER = ["point", "corner", "stable", "0 V", "1 V", "hold", "A=0 Y 3ns/end", "A=1 Y 3ns/end",
                "decision", "load mA/em", "driver mA/em", "VCE V", "MN1 gate V/limit", "thin gate V/limit",
                "VS window V", "past limit"]


def droop_row(corner, dc):
    steps = [(round(i * DROOP_STEP, 3), s["stable"], s["hold_ratio"]) for i, s in enumerate(dc["steps"])]
    loss = droop_loss(steps)
    ratios = {droop: ratio for droop, _, ratio in steps}
    shown = [ratios.get(droop) for droop in (0.05, 0.1, 0.2)]
    reach = 1e3 * DROOP_STEP * (len(steps) - 1)
    return [corner, number(steps[0][2], 2), f"beyond {reach:.0f} mV" if loss is None else f"{1e3 * loss:.0f} mV",
            " / ".join(number(ratio, 2) for ratio in shown)]


def turnover_rows(corner, levels, dc):
    rows = []
    for name, read in (("decision_read", "3 ns"), ("decision_end", "end")):
        changes = turnovers([(x, run[name]) for x, run in levels])
        text = ", ".join(f"{x0:.2f} to {x1:.2f} V ({d0} to {d1})" for x0, x1, d0, d1 in changes)
        if not changes:
            text = f"none, {levels[0][1][name]} at every level"
        margins = ""
        if len(changes) == 1 and dc["stable_0"] is not None and dc["stable_1"] is not None:
            x0, x1, _, _ = changes[0]
            margins = f"{x0 - dc['stable_0']:.3f} / {dc['stable_1'] - x1:.3f}"
        rows.append([corner, read, text, margins or "none"])
    return rows


def step_row(corner, kind, level, base, other):
    misses = step_misses(base, other, LEVEL_NAMES, SHARE_NAMES)
    return [corner, kind, level, f"{other['y_read']:.4f}/{other['y_end']:.4f}",
            f"{1e3 * other['load_emitter']:.3f}/{1e3 * other['driver_emitter']:.3f}",
            "; ".join(misses) or "within the rule"]


def main():
    parser = argparse.ArgumentParser(description="Operating point study of acs_mobile_inv_1")
    parser.add_argument("--only", choices=PARTS, action="append", help="run only this part (default: all)")
    parts = parser.parse_args().only or PARTS
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    for tool in ("ngspice", "signoff"):
        if shutil.which(tool) is None:
            raise StudyError(f"{tool} is not on PATH")
    started = time.monotonic()

    # Extract the gate as the benches see it
    if not (ROOT / "build" / "gds" / "acs_mobile_inv_1.gds").exists():
        raise StudyError("build/gds/acs_mobile_inv_1.gds is missing; run make -j2 first")
    log("extracting acs_mobile_inv_1")
    subprocess.run(["signoff", "extract", "signoff/acslice.toml", "acs_mobile_inv_1"], cwd=ROOT, check=True,
                   stdout=sys.stderr)
    netlist = (ROOT / "build" / "extracted" / "acs_mobile_inv_1.spice").read_text()
    note = base_note(drawn_devices(netlist))
    print(note)

    # Collect the runs, each distinct point once
    points = {}
    for label, changes in DROOP_POINTS + TURNOVER_POINTS:
        points.setdefault(point_key(build_point(changes)), (label, build_point(changes)))
    if "levers" in parts:
        for _, entries in LEVERS:
            for label, changes in entries:
                points.setdefault(point_key(build_point(changes)), (label, build_point(changes)))
    jobs = {}
    for corner in CORNERS:
        for label, point in points.values():
            jobs[("dc", label, corner)] = (dc_job, ("dc", label, corner, point, netlist))
            jobs[("tran", label, corner)] = (tran_job, ("tran", label, corner, point, netlist,
                                                        [0, point["vs_high"]]))
        if "droop" in parts:
            for label, changes in DROOP_POINTS:
                jobs[("droop", label, corner)] = (dc_job, ("droop", label, corner, build_point(changes), netlist,
                                                           DROOP_COUNT))
        if "turnover" in parts:
            for label, changes in TURNOVER_POINTS:
                jobs[("turnover", label, corner)] = (tran_job, ("turnover", label, corner, build_point(changes),
                                                                netlist, COARSE_LEVELS))
        if "step" in parts:
            for label, changes in STEP_POINTS:
                point = build_point(changes)
                levels = [0, point["vs_high"]]
                jobs[("halved", label, corner)] = (tran_job, ("halved", label, corner, point, netlist, levels,
                                                              HALVED_STEP))
                jobs[("shipped", label, corner)] = (tran_job, ("shipped", label, corner, point, netlist, levels,
                                                               MAX_STEP, True))
    log(f"{len(jobs)} runs on {WORKERS} workers")
    results = run_jobs(jobs)

    # Refine each turnover to the fine step
    fine = {}
    missing = []
    if "turnover" in parts:
        for label, changes in TURNOVER_POINTS:
            for corner in CORNERS:
                runs = results[("turnover", label, corner)]["runs"]
                changes_found = []
                for name in ("decision_read", "decision_end"):
                    changes_found += turnovers([(x, run[name]) for x, run in zip(COARSE_LEVELS, runs)])
                if not changes_found:
                    missing.append(f"turnover of {label} at {corner}: the decision does not turn over "
                                   f"between 0 and {COARSE_LEVELS[-1]} V")
                fine[(label, corner)] = fine_levels(changes_found)
        results.update(run_jobs({("fine", label, corner): (tran_job, ("fine", label, corner,
                                                                      build_point(dict(TURNOVER_POINTS)[label]),
                                                                      netlist, levels))
                                 for (label, corner), levels in fine.items() if levels}))

    # Lever tables
    if "levers" in parts:
        for title, entries in LEVERS:
            rows = []
            for label, changes in entries:
                source = points[point_key(build_point(changes))][0]
                for corner in CORNERS:
                    rows.append(lever_row(label, corner, build_point(changes), results[("dc", source, corner)],
                                          results[("tran", source, corner)]))
            print_table(f"Lever: {title}", LEVER_HEADER, rows)

    # Droop, turnover and time-step tables
    if "droop" in parts:
        rows = [[label] + droop_row(corner, results[("droop", label, corner)])
                for label, _ in DROOP_POINTS for corner in CORNERS]
        print_table("Held 0 against VGGD droop",
                    ["point", "corner", "hold ratio", "held 0 lost at", "hold at 50 / 100 / 200 mV"], rows)
    if "turnover" in parts:
        rows = []
        for label, changes in TURNOVER_POINTS:
            source = points[point_key(build_point(changes))][0]
            for corner in CORNERS:
                levels = list(zip(COARSE_LEVELS, results[("turnover", label, corner)]["runs"]))
                if fine[(label, corner)]:
                    levels += list(zip(fine[(label, corner)], results[("fine", label, corner)]["runs"]))
                rows += [[label] + row for row in
                         turnover_rows(corner, levels, results[("dc", source, corner)]["steps"][0])]
        print_table("Turnover of the decision with A held at x",
                    ["point", "corner", "read", "turns over between", "margin 0 / 1 V"], rows)
    if "step" in parts:
        rows = []
        for label, changes in STEP_POINTS:
            source = points[point_key(build_point(changes))][0]
            for corner in CORNERS:
                base = results[("tran", source, corner)]["runs"]
                for kind in ("halved", "shipped"):
                    for level, coarse, other in zip(("A=0", "A=1"), base, results[(kind, label, corner)]["runs"]):
                        rows.append([label] + step_row(corner, kind, level, coarse, other))
        print_table("Transients at 10 ps with qco 0, against the halved step and the shipped model",
                    ["point", "corner", "run", "input", "Y 3ns/end", "mA/em load/driver", "moves"], rows)
        rows = []
        for label, changes in STEP_POINTS:
            point = build_point(changes)
            source = points[point_key(point)][0]
            for corner in CORNERS:
                runs = results[("tran", source, corner)]["runs"]
                rows.append([label, corner] + [f"{worst(runs, 'gate_' + role):.3f}" for role in MOS_ROLES])
        print_table("Greatest gate-to-terminal voltage of each MOS device (V), both inputs",
                    ["point", "corner"] + list(MOS_ROLES), rows)

    print(f"\n{note}")
    log(f"operating point study done in {time.monotonic() - started:.0f} s")
    if missing:
        raise StudyError("figures missing:\n" + "\n".join(missing))


PARTS = ["levers", "droop", "turnover", "step"]
COARSE_LEVELS = [round(i * TURNOVER_STEP, 3) for i in range(int(round(1.0 / TURNOVER_STEP)) + 1)]


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        for line in str(error).splitlines():
            print(f"run_op_point: {line}", file=sys.stderr)
        print("run_op_point: FAILED", file=sys.stderr)
        sys.exit(1)
