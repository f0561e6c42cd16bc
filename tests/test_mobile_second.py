# Second simulations of the inverter's bench figures
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from test_iv import model_libraries, spiceinit


def bench_figures(bench, corner="typ"):
    """The figures that signoff sim prints for one bench at a corner, on the extracted netlist."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    print(f"running signoff sim signoff/acslice.toml {bench} --corner {corner} --samples 0", flush=True)
    done = subprocess.run(["signoff", "sim", "signoff/acslice.toml", bench, "--corner", corner, "--samples", "0"], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)
    text = done.stdout + done.stderr
    # A missed row, such as one that signoff/pending lists, makes signoff sim exit with 1, so the
    # figures line alone is required
    match = re.search(rf"(?m)^{bench} {corner}: (.*)$", text)
    assert match and "Error" not in match[1], text
    return {name: value for name, value in re.findall(r"(\w+)=([-0-9.e+]+)(?:,|$)", match[1])}


def run_case(folder, case, process, hbt):
    """The log of one schematic case deck, run with plain ngspice."""
    (folder / "models.spice").write_text(model_libraries(process, hbt))
    (folder / ".spiceinit").write_text(spiceinit())
    shutil.copy(ROOT / "cells/acs_mobile_inv_1.cdl", folder)
    shutil.copy(ROOT / "tests/cases" / case, folder / "deck.sp")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        pytest.fail("ngspice is not on PATH")
    print(f"running ngspice on tests/cases/{case} in", folder, flush=True)
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "no such device or model name" not in log, "a qco setting missed its npn13G2"
    return log


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """Y and the VS source's peak current of each run of the schematic case at typ."""
    log = run_case(tmp_path_factory.mktemp("swing"), "inv_schematic_swing.sp", "tt", "typ")
    runs = [(float(level), float(y), float(amps)) for _, level, y, amps in
            re.findall(r"(?m)^schematic (\S+) (\S+) (\S+) (\S+)$", log)]
    assert len(runs) == 6, log
    return runs


def test_swing_against_the_schematic(schematic):
    figures = bench_figures("mobile_inv")
    high = min(y for level, y, _ in schematic if level == 0)
    low = max(y for level, y, _ in schematic if level > 0.5)
    print(f"Y high: bench {figures['y_high_least']}, schematic {high:.4f}; "
          f"Y low: bench {figures['y_low_greatest']}, schematic {low:.4f}", flush=True)
    assert abs(float(figures["y_high_least"]) - high) <= 0.1
    assert abs(float(figures["y_low_greatest"]) - low) <= 0.05


def test_peak_current_against_the_vs_source(schematic):
    figures = bench_figures("npn_stress")
    # The VS source carries the load's collector current, shared by its two emitters; the bench's
    # greatest may be the driver's, which runs within a few percent of the load's per emitter
    supply = max(amps for _, _, amps in schematic) * 1e6 / 2
    print(f"collector peak per emitter: bench {figures['ic_per_emitter_greatest']} uA, "
          f"VS source of the schematic over two emitters {supply:.1f} uA", flush=True)
    assert float(figures["ic_per_emitter_greatest"]) == pytest.approx(supply, rel=0.3)


def test_retention_against_a_plain_transient(tmp_path):
    figures = bench_figures("retention", "slow")
    log = run_case(tmp_path, "inv_schematic_retention.sp", "ss", "wcs")
    match = re.search(r"(?m)^schematic_retention_ns = (\S+)$", log)
    assert match, log
    print(f"retention at slow: bench {figures['retention_ns']} ns, plain schematic transient {match[1]} ns", flush=True)
    # The schematic's input has one drain where the layout has three fingers, so the two leak apart;
    # the bound catches a factor of two
    assert float(figures["retention_ns"]) == pytest.approx(float(match[1]), rel=0.4)
