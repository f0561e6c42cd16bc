#!/usr/bin/env python3
# Trials behind the gates' open rows
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

STUDY = pathlib.Path(__file__).resolve().parent
ROOT = STUDY.parent.parent
RUNS = pathlib.Path("/tmp/study-runs/gate_trials")
WORKERS = 4

# MOS process, HBT corner, VDD and temperature of each corner
CORNERS = {"typ": ("tt", "typ", 1.2, 25), "slow": ("ss", "wcs", 1.08, 125), "fast": ("ff", "bcs", 1.32, -40)}
RESULT = re.compile(r"^run with (\S+) ns edges and A B = (\d\d): Y (\S+) V", re.M)


def kit():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return pathlib.Path(root) / "ihp-sg13g2"


def header(corner):
    process, hbt, vdd, temp = CORNERS[corner]
    models = kit() / "libs.tech/ngspice/models"
    return (f".lib {models}/cornerMOSlv.lib mos_{process}\n.lib {models}/cornerMOShv.lib mos_{process}\n"
            f".lib {models}/cornerHBT.lib hbt_{hbt}\n.temp {temp}\n.param vdd={vdd}\n")


def spiceinit():
    folder = kit() / "libs.tech/ngspice/osdi"
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                      *(f"osdi {path}" for path in sorted(folder.glob("*.osdi")))]) + "\n"


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*Error", done.stdout, re.M):
        raise RuntimeError(f"ngspice failed in {folder}")

    # Check qco 0 on every npn13G2 as after every bench run
    check = subprocess.run([sys.executable, str(ROOT / "benches/npn_qco.py"), str(folder), "--deck", "deck.sp",
                            "--log", "ngspice.log"], capture_output=True, text=True)
    if check.returncode != 0:
        raise RuntimeError(f"the qco check failed in {folder}:\n{check.stdout}{check.stderr}")
    return done.stdout


def halved(reads, halves, name):
    """Fail where halving the step moves a level by more than 10 mV, as the rule on transients allows."""
    for key, volts in reads.items():
        if abs(volts - halves[key]) > 0.010:
            raise RuntimeError(f"{name}: {key} reads {volts:.4f} V at 10 ps and {halves[key]:.4f} V at 5 ps")


def element(tag, anode, cathode, bias, nx):
    base = "B" + tag
    return (f"XMN1{tag} {bias} {bias} {base} 0 sg13_hv_nmos w=0.3u l=2u ng=1 m=1\n"
            f"XMN2{tag} {base} {anode} {cathode} 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1\n"
            f"XQ1{tag} {anode} {base} {cathode} 0 npn13G2 Nx={nx}\n")


def majority_trial(case, step="10p"):
    """Y of the schematic inverted majority gate with input A at 1, at a raised VGGL."""
    vggl, corner, width, length = case
    deck = ("Inverted majority gate, one input at 1\n" + header(corner) + ".option gmin=1e-12\n" +
            element("L", "VS", "Y", "VGGL", 2) + element("D", "Y", "0", "VGGD", 1) +
            "".join(f"XM{name} Y {name} 0 0 sg13_lv_nmos w={width}u l={length}u ng=1 m=1\n" for name in "ABC") +
            "VA A 0 1.0\nVB B 0 0\nVC C 0 0\n"
            f"VGGL VGGL 0 {vggl}\nVGGD VGGD 0 1.6\nVVS VS 0 PULSE(0 1.0 0.5n 0.5n 0.5n 100n 200n)\nCY Y 0 6f\n"
            ".control\nforeach npn xq1l xq1d\n  altermod $npn:npn13g2_nx_vbic qco = 0\nend\n"
            f"tran 1p 62n 0 {step}\nmeas tran y_early find v(y) at=3n\nmeas tran y_late find v(y) at=61.99n\n"
            "showmod q : qco\n.endc\n.end\n")
    log = ngspice(RUNS / f"majority_{vggl}_{corner}_{step}", deck)
    early = float(re.search(r"^y_early\s*=\s*(\S+)", log, re.M)[1])
    late = float(re.search(r"^y_late\s*=\s*(\S+)", log, re.M)[1])
    if step == "10p":
        _, early_half, late_half = majority_trial(case, "5p")
        halved({"3 ns": early, "62 ns": late}, {"3 ns": early_half, "62 ns": late_half}, f"majority {case}")
    return case, early, late


def xor2_trial(case, step="10p"):
    """Y of the extracted XOR2 with A and B unequal, as xor2_gate reads it, on a changed netlist."""
    name, change = case
    netlist = (ROOT / "build/extracted/acs_mobile_xor2_1.spice").read_text()
    if change == "no_caps":
        netlist = "\n".join(line for line in netlist.splitlines() if not line.startswith("C"))
    elif change == "wider":
        # Followers from 6 to 12 um and the series pair from 24 to 40 um, finger by finger
        lines = []
        for line in netlist.splitlines():
            if re.match(r"X\d+ (VS A Y|Y B VS) ", line):
                line = line.replace("w=6u", "w=12u")
            elif re.match(r"X\d+ (m A Y|Y A m|m B VSS|VSS B m) ", line):
                line = line.replace("w=6u", "w=10u")
            lines.append(line)
        netlist = "\n".join(lines)
    folder = RUNS / f"xor2_{name}_{step}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "xor2.spice").write_text(netlist + "\n")
    bench = (ROOT / "benches/xor2_gate.sp").read_text().splitlines()
    deck = "\n".join([bench[0], header("typ"), f".include {folder / 'xor2.spice'}",
                      f".include {ROOT / 'build/extracted/acs_mobile_inv_1.spice'}", *bench[1:]]) + "\n"
    deck = deck.replace(".param max_step = 10p", f".param max_step = {step}")
    log = ngspice(folder, deck)
    reads = {(edge, pattern): float(volts) for edge, pattern, volts in RESULT.findall(log)}
    if len(reads) != 8:
        raise RuntimeError(f"{folder}: xor2_gate printed {len(reads)} of its 8 reads")
    if step == "10p":
        halved(reads, xor2_trial(case, "5p")[1], f"xor2 {name}")
    return case, reads


def main():
    parser = argparse.ArgumentParser(description="Schematic and extracted-netlist trials behind the gates' open rows")
    parser.parse_args()
    for needed in ("build/extracted/acs_mobile_xor2_1.spice", "build/extracted/acs_mobile_inv_1.spice"):
        if not (ROOT / needed).exists():
            print(f"gate_trials: {needed} is missing; run acslice cell mobile_xor2 and mobile_inv first", file=sys.stderr)
            return 1

    # Run the raised-VGGL majority trials and the XOR2 netlist trials
    majority_cases = [(vggl, corner, 0.3, 0.5) for vggl in (1.6, 2.0, 2.4) for corner in CORNERS]
    xor2_cases = [("as_extracted", None), ("no_caps", "no_caps"), ("wider", "wider")]
    with concurrent.futures.ProcessPoolExecutor(WORKERS) as pool:
        majority = list(pool.map(majority_trial, majority_cases))
        xor2 = list(pool.map(xor2_trial, xor2_cases))

    print("Every read below moves by at most 10 mV when the step is halved to 5 ps, with qco 0 checked")
    print("Inverted majority gate, schematic, A at 1, 6 fF on Y: Y at 3 ns and at 62 ns")
    for (vggl, corner, width, length), early, late in majority:
        print(f"  VGGL {vggl} V, {corner}, inputs {width}/{length} um: {early:.3f} V, {late:.3f} V")
    print("XOR2, extracted netlist at typ, xor2_gate's read 2 ns after VS is high")
    for (name, _), reads in xor2:
        text = ", ".join(f"{pattern} at {edge} ns {volts:.3f} V" for (edge, pattern), volts in sorted(reads.items())
                         if pattern in ("01", "10"))
        print(f"  {name}: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
