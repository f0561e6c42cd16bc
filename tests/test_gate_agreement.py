# Load line against transient on XOR2 and NMAJ3
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from test_gate_commands import needs_tools, pending_rows
from test_iv import run

CORNERS = ["typ", "slow", "fast"]
# The slowest and the fastest VS edge the library states, in ns
EDGES = ["0.5", "1"]
GATES = {"mobile_xor2": 2, "mobile_nmaj3": 3}
MISS = re.compile(r"^test:loadline:(mobile_xor2|mobile_nmaj3)/(\w+)/in([01]+)/edge([0-9.]+)\s+listed miss: ")


def patterns(gate):
    width = GATES[gate]
    return [format(bits, f"0{width}b") for bits in range(2 ** width)]


def cases():
    return [(gate, corner, pattern, edge) for gate in GATES for corner in CORNERS for pattern in patterns(gate)
            for edge in EDGES]


def listed_misses():
    return pending_rows("test:loadline:mobile_xor2/", MISS) | pending_rows("test:loadline:mobile_nmaj3/", MISS)


def prediction(gate, text):
    """The state that acslice loadline predicted, or None where it found no crossing."""
    match = re.search(rf"(?m)^predicted Y = ([01X]), {gate} gives ([01])$", text)
    assert match, f"acslice loadline printed no prediction:\n{text}"
    return match[1]


def table_states(gate, text):
    """{pattern: (state, Y)} from the truth table of acslice cell."""
    width = GATES[gate]
    rows = re.findall(rf"(?m)^((?:[01]  ){{{width}}})(-?\d+\.\d{{3}}) +([01X]) +([01])$", text)
    assert len(rows) == 2 ** width, f"acslice cell printed no {2 ** width}-row table:\n{text}"
    return {levels.replace(" ", ""): (state, float(volts)) for levels, volts, state, _ in rows}


def gate_predictions(gate):
    found = {}
    for corner in CORNERS:
        for pattern in patterns(gate):
            result = run(["loadline", gate, "--in", pattern, "--corner", corner])
            if result.returncode == 1 and "acslice: no crossing at VS" in result.stderr:
                found[gate, corner, pattern] = "no prediction"
                continue
            assert result.returncode == 0, result.stderr
            found[gate, corner, pattern] = prediction(gate, result.stdout)
    return found


def gate_transients(gate):
    found = {}
    for corner in CORNERS:
        for edge in EDGES:
            result = run(["cell", gate, "--corner", corner, "--edge", edge])
            assert result.returncode in (0, 1), result.stderr
            for pattern, read in table_states(gate, result.stdout).items():
                found[gate, corner, pattern, edge] = read
    return found


def each_gate(work):
    """work for every gate, the gates side by side. Runs of one gate share its extracted netlist,
    so they stay in turn."""
    found = {}
    with ThreadPoolExecutor(max_workers=len(GATES)) as pool:
        for part in pool.map(work, GATES):
            found.update(part)
    return found


@pytest.fixture(scope="module")
def predictions():
    needs_tools()
    return each_gate(gate_predictions)


@pytest.fixture(scope="module")
def transients():
    needs_tools()
    return each_gate(gate_transients)


def test_listed_misses_are_cases_of_the_set():
    for case in listed_misses():
        assert case in cases(), case


@pytest.mark.parametrize("gate, corner, pattern, edge", cases())
def test_load_line_agrees_with_the_transient(predictions, transients, gate, corner, pattern, edge):
    predicted = predictions[gate, corner, pattern]
    latched, volts = transients[gate, corner, pattern, edge]
    listed = (gate, corner, pattern, edge) in listed_misses()
    print(f"{gate} at {corner}, inputs {pattern}, VS edge {edge} ns: load line {predicted}, transient {latched} "
          f"(Y {volts:.3f} V){' (listed miss)' if listed else ''}", flush=True)
    if listed:
        assert predicted != latched, "a listed miss now agrees: remove its row from signoff/pending"
    else:
        assert predicted == latched
