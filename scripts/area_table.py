#!/usr/bin/env python3
# Cell area table
import argparse
import os
import pathlib
import re
import shlex
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_CDL = KIT / "cdl" / "sg13g2_stdcell.cdl"
KIT_LEF = KIT / "lef" / "sg13g2_stdcell.lef"

# The kit's CDL gives w as the width over all fingers: the model card in
# libs.tech/ngspice/models/sg13g2_moslv_mod.lib divides w by ng for each finger.
# A device's width is therefore w times m, and ng is not applied again.
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
NPN_MODEL = "npn13G2"

# Default le of the kit's npn13G2 PCell (libs.tech/klayout/python/sg13g2_pycell_lib/ihp/npn13G2_code.py)
EMITTER_LENGTH_UM = 0.9
EMITTER_WIDTH_UM = 0.07

FUNCTIONS = {
    "acs_ndr_1": "NDR element",
    "acs_mobile_inv_1": "Clocked inverter",
    "acs_mobile_xor2_1": "Clocked XOR2",
    "acs_mobile_nmaj3_1": "Clocked inverted majority of 3",
    "sg13g2_xor2_1": "XOR2",
    "sg13g2_a22oi_1+sg13g2_or2_1": "Inverted majority of 3",
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", re.I)
LEF_SIZE = re.compile(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;")

NOTE = f"""\
The sum of device widths is the area measure of Núñez et al., "Efficient Realization of
MOS-NDR Threshold Logic Gates". Every MOS transistor adds its total gate width (w × m) as
the cell's CDL states it. In the kit's CDL, w is the width over all fingers and ng does not
enter. A bipolar has no channel width, so every npn13G2 adds {EMITTER_LENGTH_UM:g} um for each
emitter (Nx), which is the emitter length. The emitter is {EMITTER_WIDTH_UM:g} um by
{EMITTER_LENGTH_UM:g} um, the defaults of the kit's npn13G2 PCell
(ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/ihp/npn13G2_code.py).

The drawn box is the SIZE of the cell's LEF macro. A row that joins two cells with + gives
the sums of both cells.
"""


class AreaError(Exception):
    pass


class Cell:
    def __init__(self, name):
        self.name = name
        self.devices = 0
        self.bipolars = 0
        self.width = 0.0
        self.boxes = []

    @property
    def area(self):
        return sum(width * height for width, height in self.boxes)


def spice_value(text, where):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise AreaError(f"{where}: cannot read the value {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_text(path):
    try:
        return pathlib.Path(path).read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise AreaError(f"{path}: no such file")
    except OSError as error:
        raise AreaError(f"{path}: {error.strerror}")


def subckt_lines(path, name):
    """The numbered device lines of one subcircuit, with continuations joined."""
    lines = read_text(path)
    start = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == name:
            start = number
            break
    if start is None:
        raise AreaError(f"{path}: no .SUBCKT {name}")

    body = []
    for number in range(start + 1, len(lines) + 1):
        line = lines[number - 1].strip()
        if line.upper().startswith(".ENDS"):
            return body
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not body:
                raise AreaError(f"{path}:{number}: continuation without a device line")
            body[-1] = (body[-1][0], body[-1][1] + " " + line[1:])
        else:
            body.append((number, line))
    raise AreaError(f"{path}:{start}: .SUBCKT {name} has no .ENDS")


def add_devices(cell, path):
    for number, line in subckt_lines(path, cell.name):
        where = f"{path}:{number}"
        words = line.split()
        parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1] if plain else ""
        multiplier = spice_value(parameters.get("m", "1"), where)

        if model in MOS_MODELS:
            if "w" not in parameters:
                raise AreaError(f"{where}: {words[0]} has no w")
            cell.width += spice_value(parameters["w"], where) * 1e6 * multiplier
        elif model == NPN_MODEL:
            emitters = spice_value(parameters.get("nx", "1"), where)
            cell.width += EMITTER_LENGTH_UM * emitters * multiplier
            cell.bipolars += 1
        else:
            raise AreaError(f"{where}: cannot classify {words[0]} (model {model or 'missing'})")
        cell.devices += 1


def add_box(cell, path):
    lines = read_text(path)
    inside = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:2] == ["MACRO", cell.name]:
            inside = number
        elif inside and words[:2] == ["END", cell.name]:
            raise AreaError(f"{path}:{number}: MACRO {cell.name} has no SIZE")
        elif inside and words[:1] == ["SIZE"]:
            match = LEF_SIZE.fullmatch(line.strip())
            try:
                width, height = float(match.group(1)), float(match.group(2))
            except (AttributeError, ValueError):
                raise AreaError(f"{path}:{number}: cannot read {line.strip()!r}")
            cell.boxes.append((width, height))
            return
    if inside:
        raise AreaError(f"{path}:{inside}: MACRO {cell.name} has no END")
    raise AreaError(f"{path}: no MACRO {cell.name}")


def read_cell(name, cdl, lef, row):
    cell = Cell(name)
    add_devices(cell, cdl)
    add_box(cell, lef)
    width, height = cell.boxes[0]
    print(f"area_table: read {name}: {cell.devices} devices ({cell.bipolars} npn13G2), "
          f"{cell.width:.2f} um of width, {width:g} x {height:g} um", file=sys.stderr)
    row.devices += cell.devices
    row.bipolars += cell.bipolars
    row.width += cell.width
    row.boxes += cell.boxes


def table(rows, command):
    lines = [f".. Generated by scripts/area_table.py: {command}", ""]
    lines += [".. list-table:: Cell area by device width and by drawn box", "   :header-rows: 1", ""]
    header = ["Cell", "Function", "Devices", "Sum of device widths (um)", "Drawn box (um × um)", "Area (um2)"]
    body = [header]
    for row in rows:
        boxes = " + ".join(f"{width:.2f} × {height:.2f}" for width, height in row.boxes)
        body.append([
            row.name.replace("+", " + "),
            FUNCTIONS.get(row.name, ""),
            f"{row.devices} ({row.bipolars} npn13G2)",
            f"{row.width:.2f}",
            boxes,
            f"{row.area:.2f}",
        ])
    for entries in body:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    return "\n".join(lines + ["", NOTE])


def main():
    parser = argparse.ArgumentParser(description="Compare MOBILE gate cells with the kit's cells by area.")
    parser.add_argument("--cells", nargs="*", default=[], help="project cells, read from CELL.cdl and CELL.lef")
    parser.add_argument("--kit", nargs="*", default=[], help="kit cells, A+B for a group of cells")
    parser.add_argument("--cell-dir", type=pathlib.Path, default=ROOT / "cells")
    parser.add_argument("--kit-cdl", type=pathlib.Path, default=KIT_CDL)
    parser.add_argument("--kit-lef", type=pathlib.Path, default=KIT_LEF)
    parser.add_argument("-o", "--output", type=pathlib.Path, help="rst file to write, else standard output")
    arguments = parser.parse_args()
    if not arguments.cells and not arguments.kit:
        parser.error("name at least one cell with --cells or --kit")

    # Read every cell and kit group
    rows = []
    try:
        for name in arguments.cells:
            row = Cell(name)
            read_cell(name, arguments.cell_dir / f"{name}.cdl", arguments.cell_dir / f"{name}.lef", row)
            rows.append(row)
        for group in arguments.kit:
            row = Cell(group)
            for name in group.split("+"):
                read_cell(name, arguments.kit_cdl, arguments.kit_lef, row)
            rows.append(row)
    except AreaError as error:
        print(f"area_table: {error}", file=sys.stderr)
        return 1

    # Write the table
    command = shlex.join(["python3", sys.argv[0]] + sys.argv[1:])
    text = table(rows, command)
    if arguments.output:
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(text, encoding="utf-8")
        print(f"area_table: wrote {arguments.output}", file=sys.stderr)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
