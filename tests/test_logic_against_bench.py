# signoff logic against the inv_logic bench
import csv
import json
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

FIXTURES = ROOT / "tests" / "fixtures"
SCRIPT = ROOT / "scripts" / "logic_against_bench.py"
CELL = "acs_mobile_inv_1"
CORNERS = ["typ", "slow", "fast"]
VECTOR_NS = 60
COLUMNS = 9


def bench_values():
    """The bench's Y by corner and vector, from the values fixture."""
    values = {corner: {} for corner in CORNERS}
    with open(FIXTURES / "logic_values.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"].startswith("logic_vector"):
                vector = int(entry["row"][len("logic_vector")])
                values[entry["where"]][vector] = float(entry["value"])
    return values


def waveform(levels, end_ns=9 * VECTOR_NS, tails=None):
    """signoff's waveform layout: time and nine columns, Y third, each vector's level held flat,
    or for the vectors in tails, at another level over the last 0.5 ns."""
    lines = []
    for step in range(0, end_ns * 4 + 1):
        time = step * 0.25e-9
        vector = min(int(step / (VECTOR_NS * 4)), 8)
        level = levels.get(vector, 0.0)
        if tails and vector in tails and step % (VECTOR_NS * 4) >= VECTOR_NS * 4 - 2:
            level = tails[vector]
        row = [time, 0.0, 0.0, level] + [0.0] * (COLUMNS - 3)
        lines.append(" ".join(f"{value: .10e}" for value in row))
    return "\n".join(lines) + "\n"


class Run:
    """A signoff out folder made from the fixtures, which each test changes before it runs."""

    def __init__(self, folder):
        self.folder = folder
        self.report = json.loads((FIXTURES / "logic_report.json").read_text())
        self.values = (FIXTURES / "logic_values.csv").read_text()
        self.levels = bench_values()
        self.waveforms = {corner: waveform(self.levels[corner]) for corner in CORNERS}
        self.pending = ""

    def item(self, check, name):
        return next(item for item in self.report["checks"][check]["items"] if item["name"] == name)

    def set_value(self, row, corner, value):
        lines = [line for line in self.values.splitlines() if not line.startswith(f"{row},{corner},")]
        self.values = "\n".join(lines + [f"{row},{corner},{value},V,layout"]) + "\n"

    def write(self):
        out = self.folder / "out"
        (out / "spec").mkdir(parents=True)
        (out / "report.json").write_text(json.dumps(self.report))
        (out / "spec" / "values.csv").write_text(self.values)
        for corner, text in self.waveforms.items():
            models = out / "models" / CELL / corner
            models.mkdir(parents=True)
            shutil.copy(FIXTURES / "logic_deck.sp", models / "logic.sp")
            if text is not None:
                (models / "logic.0.txt").write_text(text)
        (self.folder / "pending").write_text(self.pending)
        return out / "report.json"

    def compare(self, report=None):
        report = report or self.write()
        command = [sys.executable, str(SCRIPT), str(report), "--config", str(ROOT / "signoff" / "acslice.toml"),
                   "--pending", str(self.folder / "pending")]
        print("running", " ".join(command))
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
        print(result.stdout, result.stderr)
        return result


@pytest.fixture
def run(tmp_path):
    return Run(tmp_path)


def passes(result):
    return result.returncode == 0 and "FAILED" not in result.stderr


def test_agreement(run):
    result = run.compare()
    assert passes(result)
    for corner in CORNERS:
        assert f"{corner:8}{'verdict':>7}{'pass':>15}{'pass':>17}" in result.stdout


# One signoff level 0.1 mV either side of the 10 mV bound, above and below the bench's
LEVELS = {"inside, above": 0.0099, "outside, above": 0.0101, "inside, below": -0.0099, "outside, below": -0.0101}


@pytest.mark.parametrize("case", sorted(LEVELS))
def test_level_at_bound(run, case):
    offset = LEVELS[case]
    levels = dict(run.levels["slow"])
    levels[4] += offset
    run.waveforms["slow"] = waveform(levels)
    result = run.compare()
    assert passes(result) == (abs(offset) <= 0.01)
    assert ("slow: vector 4" in result.stderr) == (abs(offset) > 0.01)


# Y of signoff's vector 4 50 mV off the bench's level for the whole vector but its last 0.5 ns,
# and the converse, so that only a read 0.25 ns before the vector ends agrees
READS = {"off until the end": True, "off at the end only": False}


@pytest.mark.parametrize("case", sorted(READS))
def test_read_time(run, case):
    agrees = READS[case]
    levels = dict(run.levels["typ"])
    right = levels[4]
    levels[4] = right + 0.05 if agrees else right
    run.waveforms["typ"] = waveform(levels, tails={4: right if agrees else right + 0.05})
    result = run.compare()
    assert passes(result) == agrees


def test_config_without_vector_row(run):
    config = run.folder / "signoff" / "acslice.toml"
    config.parent.mkdir()
    shutil.copy(ROOT / "signoff" / "acslice.limits.toml", config.parent)
    text = (ROOT / "signoff" / "acslice.toml").read_text()
    config.write_text(text.replace('figure = "inv_logic.y_5"', 'figure = "inv_logic.y_5_moved"'))
    report = run.write()
    command = [sys.executable, str(SCRIPT), str(report), "--config", str(config), "--pending", str(run.folder / "pending")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert not passes(result)
    assert "has no inv_logic row for vector 5" in result.stderr


def test_signoff_fails_where_bench_passes(run):
    run.item("logic", f"{CELL}/slow/verilog/Y")["status"] = "fail"
    result = run.compare()
    assert not passes(result)
    assert "slow: signoff logic fails and inv_logic passes" in result.stderr


def test_bench_fails_where_signoff_passes(run):
    # A 1 of 0.79 V on both sides, so that only the decision differs
    run.set_value("logic_vector1_high", "fast", 0.79)
    run.report["checks"]["spec"]["figures"]["spec.logic_vector1_high"]["value"] = 0.79
    levels = dict(run.levels["fast"])
    levels[1] = 0.79
    run.waveforms["fast"] = waveform(levels)
    result = run.compare()
    assert not passes(result)
    assert "fast: signoff logic passes and inv_logic fails" in result.stderr
    assert "fast: vector" not in result.stderr


def test_difference_listed_as_tool(run):
    levels = dict(run.levels["typ"])
    levels[7] -= 0.05
    run.waveforms["typ"] = waveform(levels)
    run.pending = f"compare:logic:{CELL}/typ  tool: signoff logic's Y is 0.945 V against 0.995 V\n"
    result = run.compare()
    assert passes(result)
    assert f"listed in signoff/pending as compare:logic:{CELL}/typ" in result.stdout


def test_difference_listed_without_tool(run):
    levels = dict(run.levels["typ"])
    levels[7] -= 0.05
    run.waveforms["typ"] = waveform(levels)
    run.pending = f"compare:logic:{CELL}/typ  signoff logic's Y is 0.945 V against 0.995 V\n"
    result = run.compare()
    assert not passes(result)
    assert "does not start with 'tool:'" in result.stderr


@pytest.mark.parametrize("corner", ["fast", "ss_cold"])
def test_listed_without_difference(run, corner):
    run.pending = f"compare:logic:{CELL}/{corner}  tool: a gap that is gone\n"
    result = run.compare()
    assert not passes(result)
    assert f"compare:logic:{CELL}/{corner} is pending" in result.stderr


# Missing and garbled inputs

def test_missing_report(run):
    result = run.compare(report=run.folder / "nowhere" / "report.json")
    assert not passes(result)
    assert "cannot read" in result.stderr


def test_garbled_report(run):
    report = run.write()
    report.write_text(report.read_text()[:-40])
    result = run.compare(report=report)
    assert not passes(result)
    assert "is no JSON" in result.stderr


@pytest.mark.parametrize("check", ["logic", "spec"])
def test_missing_section(run, check):
    del run.report["checks"][check]
    result = run.compare()
    assert not passes(result)
    assert f"has no {check} section" in result.stderr


def test_missing_signoff_corner(run):
    items = run.report["checks"]["logic"]["items"]
    items.remove(run.item("logic", f"{CELL}/fast/verilog/Y"))
    result = run.compare()
    assert not passes(result)
    assert f"no item {CELL}/fast/verilog/Y" in result.stderr


def test_garbled_signoff_status(run):
    run.item("logic", f"{CELL}/typ/verilog/Y")["status"] = "maybe"
    result = run.compare()
    assert not passes(result)
    assert "has the status 'maybe'" in result.stderr


def test_missing_bench_corner(run):
    run.values = "\n".join(line for line in run.values.splitlines()
                           if not line.startswith("logic_vector6_low,slow,")) + "\n"
    result = run.compare()
    assert not passes(result)
    assert "no value of logic_vector6_low at slow" in result.stderr


def test_missing_bench_row(run):
    items = run.report["checks"]["spec"]["items"]
    items.remove(run.item("spec", "logic_vector3_low"))
    result = run.compare()
    assert not passes(result)
    assert "has no row logic_vector3_low" in result.stderr


def test_garbled_bench_value(run):
    run.set_value("logic_vector2_low", "typ", "nan(ind)")
    result = run.compare()
    assert not passes(result)
    assert "logic_vector2_low at typ is no number" in result.stderr


def test_stale_values(run):
    run.report["checks"]["spec"]["figures"]["spec.logic_vector4_low"]["value"] = 0.0123
    result = run.compare()
    assert not passes(result)
    assert "is none of the values" in result.stderr


def test_missing_values_table(run):
    report = run.write()
    (report.parent / "spec" / "values.csv").unlink()
    result = run.compare(report=report)
    assert not passes(result)
    assert "cannot read" in result.stderr


def test_missing_signoff_vector(run):
    run.waveforms["slow"] = waveform(run.levels["slow"], end_ns=500)
    result = run.compare()
    assert not passes(result)
    assert "does not reach 539.75 ns, the end of vector 8" in result.stderr


def test_missing_waveform(run):
    run.waveforms["fast"] = None
    result = run.compare()
    assert not passes(result)
    assert "cannot read" in result.stderr and "fast/logic.0.txt" in result.stderr


def test_garbled_waveform(run):
    lines = run.waveforms["typ"].splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    run.waveforms["typ"] = "\n".join(lines) + "\n"
    result = run.compare()
    assert not passes(result)
    assert "line 101, is not 10 numbers" in result.stderr


def test_short_waveform_line(run):
    lines = run.waveforms["slow"].splitlines()
    lines[50] = " ".join(lines[50].split()[:4])
    run.waveforms["slow"] = "\n".join(lines) + "\n"
    result = run.compare()
    assert not passes(result)
    assert "line 51, is not 10 numbers" in result.stderr


def test_deck_without_output(run):
    report = run.write()
    deck = report.parent / "models" / CELL / "typ" / "logic.sp"
    deck.write_text(deck.read_text().replace("v(y) ", ""))
    result = run.compare(report=report)
    assert not passes(result)
    assert "writes v(y) to 0 files" in result.stderr
