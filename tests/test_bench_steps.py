# Halved step and shipped-model reads of the transient benches
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from test_gate_commands import logic_state

sys.path.insert(0, str(ROOT / "benches"))
import inv_chain  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
QCO_SETTING = re.compile(r"^[ \t]*foreach npn .*\n(?:\+.*\n)*[ \t]*altermod .*qco = 0\n[ \t]*end\n", re.M | re.I)
STEP = re.compile(r"^\.param max_step = 10p$", re.M)
MISS = re.compile(r"^test:shipped:(\w+)/(\w+)\s+listed miss: ")
PERIOD_LIST = re.compile(r"^set periods = \(.*\)$", re.M)
LEVEL_VOLTS = 0.010
SHARE = 0.02

# The chain's figures at its one period: each stage's read at each bit, its state, the count of
# wrong bits and the energies. The count is the chain's decision. Each read's state must not move
# with the step, and is printed beside the shipped model's.
CHAIN_ENERGIES = ["energy_vs_fj", "energy_vggl_fj", "energy_vggd_fj"]
CHAIN_KINDS = {"wrong_bits": "count", **{name: "share" for name in CHAIN_ENERGIES},
               **{f"y_{bit}_{stage}": "volts" for bit in range(inv_chain.BIT_COUNT) for stage in range(inv_chain.STAGES)},
               **{f"state_{bit}_{stage}": "state" for bit in range(inv_chain.BIT_COUNT) for stage in range(inv_chain.STAGES)}}

# Bench, the corner of its one point, and its transient figures by kind
POINTS = {
    "mobile_inv": ("typ", {"y_high_least": "level", "y_low_greatest": "level"}),
    "npn_stress": ("fast", {"vce_greatest": "volts", "ic_per_emitter_greatest": "share"}),
    "recovery": ("typ", {"y_high_least": "level", "y_low_greatest": "level"}),
    "inv_array": ("typ", {"y_high_least": "level", "y_low_greatest": "level"}),
    "retention": ("slow", {"retention_least_ns": "share"}),
    "inv_hold": ("typ", {"held_0_end": "level", "held_1_end": "level", "held_0_base_offset_mv": "millivolts",
                         "held_1_base_offset_mv": "millivolts"}),
    "inv_chain": ("typ", CHAIN_KINDS),
    "inv_turnover": ("fast", {"turnover": "volts", "turnovers": "count"}),
    "xor2_gate": ("typ", {"y_high_least": "level", "y_low_greatest": "level", "vce_greatest": "volts",
                          "ic_per_emitter_greatest": "share"}),
    "nmaj3_gate": ("fast", {"y_high_least": "level", "y_low_greatest": "level", "vce_greatest": "volts",
                            "ic_per_emitter_greatest": "share"}),
    "xor2_array": ("slow", {"y_high_least": "level", "y_low_greatest": "level"}),
    "nmaj3_array": ("typ", {"y_high_least": "level", "y_low_greatest": "level"}),
}


def listed_misses():
    """The bench figures whose shipped-model decision signoff/pending lists as a miss."""
    misses = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.startswith("test:shipped:"):
            match = MISS.match(line)
            assert match, f"signoff/pending: unreadable shipped-model row: {line}"
            misses.add(match.groups())
    return misses


def figures_of(text):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def chain_figures(text, period=None):
    """The chain's period and its figures there: the shortest passing one, or else the longest."""
    run = inv_chain.parse(text.splitlines())
    found, _ = inv_chain.figures(run)
    found = dict(found)
    if period is None:
        period = found["period_ns"] if found["period_ns"] in run["periods"] else run["periods"][0]
    figures = {f"energy_{source}_fj": inv_chain.energy_per_bit(run, period, source) for source in inv_chain.SOURCES}
    figures["wrong_bits"] = found[inv_chain.figure_name(period)]
    level_0, level_1 = run["levels"]
    for (at, bit, stage), volts in run["reads"].items():
        if at == period:
            figures[f"y_{bit}_{stage}"] = volts
            figures[f"state_{bit}_{stage}"] = 1 if volts >= level_1 else 0 if volts <= level_0 else 2
    return period, figures


def differs(kind, first, second):
    """Whether two reads of a figure lie further apart than the rule on transients allows."""
    if kind in ("count", "state"):
        return first != second
    if kind in ("level", "volts"):
        return abs(first - second) > LEVEL_VOLTS
    if kind == "millivolts":
        return abs(first - second) > LEVEL_VOLTS * 1000
    return abs(first - second) > SHARE * abs(first)


def rerun(folder, spice, text, name):
    """Run a changed copy of a signoff run deck with ngspice, beside the cells it includes."""
    folder.mkdir()
    shutil.copy(spice.parent / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(text)
    print(f"running ngspice on the {name} copy in {folder}", flush=True)
    done = subprocess.run([shutil.which("ngspice"), "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(spice.parent.parent.parent.parent / "spice")})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.fixture(scope="module", params=sorted(POINTS))
def reads(request, tmp_path_factory):
    bench = request.param
    corner, kinds = POINTS[bench]
    for program in ("signoff", "ngspice"):
        if not shutil.which(program):
            pytest.fail(f"{program} is not on PATH")

    # Run the bench as signoff runs it, at its one point
    command = ["signoff", "sim", "signoff/acslice.toml", bench, "--corner", corner, "--samples", "0"]
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-2000:] + done.stderr, flush=True)

    # A missed row, such as one that signoff/pending lists, makes signoff sim exit with 1, so the
    # bench's figures line is what is required
    figures_line = re.search(rf"(?m)^{bench} {corner}: (.*)$", done.stdout)
    assert done.returncode in (0, 1) and figures_line, done.stdout + done.stderr
    assert "Error" not in figures_line[1] and "exited with" not in figures_line[1], figures_line[1]
    run = ROOT / "build" / "signoff" / f"acslice.sim.{bench}" / "spec" / bench / corner
    deck = (run / "run.sp").read_text()
    signed = figures_of((run / "run.log").read_text())

    # Take the chain at one period, its shortest passing one
    period = None
    if bench == "inv_chain":
        period, signed = chain_figures((run / "run.log").read_text())
        print(f"inv_chain at {corner}: rerunning the {period:g} ns period", flush=True)
        assert len(PERIOD_LIST.findall(deck)) == 1, "inv_chain states no period list"
        deck = PERIOD_LIST.sub(f"set periods = ( {period:g}n )", deck)

    # Halve the step, then read the shipped model at the stated step
    assert len(STEP.findall(deck)) == 1, f"{bench} states no .param max_step = 10p"
    assert QCO_SETTING.search(deck), f"{bench} sets no qco"
    folder = tmp_path_factory.mktemp(bench)
    halved = rerun(folder / "halved", run / "run.sp", STEP.sub(".param max_step = 5p", deck), "halved-step")
    check = subprocess.run([sys.executable, str(ROOT / "benches" / "npn_qco.py"), str(folder / "halved")],
                           capture_output=True, text=True)
    assert check.returncode == 0, check.stdout + check.stderr
    shipped = rerun(folder / "shipped", run / "run.sp", QCO_SETTING.sub("", deck), "shipped-model")
    assert "altermod" not in shipped and "1e-18" in shipped
    if bench == "inv_chain":
        return bench, corner, kinds, signed, chain_figures(halved, period)[1], chain_figures(shipped, period)[1]
    return bench, corner, kinds, signed, figures_of(halved), figures_of(shipped)


def test_halved_step(reads):
    bench, corner, kinds, signed, halved, _ = reads
    for name, kind in kinds.items():
        assert name in signed and name in halved, f"{bench} printed no {name}"
        print(f"{bench} at {corner}: {name} {signed[name]:.6g} at 10 ps, {halved[name]:.6g} at 5 ps", flush=True)
        assert not differs(kind, signed[name], halved[name]), f"{name} moves with the step"
        if kind == "level":
            assert logic_state(signed[name]) == logic_state(halved[name]), f"{name} changes its decision with the step"


def test_shipped_model(reads):
    bench, corner, kinds, signed, _, shipped = reads
    misses = listed_misses()
    for name, kind in kinds.items():
        assert name in shipped, f"{bench} printed no {name} with the shipped model"
        note = " (more than the halving tolerance)" if differs(kind, signed[name], shipped[name]) else ""
        print(f"{bench} at {corner}: {name} {signed[name]:.6g} with qco 0, {shipped[name]:.6g} shipped{note}", flush=True)
        if kind == "level":
            decisions = logic_state(signed[name]), logic_state(shipped[name])
        elif kind == "count":
            decisions = signed[name], shipped[name]
        else:
            continue
        if (bench, name) in misses:
            assert decisions[0] != decisions[1], "a listed miss now agrees: remove its row from signoff/pending"
        else:
            assert decisions[0] == decisions[1], f"{name} decides otherwise with the shipped model"


def test_listed_misses_are_figures_of_the_set():
    for bench, name in listed_misses():
        assert bench in POINTS and name in POINTS[bench][1], (bench, name)
