# acslice loadline and acslice cell on the MOBILE inverter
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import BUILD, ROOT
from test_iv import fake_program, kit, model_libraries, path_without, project_copy, run, spiceinit

CORNERS = ["typ", "slow", "fast"]
EDGES = ["0.1", "0.3", "1"]
PATTERNS = ["0", "1"]
MISS = re.compile(r"^test:loadline:mobile_inv/(\w+)/in([01])/edge([0-9.]+)\s+listed miss: ")
DC_MISS = re.compile(r"^test:loadline_dc:mobile_inv/(\w+)/in([01])\s+listed miss: ")
SHIPPED_MISS = re.compile(r"^test:cell_shipped:mobile_inv/(\w+)/in([01])\s+listed miss: ")
HALVED_MISS = re.compile(r"^test:cell_halved:mobile_inv/(\w+)/in([01])\s+listed miss: ")
CELL_RUNS = ROOT / "build/cell"
VS_HIGH = 1.0


def pending_rows(prefix, pattern):
    """The cases that signoff/pending lists as misses in rows starting with prefix."""
    misses = set()
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.startswith(prefix):
            match = pattern.match(line)
            assert match, f"signoff/pending: unreadable row: {line}"
            misses.add(match.groups())
    return misses


def listed_misses():
    """The agreement cases that signoff/pending lists as misses."""
    return pending_rows("test:loadline:mobile_inv/", MISS)


def listed_dc_misses():
    """The final-Y cases against the DC sweep that signoff/pending lists as misses."""
    return pending_rows("test:loadline_dc:", DC_MISS)


def needs_tools():
    if not (BUILD / "cmake" / "acslice").exists():
        pytest.fail(f"{BUILD}/cmake/acslice is missing; run make first")
    for program in ("ngspice", "signoff"):
        if not shutil.which(program):
            pytest.fail(f"{program} is not on PATH")


def predicted_state(text):
    """The state and final Y that acslice loadline printed."""
    match = re.search(r"(?m)^predicted Y = ([01X]), mobile_inv gives ([01])$", text)
    assert match, f"acslice loadline printed no prediction:\n{text}"
    final = re.search(r"(?m)^final Y = (\S+) V at VS high", text)
    assert final, f"acslice loadline printed no final Y:\n{text}"
    return match[1], float(final[1])


def table_states(text):
    """{A: (Y state, Y)} from the truth table of acslice cell."""
    rows = re.findall(r"(?m)^([01])  (-?\d+\.\d{3}) +([01X]) +([01])$", text)
    assert len(rows) == 2, f"acslice cell printed no two-row table:\n{text}"
    return {a: (state, float(volts)) for a, volts, state, _ in rows}


@pytest.fixture(scope="module")
def loadlines():
    needs_tools()
    return {(corner, pattern): run(["loadline", "mobile_inv", "--in", pattern, "--corner", corner])
            for corner in CORNERS for pattern in PATTERNS}


@pytest.fixture(scope="module")
def predictions(loadlines):
    found = {}
    for (corner, pattern), result in loadlines.items():
        if result.returncode == 1 and "acslice: no crossing at VS" in result.stderr:
            found[corner, pattern] = "no prediction", None
            continue
        assert result.returncode == 0, result.stderr
        found[corner, pattern] = predicted_state(result.stdout)
    return found


@pytest.fixture(scope="module")
def transients():
    needs_tools()
    found = {}
    for corner in CORNERS:
        for edge in EDGES:
            result = run(["cell", "mobile_inv", "--corner", corner, "--edge", edge])
            assert result.returncode in (0, 1), result.stderr
            for pattern, read in table_states(result.stdout).items():
                found[corner, pattern, edge] = read
    return found


def test_listed_misses_are_cases_of_the_set():
    for corner, pattern, edge in listed_misses():
        assert corner in CORNERS and pattern in PATTERNS and edge in EDGES, (corner, pattern, edge)
    for prefix, pattern_of_row in (("test:loadline_dc:", DC_MISS), ("test:cell_halved:", HALVED_MISS),
                                   ("test:cell_shipped:", SHIPPED_MISS)):
        for corner, pattern in pending_rows(prefix, pattern_of_row):
            assert corner in CORNERS and pattern in PATTERNS, (prefix, corner, pattern)


def corner_settings(corner, a_level):
    """Models, temperature, vdd and the input level of a case deck, from the project's limits."""
    limits = tomllib.loads((ROOT / "signoff/acslice.limits.toml").read_text())
    chosen = next(entry for entry in limits["corner"] if entry["name"] == corner)
    models = f"{kit()}/libs.tech/ngspice/models"
    process = chosen["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{chosen['res']}",
                "CAP": f"cap_{chosen['cap']}", "HBT": f"hbt_{chosen['hbt']}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".temp {chosen['temp']}", f".param vdd={chosen['vdd']}",
              f".param a_level={a_level}"]
    return "\n".join(lines) + "\n"


def run_case_deck(folder, name):
    """Runs ngspice on a deck in folder, and returns its log after checking it for errors."""
    print("running ngspice on", name, "in", folder, flush=True)
    done = subprocess.run([shutil.which("ngspice"), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=600)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    assert done.returncode == 0, log
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b", line)]
    assert not errors, f"{name}: {errors}"
    return log


def logic_state(volts):
    """The specification's reading of a level: 1 at or above 0.8 V, 0 at or below 0.2 V, else X."""
    return "1" if volts >= 0.8 else "0" if volts <= 0.2 else "X"


def y_read(log, name):
    found = re.findall(r"(?m)^y_read = (\S+)$", log)
    assert len(found) == 1, f"{name}: expected one y_read line, found {len(found)}"
    return float(found[0])


def qco_check(folder):
    """The qco check that follows every bench run, on a rerun deck and its log."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "npn_qco.py"), str(folder), "--deck", "deck.sp",
                           "--log", "ngspice.log"], capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr, flush=True)
    return done


@pytest.fixture(scope="module")
def default_cells():
    """acslice cell at each corner with its default edge, whose kept decks the halving and shipped-model cases rerun."""
    needs_tools()
    for corner in CORNERS:
        result = run(["cell", "mobile_inv", "--corner", corner])
        assert result.returncode in (0, 1), result.stderr
    return {corner: CELL_RUNS / f"mobile_inv_{corner}_0.5ns" for corner in CORNERS}


def rerun_kept_deck(tmp_path, run_folder, pattern, name, change):
    """Runs the deck that acslice cell kept for one pattern, changed, in its own folder."""
    source = run_folder / f"in{pattern}"
    assert (source / "deck.sp").exists(), f"acslice cell kept no deck in {source}"
    folder = tmp_path / name
    folder.mkdir()
    shutil.copy(source / ".spiceinit", folder)
    (folder / "deck.sp").write_text(change((source / "deck.sp").read_text()))
    return run_case_deck(folder, f"the kept A = {pattern} deck, {name}")


def halved_step(deck):
    changed, count = re.subn(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", lambda m: f"tran {m[1]} {m[2]} 0 {float(m[3]) / 2:g}", deck)
    assert count == 1, "the kept deck holds no single 'tran STEP STOP 0 MAXSTEP' line"
    return changed


def shipped_model(deck):
    changed, count = re.subn(r"(?m)^foreach npn .*\n  altermod \$npn:npn13g2_nx_vbic qco = 0\nend\n", "", deck)
    assert count == 1, "the kept deck holds no qco loop to take out"
    return changed


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pattern", PATTERNS)
def test_cell_step_halved(default_cells, tmp_path, corner, pattern):
    kept = (default_cells[corner] / f"in{pattern}" / "ngspice.log").read_text()
    full = y_read(kept, "the kept run")
    log = rerun_kept_deck(tmp_path, default_cells[corner], pattern, "halved", halved_step)
    assert qco_check(tmp_path / "halved").returncode == 0, "the halved run failed the qco check"
    half = y_read(log, "the halved run")

    listed = (corner, pattern) in pending_rows("test:cell_halved:", HALVED_MISS)
    print(f"{corner}, A = {pattern}, VS edge 0.5 ns: y_read {full:.4f} V at 10 ps and {half:.4f} V at 5 ps, "
          f"apart {abs(full - half) * 1000:.2f} mV{' (listed miss)' if listed else ''}", flush=True)
    agrees = abs(full - half) <= 0.010 and logic_state(full) == logic_state(half)
    if listed:
        assert not agrees, "a listed miss now agrees: remove its row from signoff/pending"
    else:
        assert agrees


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pattern", PATTERNS)
def test_cell_with_the_shipped_model(default_cells, tmp_path, corner, pattern):
    kept = (default_cells[corner] / f"in{pattern}" / "ngspice.log").read_text()
    setting = y_read(kept, "the kept run")
    log = rerun_kept_deck(tmp_path, default_cells[corner], pattern, "shipped", shipped_model)
    check = qco_check(tmp_path / "shipped")
    assert check.returncode == 1 and check.stderr.count("has qco 1e-18, not 0") == 2, "the shipped-model run holds qco 0"
    shipped = y_read(log, "the shipped-model run")

    # Only a changed decision fails; a moved level is reported
    listed = (corner, pattern) in pending_rows("test:cell_shipped:", SHIPPED_MISS)
    print(f"{corner}, A = {pattern}, VS edge 0.5 ns, 10 ps: y_read {setting:.4f} V with qco = 0 ({logic_state(setting)}) and "
          f"{shipped:.4f} V with the shipped qco ({logic_state(shipped)}), apart {abs(setting - shipped) * 1000:.1f} mV"
          f"{' (listed miss)' if listed else ''}", flush=True)
    if listed:
        assert logic_state(setting) != logic_state(shipped), "a listed miss now agrees: remove its row from signoff/pending"
    else:
        assert logic_state(setting) == logic_state(shipped)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pattern", PATTERNS)
def test_final_y_against_a_dc_sweep_of_the_gate(loadlines, tmp_path, corner, pattern):
    result = loadlines[corner, pattern]
    assert result.returncode == 0, result.stderr
    match = re.search(r"(?m)^final Y = (\S+) V at VS high = 1.0 V$", result.stdout)
    assert match, f"acslice loadline printed no final Y:\n{result.stdout}"
    predicted = float(match[1])

    # Sweep VS over the whole extracted gate with Y free
    folder = tmp_path / "sweep"
    folder.mkdir()
    (folder / "settings.spice").write_text(corner_settings(corner, VS_HIGH if pattern == "1" else 0))
    (folder / ".spiceinit").write_text(spiceinit())
    shutil.copy(ROOT / "build/extracted/acs_mobile_inv_1.spice", folder)
    shutil.copy(ROOT / "tests/cases/inv_extracted_dc_sweep.sp", folder / "deck.sp")
    log = run_case_deck(folder, "tests/cases/inv_extracted_dc_sweep.sp")
    found = re.findall(r"(?m)^swept_y\s+=\s+(\S+)", log)
    assert len(found) == 1, log
    swept = float(found[0])

    listed = (corner, pattern) in listed_dc_misses()
    print(f"{corner}, A = {pattern}: load line final Y {predicted:.4f} V, DC sweep {swept:.4f} V, "
          f"apart {abs(predicted - swept) * 1000:.1f} mV{' (listed miss)' if listed else ''}", flush=True)
    if listed:
        assert abs(predicted - swept) > 0.010, "a listed miss now agrees: remove its row from signoff/pending"
    else:
        assert abs(predicted - swept) <= 0.010


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pattern", PATTERNS)
@pytest.mark.parametrize("edge", EDGES)
def test_load_line_agrees_with_the_transient(predictions, transients, corner, pattern, edge):
    (predicted, final), (latched, volts) = predictions[corner, pattern], transients[corner, pattern, edge]
    listed = (corner, pattern, edge) in listed_misses()
    final_text = "no final Y" if final is None else f"final Y {final:.4f} V"
    print(f"{corner}, A = {pattern}, VS edge {edge} ns: load line {predicted} ({final_text}), transient {latched} "
          f"(Y {volts:.3f} V){' (listed miss)' if listed else ''}", flush=True)
    if listed:
        assert predicted != latched, "a listed miss now agrees: remove its row from signoff/pending"
    else:
        assert predicted == latched


def driver_subcircuit(cdl):
    """The inverter's driver devices from its CDL, as a subcircuit of Y, VGGD and VSS."""
    lines = [line for line in cdl.splitlines() if line.split()[:1] in (["XMN1D"], ["XMN2D"], ["XQ1D"])]
    assert len(lines) == 3, f"the inverter's CDL does not hold the driver's three devices:\n{cdl}"
    return "\n".join([".SUBCKT inv_driver Y VGGD VSS", *lines, ".ENDS inv_driver", ""])


def test_driver_subcircuit_takes_the_three_driver_devices():
    cdl = (ROOT / "cells/acs_mobile_inv_1.cdl").read_text()
    text = driver_subcircuit(cdl)
    assert text.count("\nX") == 3 and "XMN1L" not in text and "XMA" not in text
    with pytest.raises(AssertionError, match="driver's three devices"):
        driver_subcircuit(cdl.replace("XMN2D", "XMN2Z"))


def test_driver_peak_against_a_second_simulation(tmp_path):
    needs_tools()
    result = run(["loadline", "mobile_inv", "--in", "0", "--corner", "typ"])
    assert result.returncode == 0, result.stderr
    match = re.search(r"(?m)^driver peak = (\S+) uA at Y = (\S+) V$", result.stdout)
    assert match, result.stdout
    peak, at = float(match[1]), float(match[2])

    # Sweep the schematic element alone on the driver's bias, with ngspice's own meas
    folder = tmp_path / "driver"
    folder.mkdir()
    (folder / "models.spice").write_text(model_libraries())
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "driver.cdl").write_text(driver_subcircuit((ROOT / "cells/acs_mobile_inv_1.cdl").read_text()))
    shutil.copy(ROOT / "tests/cases/inv_schematic_driver.sp", folder / "deck.sp")
    print("running ngspice on tests/cases/inv_schematic_driver.sp in", folder, flush=True)
    done = subprocess.run([shutil.which("ngspice"), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    found = dict(re.findall(r"(?m)^schematic_(peak|peak_at)\s+=\s+(\S+)", log))
    assert set(found) == {"peak", "peak_at"}, log
    print(f"schematic driver peak {float(found['peak']) * 1e6:.4g} uA at {float(found['peak_at']):.3f} V", flush=True)
    assert peak == pytest.approx(float(found["peak"]) * 1e6, rel=0.02)
    assert abs(at - float(found["peak_at"])) <= 0.0101


@pytest.mark.parametrize("words, message", [
    (["loadline", "mobile_nand", "--in", "1"], "unknown gate mobile_nand; the gates are mobile_inv"),
    (["loadline", "mobile_inv", "--in", "2"], "--in 2: --in takes one 0 or 1 for each input of mobile_inv (A), such as 1"),
    (["loadline", "mobile_inv", "--in", "10"], "--in 10: --in takes one 0 or 1"),
    (["loadline", "mobile_inv"], "acslice loadline needs --in"),
    (["loadline", "mobile_inv", "--in", "1", "--corner", "nokit"], "unknown corner nokit"),
    (["loadline", "--in", "1"], "acslice loadline takes a gate, such as mobile_inv"),
    (["cell", "mobile_nand", "--corner", "slow"], "unknown gate mobile_nand"),
    (["cell", "mobile_inv", "--corner", "nokit"], "unknown corner nokit"),
    (["cell", "mobile_inv"], "acslice cell needs --corner NAME"),
    (["cell", "mobile_inv", "--corner", "slow", "--edge", "0.3ns"], "--edge 0.3ns: the VS edge is a time in ns"),
    (["cell", "mobile_inv", "--corner", "slow", "--edge", "0"], "--edge 0: the VS edge is a time in ns"),
    (["cell", "mobile_inv", "--corner", "slow", "--edge", " 0.5"], "--edge  0.5: the VS edge is a time in ns"),
    (["cell", "mobile_inv", "--corner", "slow", "--edge", "0x1p-1"], "--edge 0x1p-1: the VS edge is a time in ns"),
    (["cell", "mobile_inv", "--corner", "slow", "--edge", "10.01"], "--edge 10.01: the VS edge is a time in ns"),
    (["cell", "mobile_inv", "--corner", "slow", "--in", "1"], "unknown option --in"),
])
def test_refused_commands_write_nothing(tmp_path, words, message):
    before = project_copy(tmp_path)
    result = run(words, cwd=tmp_path)
    assert result.returncode == 2
    assert message in result.stderr
    assert sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*")) == before, "a refused run wrote files"


@pytest.mark.parametrize("words", [["loadline", "mobile_inv", "--in", "1"], ["cell", "mobile_inv", "--corner", "slow"]])
def test_without_ngspice(tmp_path, words):
    before = project_copy(tmp_path)
    bin_folder = tmp_path.parent / (tmp_path.name + "_bin")
    fake_program(bin_folder, "signoff", "exit 0\n")
    path = path_without("ngspice", bin_folder)
    assert shutil.which("ngspice", path=path) is None
    result = run(words, cwd=tmp_path, env={**os.environ, "PATH": path})
    assert result.returncode == 1
    assert "ngspice is not on PATH" in result.stderr
    assert sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*")) == before


FAKE_EXTRACT = """mkdir -p build/extracted
printf '.subckt acs_mobile_inv_1 A Y VGGD VGGL VS VDD VSS\\nXQ1L VS bl Y VSS npn13g2 nx=1\\nXQ1D Y bd VSS VSS npn13g2 nx=1\\n.ends\\n' \\
    > build/extracted/acs_mobile_inv_1.spice
"""
QCO_TITLE = "echo ' VBIC models (Vertical Bipolar Inter-Company Model)'"
FAKE_Y = "grep -q '^VA A 0 0$' deck.sp && echo 'y_read = 0.95' || echo 'y_read = 0.01'"
FAKE_QCO_RUNS = {
    "no table": ("", "holds no qco table"),
    "shipped qco": (f"{QCO_TITLE}; echo '  model xdut.xq1d:npn13g2_nx_ xdut.xq1l:npn13g2_nx_'; echo '  qco 0 1e-18'",
                    "qco table 1: xdut.xq1l:npn13g2_nx_ has qco 1e-18, not 0"),
    "one value over": (f"{QCO_TITLE}; echo '  model a b c'; echo '  qco 0 0 0'",
                       "qco table 1 lists 3 npn13G2 models, and the netlist has 2"),
    "one value under": (f"{QCO_TITLE}; echo '  model a'; echo '  qco 0'", "qco table 1 lists 1 npn13G2 models, and the netlist has 2"),
    "garbled table": (f"{QCO_TITLE}; echo '  model a b'; echo '  qco 0 O'", "qco of b is no number: O"),
    "wrong altermod path": (f"echo 'Error: no such device or model name xdut.xq1x:npn13g2_nx_vbic'; {QCO_TITLE}; "
                            "echo '  model a b'; echo '  qco 0 0'",
                            "ngspice failed at typ: Error: no such device or model name xdut.xq1x:npn13g2_nx_vbic"),
}


def cell_project_copy(folder):
    """The project's files that acslice cell needs to draw the inverter in folder."""
    project_copy(folder)
    shutil.copy(ROOT / "benches/npn_qco.py", folder / "benches")
    (folder / "tech").mkdir()
    shutil.copy(ROOT / "tech/sg13g2.rules", folder / "tech")
    (folder / "build/devices").mkdir(parents=True)
    for name in ("npn13G2_nx1.gds", "npn13G2_nx1.txt", "npn13G2_nx2.gds", "npn13G2_nx2.txt"):
        shutil.copy(BUILD / "devices" / name, folder / "build/devices")


def test_cell_with_a_good_qco_table_passes(tmp_path):
    needs_tools()
    cell_project_copy(tmp_path)
    bin_folder = tmp_path.parent / (tmp_path.name + "_bin")
    fake_program(bin_folder, "signoff", FAKE_EXTRACT)
    fake_program(bin_folder, "ngspice", f"{FAKE_Y}\n{QCO_TITLE}; echo '  model a b'; echo '  qco 0 0'\n")
    result = run(["cell", "mobile_inv", "--corner", "typ"], cwd=tmp_path, env={**os.environ, "PATH": f"{bin_folder}:{os.environ['PATH']}"})
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build/cell/mobile_inv_typ_0.5ns.txt").exists()


@pytest.mark.parametrize("case", sorted(FAKE_QCO_RUNS))
def test_cell_fails_on_a_bad_qco_table(tmp_path, case):
    needs_tools()
    script, message = FAKE_QCO_RUNS[case]
    cell_project_copy(tmp_path)
    bin_folder = tmp_path.parent / (tmp_path.name + "_bin")
    fake_program(bin_folder, "signoff", FAKE_EXTRACT)
    fake_program(bin_folder, "ngspice", f"{FAKE_Y}\n{script}\n")
    result = run(["cell", "mobile_inv", "--corner", "typ"], cwd=tmp_path, env={**os.environ, "PATH": f"{bin_folder}:{os.environ['PATH']}"})
    assert result.returncode == 1
    assert message in result.stderr
    assert "build/cell/mobile_inv_typ_0.5ns/in0/ngspice.log" in result.stderr
    assert not (tmp_path / "build/cell/mobile_inv_typ_0.5ns.txt").exists(), "a failed run left a truth table"
