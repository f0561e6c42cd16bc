#!/usr/bin/env python3
# signoff logic against the inv_logic bench
import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

CELL = "acs_mobile_inv_1"
BENCH = "inv_logic"
OUTPUT = "y"
BOUND = 0.010
READ_BEFORE_END = 0.25e-9
PENDING_KEY = re.compile(rf"^compare:logic:{CELL}/(\w+)$")
VERBS = {"pass": "passes", "fail": "fails"}
BENCH_FIGURE = re.compile(rf"^{BENCH}\.y_(\d+)$")


class CompareError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path} is no TOML: {error}")


def read_config(path):
    """Corners, the cell's judged vectors and step, and the bench's level rows by vector."""
    config = read_toml(path)
    corners = [corner.get("name") for corner in config.get("corner", [])]
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        corners += [corner.get("name") for corner in read_toml(path.parent.parent / name).get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise CompareError(f"{path} and its included files name no corners")

    cells = [cell for cell in config.get("cell", []) if cell.get("name") == CELL]
    if len(cells) != 1:
        raise CompareError(f"{path} has {len(cells)} [[cell]] entries for {CELL}, not one")
    vectors, step_ns = cells[0].get("vectors"), cells[0].get("step_ns")
    if not isinstance(vectors, list) or not isinstance(step_ns, (int, float)) or step_ns <= 0:
        raise CompareError(f"the [[cell]] entry of {CELL} has no vectors or step_ns")
    judged = [index for index, vector in enumerate(vectors) if not str(vector).lstrip().startswith("?")]

    rows = {}
    for row in config.get("spec", []):
        match = BENCH_FIGURE.match(str(row.get("figure", "")))
        if match:
            rows[int(match.group(1))] = row
    missing = [index for index in judged if index not in rows]
    if missing:
        raise CompareError(f"{path} has no {BENCH} row for vector {', '.join(map(str, missing))}")
    return corners, judged, step_ns * 1e-9, rows


def read_report(path):
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise CompareError(f"{path} is no JSON: {error}")
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise CompareError(f"{path} has no checks")
    for check in ("logic", "spec"):
        section = report["checks"].get(check)
        if not isinstance(section, dict) or not isinstance(section.get("items"), list):
            raise CompareError(f"{path} has no {check} section")
    return report


def signoff_verdicts(report, corners):
    """signoff logic's verdict for the cell's output at each corner, as its report gives it."""
    items = {item.get("name"): item.get("status") for item in report["checks"]["logic"]["items"]
             if isinstance(item, dict)}
    verdicts = {}
    for corner in corners:
        name = f"{CELL}/{corner}/verilog/{OUTPUT.upper()}"
        if name not in items:
            raise CompareError(f"signoff logic's report has no item {name}")
        if items[name] not in ("pass", "fail"):
            raise CompareError(f"signoff logic's item {name} has the status {items[name]!r}")
        verdicts[corner] = items[name]
    return verdicts


def signoff_columns(deck):
    """The file that signoff logic's deck writes Y to, and Y's column in it."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise CompareError(f"cannot read {deck}: {error.strerror}")
    if not re.search(r"^\s*set\s+wr_singlescale\b", text, re.M | re.I):
        raise CompareError(f"{deck} does not write one time column")
    found = []
    for line in re.findall(r"^\s*wrdata\s+(.+)$", text, re.M | re.I):
        words = line.split()
        vectors = [word.lower() for word in words[1:]]
        if f"v({OUTPUT})" in vectors:
            found.append((deck.parent / words[0], vectors.index(f"v({OUTPUT})") + 1, len(vectors) + 1))
    if len(found) != 1:
        raise CompareError(f"{deck} writes v({OUTPUT}) to {len(found)} files, not one")
    return found[0]


def signoff_levels(models, corner, times):
    """Y of signoff logic's own transient at each read time, interpolated in its waveform file."""
    path, column, width = signoff_columns(models / CELL / corner / "logic.sp")
    points = []
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise CompareError(f"{path}, line {number}, is not {width} numbers: {line.strip()[:80]}")
        if points and values[0] <= points[-1][0]:
            raise CompareError(f"{path}, line {number}: time does not rise")
        points.append((values[0], values[column]))

    levels = {}
    for vector, time in times.items():
        if not points or not points[0][0] <= time <= points[-1][0]:
            raise CompareError(f"{path} does not reach {time * 1e9:g} ns, the end of vector {vector}")
        after = next(index for index, point in enumerate(points) if point[0] >= time)
        (t1, y1), (t0, y0) = points[after], points[max(after - 1, 0)]
        levels[vector] = y1 if t1 == t0 else y0 + (y1 - y0) * (time - t0) / (t1 - t0)
    return levels


def bench_levels(report, values, corners, rows):
    """The bench's Y at each vector and corner, from the run's values table beside the report."""
    items = {item.get("name"): item for item in report["checks"]["spec"]["items"] if isinstance(item, dict)}
    figures = report["checks"]["spec"].get("figures", {})
    table = {}
    try:
        with open(values, newline="") as handle:
            for entry in csv.DictReader(handle):
                table[(entry.get("row"), entry.get("where"))] = entry.get("value")
    except OSError as error:
        raise CompareError(f"cannot read {values}: {error.strerror}")

    levels = {corner: {} for corner in corners}
    for vector, row in rows.items():
        name = row.get("name")
        if name not in items:
            raise CompareError(f"the spec section has no row {name}")
        for corner in corners:
            if (name, corner) not in table:
                raise CompareError(f"{values} has no value of {name} at {corner}")
            try:
                value = float(table[(name, corner)])
            except (TypeError, ValueError):
                raise CompareError(f"{values}: {name} at {corner} is no number: {table[(name, corner)]!r}")
            if not math.isfinite(value):
                raise CompareError(f"{values}: {name} at {corner} is {value}")
            levels[corner][vector] = value

        # The report keeps the worst corner's value, which must be one of the table's
        worst = figures.get(f"spec.{name}", {}).get("value") if isinstance(figures, dict) else None
        if not isinstance(worst, (int, float)):
            raise CompareError(f"the spec section has no figure of {name}")
        if not any(math.isclose(worst, levels[corner][vector], rel_tol=1e-4, abs_tol=1e-9) for corner in corners):
            raise CompareError(f"the report's {name} ({worst}) is none of the values in {values}")
    return levels


def bench_verdict(levels, rows):
    for vector, row in rows.items():
        value = levels[vector]
        if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
            return "fail"
    return "pass"


def pending_rows(path):
    """The reasons of the pending rows that name a corner of this comparison."""
    rows = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}")
    for line in lines:
        words = line.split(None, 1)
        if not words:
            continue
        match = PENDING_KEY.match(words[0])
        if match:
            rows[match.group(1)] = words[1].strip() if len(words) > 1 else ""
    return rows


def compare(report_path, config_path, pending_path):
    corners, judged, step, rows = read_config(config_path)
    report = read_report(report_path)
    folder = report_path.parent
    times = {vector: (vector + 1) * step - READ_BEFORE_END for vector in judged}
    verdicts = signoff_verdicts(report, corners)
    bench = bench_levels(report, folder / "spec" / "values.csv", corners, rows)
    pending = pending_rows(pending_path)

    print(f"logic_against_bench: {CELL}, signoff logic (kit model as shipped, its own step) against "
          f"{BENCH} (qco = 0, 10 ps); Y read {READ_BEFORE_END * 1e9:g} ns before each vector ends; "
          f"levels may differ by {BOUND * 1e3:g} mV")
    print(f"{'corner':8}{'vector':>7}{'signoff Y (V)':>15}{'inv_logic Y (V)':>17}{'difference (mV)':>17}")
    failures = []
    for corner in corners:
        levels = signoff_levels(folder / "models", corner, times)
        differences = []
        for vector in judged:
            ours, theirs = bench[corner][vector], levels[vector]
            gap = abs(ours - theirs)
            mark = "  over the bound" if gap > BOUND else ""
            print(f"{corner:8}{vector:>7}{theirs:>15.4f}{ours:>17.4f}{gap * 1e3:>17.2f}{mark}")
            if gap > BOUND:
                differences.append(f"vector {vector}: signoff {theirs:.4f} V, {BENCH} {ours:.4f} V")
        verdict = bench_verdict(bench[corner], rows)
        print(f"{corner:8}{'verdict':>7}{verdicts[corner]:>15}{verdict:>17}")
        if verdict != verdicts[corner]:
            differences.append(f"signoff logic {VERBS[verdicts[corner]]} and {BENCH} {VERBS[verdict]}")

        # Excuse a difference only by a pending row that gives signoff as its cause
        reason = pending.pop(corner, None)
        key = f"compare:logic:{CELL}/{corner}"
        if differences and reason is None:
            failures += [f"{corner}: {text}" for text in differences]
        elif differences and not reason.startswith("tool:"):
            failures.append(f"{key} is pending, but its reason does not start with 'tool:'")
        elif differences:
            print(f"{corner}: listed in signoff/pending as {key}: {reason}")
        elif reason is not None:
            failures.append(f"{key} is pending, but both sides agree at {corner}: remove the row")
    failures += [f"compare:logic:{CELL}/{corner} is pending, but {corner} is no corner" for corner in pending]
    return failures


def main():
    parser = argparse.ArgumentParser(description=f"Compare signoff logic on {CELL} with the {BENCH} bench")
    parser.add_argument("report", type=pathlib.Path, help="report.json of a signoff run with logic and spec")
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path("signoff/acslice.toml"))
    parser.add_argument("--pending", type=pathlib.Path, default=pathlib.Path("signoff/pending"))
    arguments = parser.parse_args()
    try:
        failures = compare(arguments.report, arguments.config, arguments.pending)
    except CompareError as error:
        print(f"logic_against_bench: {error}", file=sys.stderr)
        print("logic_against_bench: FAILED", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"logic_against_bench: {failure}", file=sys.stderr)
    if failures:
        print("logic_against_bench: FAILED", file=sys.stderr)
        return 1
    print("logic_against_bench: both sides agree, or each difference is listed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
