# NDR I-V bench decks
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
STEP = 0.002
CURRENTS = {"ip", "bias_high", "ip_per_emitter_high_bias", "ip_least", "ip_greatest"}
ELEMENT_PORTS = "A K VGGD VGGL VS VDD VSS"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def array_ports():
    netlist = (ROOT / "cells" / "acs_ndr_1_array.cdl").read_text()
    match = re.search(r"^\.SUBCKT acs_ndr_1_array (.*)$", netlist, re.M)
    assert match, "cells/acs_ndr_1_array.cdl has no acs_ndr_1_array"
    return match.group(1)


def wrapper(cell, ports, model):
    return f".subckt {cell} {ports}\nXCASE {ports} {model}\n.ends\n"


def element(model):
    return (CASES / "bench_ndr_curves.sp").read_text() + wrapper("acs_ndr_1", ELEMENT_PORTS, model)


def array(model):
    library = (CASES / "bench_ndr_curves.sp").read_text() + (CASES / "bench_ndr_arrays.sp").read_text()
    return library + wrapper("acs_ndr_1_array", array_ports(), model)


def simulate(tmp_path, bench, cell, text=None):
    """Run a bench deck, or text in its place, on a behavioural cell."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    # Assemble the deck as the sign-off tool does, with the cell in place of the kit
    if text is None:
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
    body = text.split("\n", 1)[1]
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{bench} on a behavioural cell\n.param vdd=1.2\n{cell}\n{body}")

    print("running ngspice -b", deck)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)

    # Collect the name = number lines
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    print("figures:", figures)
    return result, figures


def simulate_cleanly(tmp_path, bench, cell):
    result, figures = simulate(tmp_path, bench, cell)
    assert result.returncode == 0, result.stdout + result.stderr
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    assert errors == [], "\n".join(errors)
    return figures


def check(figures, expected):
    for name, value in expected.items():
        print(f"checking {name} = {value}")
        assert name in figures, f"{name} is not printed"
        if name == "elements":
            assert figures[name] == value, name
        elif name in CURRENTS:
            assert figures[name] == pytest.approx(value, rel=0.01), name
        else:
            assert figures[name] == pytest.approx(value, abs=STEP), name


def check_absent(figures, names):
    for name in names:
        print(f"checking that {name} is not printed")
        assert name not in figures, f"{name} = {figures[name]} is printed"


PRINTED = {
    "clean lambda": ("bench_clean", {
        "ip": 50, "vp": 0.3, "vv": 0.6, "vs_below": 0.4, "vs_above": 0.2, "bias_high": 35,
        "ip_per_emitter_high_bias": 50 * 1.65 / 1.6, "vs_high": 1.0, "vggd": 1.6, "bias_headroom": 0.9 * 3.3 - 1.6}),
    "greater peak first": ("bench_greater_first", {"ip": 50, "vp": 0.2, "vv": 0.6}),
    "greater peak second": ("bench_greater_second", {"ip": 50, "vp": 0.35, "vv": 0.6}),
    "bias step at the VS high level": ("bench_bias_step", {"bias_high": 40}),
}


@pytest.mark.parametrize("case", sorted(PRINTED))
def test_ndr_iv_figures(tmp_path, case):
    model, expected = PRINTED[case]
    figures = simulate_cleanly(tmp_path, "ndr_iv", element(model))
    check(figures, expected)


@pytest.mark.parametrize("model", ["bench_rising", "bench_falling", "bench_plateau"])
def test_ndr_iv_without_peak(tmp_path, model):
    figures = simulate_cleanly(tmp_path, "ndr_iv", element(model))
    check_absent(figures, ["ip", "vp", "vv", "vs_below", "vs_above", "ip_per_emitter_high_bias"])
    check(figures, {"bias_high": 35})


def test_ndr_iv_without_valley(tmp_path):
    figures = simulate_cleanly(tmp_path, "ndr_iv", element("bench_no_valley"))
    check(figures, {"ip": 50, "vp": 0.3, "vs_below": 0.4})
    check_absent(figures, ["vv", "vs_above"])


WINDOW = {
    "peak inside": ("bench_peak_inside", "vs_below", 2 * STEP),
    "peak outside": ("bench_peak_outside", "vs_below", -2 * STEP),
    "valley inside": ("bench_valley_inside", "vs_above", 2 * STEP),
    "valley outside": ("bench_valley_outside", "vs_above", -2 * STEP),
}


@pytest.mark.parametrize("case", sorted(WINDOW))
def test_ndr_iv_window_edge(tmp_path, case):
    model, name, margin = WINDOW[case]
    figures = simulate_cleanly(tmp_path, "ndr_iv", element(model))
    print(f"checking {name} = {margin}")
    assert name in figures, f"{name} is not printed"
    assert (figures[name] > 0) == (margin > 0), f"{name} = {figures[name]}"
    assert figures[name] == pytest.approx(margin, abs=STEP / 2)


ARRAY = {
    "least Ip first": "bench_array_least_first",
    "least Ip last": "bench_array_least_last",
}


@pytest.mark.parametrize("case", sorted(ARRAY))
def test_ndr_array_iv_figures(tmp_path, case):
    figures = simulate_cleanly(tmp_path, "ndr_array_iv", array(ARRAY[case]))
    check(figures, {"elements": 15, "ip_least": 20, "ip_greatest": 80,
                    "vs_below_least": 1.0 - 2 * 0.34, "vs_above_least": 2 * 0.56 - 1.0})


ARRAY_FIGURES = ["ip_least", "ip_greatest", "vs_below_least", "vs_above_least"]


def test_ndr_array_iv_element_without_peak(tmp_path):
    figures = simulate_cleanly(tmp_path, "ndr_array_iv", array("bench_array_no_peak"))
    check(figures, {"elements": 14})
    check_absent(figures, ARRAY_FIGURES)


def test_ndr_array_iv_element_without_valley(tmp_path):
    figures = simulate_cleanly(tmp_path, "ndr_array_iv", array("bench_array_no_valley"))
    check(figures, {"elements": 14})
    check_absent(figures, ARRAY_FIGURES)


@pytest.mark.parametrize("bench, figure", [("ndr_iv", "ip"), ("ndr_array_iv", "ip_least")])
def test_missing_cell(tmp_path, bench, figure):
    result, figures = simulate(tmp_path, bench, "")
    print("ngspice exit status", result.returncode)
    print(result.stderr.strip())
    assert not re.search(rf"^\s*{figure}\s*=", result.stdout, re.M), result.stdout
    check_absent(figures, [figure])
