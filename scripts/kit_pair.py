#!/usr/bin/env python3
# Kit inverter and latch beside the MOBILE inverter
import argparse
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import inv_chain  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_LEF = KIT / "lef" / "sg13g2_stdcell.lef"
KIT_LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
MOBILE_LEF = pathlib.Path(__file__).resolve().parent.parent / "cells" / "acs_mobile_inv_1.lef"
INVERTER = "sg13g2_inv_1"
LATCH = "sg13g2_dlhq_1"
MOBILE = "acs_mobile_inv_1"

TOKEN = re.compile(r'/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+|\s+', re.S)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class KitError(Exception):
    pass


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.groups = []

    def attribute(self, name):
        if name not in self.attributes:
            raise KitError(f"{self.kind} ({', '.join(self.arguments)}) has no {name}")
        return self.attributes[name]

    def children(self, kind, argument=None):
        return [group for group in self.groups
                if group.kind == kind and (argument is None or group.arguments[:1] == [argument])]


def tokens(text):
    for match in TOKEN.finditer(text):
        word = match.group(0)
        if word.isspace() or word.startswith("/*") or word == "\\\n":
            continue
        yield word[1:-1] if word.startswith('"') else word
    if sum(len(match.group(0)) for match in TOKEN.finditer(text)) != len(text):
        raise KitError("the Liberty text holds characters no token covers")


def parse_statements(stream, group, closing):
    """Fill group with the attributes and groups up to its closing brace."""
    while True:
        word = next(stream, None)
        if word is None:
            if closing:
                raise KitError(f"the Liberty text ends inside {group.kind}")
            return group
        if word == "}":
            if not closing:
                raise KitError("a closing brace with no group open")
            return group
        separator = next(stream, None)
        if separator == ":":
            value = next(stream, None)
            if next(stream, None) != ";":
                raise KitError(f"attribute {word} does not end in a semicolon")
            group.attributes[word] = value
        elif separator == "(":
            arguments = []
            for item in stream:
                if item == ")":
                    break
                if item != ",":
                    arguments.append(item)
            else:
                raise KitError(f"{word} ( is not closed")
            after = next(stream, None)
            if after == "{":
                group.groups.append(parse_statements(stream, Group(word, arguments), True))
            elif after == ";":
                group.attributes[word] = arguments
            else:
                raise KitError(f"{word} (...) is followed by {after}")
        else:
            raise KitError(f"unparsed Liberty statement at {word} {separator}")


def liberty(text):
    return parse_statements(iter(list(tokens(text))), Group("file", []), False)


def cell_of(tree, name):
    cells = [cell for library in tree.children("library") for cell in library.children("cell", name)]
    if len(cells) != 1:
        raise KitError(f"the Liberty holds {len(cells)} cells named {name}")
    return cells[0]


def number(text, what):
    if not NUMBER.fullmatch(text.strip()):
        raise KitError(f"{what} is no number: {text}")
    return float(text)


def first_entry(table, what):
    """The entry at the first index of every axis: the least transition and the least load."""
    values = table.attribute("values")
    if not values:
        raise KitError(f"{what} has no values")
    return number(values[0].split(",")[0], what)


def power_group(cell, pin, related=None):
    """The pin's internal_power group for the related pin, the one without a when condition."""
    pins = cell.children("pin", pin)
    if len(pins) != 1:
        raise KitError(f"{cell.arguments[0]} has {len(pins)} pins named {pin}")
    found = [group for group in pins[0].children("internal_power")
             if group.attributes.get("related_pin") == related and "when" not in group.attributes]
    if len(found) != 1:
        raise KitError(f"pin {pin} of {cell.arguments[0]} has {len(found)} internal_power groups "
                       f"without a condition for related pin {related}")
    return found[0]


def edge_energies(cell, pin, related=None):
    """Rise and fall energy of one internal_power group, in pJ."""
    group = power_group(cell, pin, related)
    energies = []
    for kind in ("rise_power", "fall_power"):
        tables = group.children(kind)
        if len(tables) != 1:
            raise KitError(f"pin {pin} of {cell.arguments[0]} has {len(tables)} {kind} tables")
        energies.append(first_entry(tables[0], f"{kind} of pin {pin} of {cell.arguments[0]}"))
    return energies


def capacitance(cell, pin):
    pins = cell.children("pin", pin)
    if len(pins) != 1:
        raise KitError(f"{cell.arguments[0]} has {len(pins)} pins named {pin}")
    return number(pins[0].attribute("capacitance"), f"capacitance of pin {pin} of {cell.arguments[0]}")


def area(lef_text, name):
    """Width times height of a LEF macro, in um^2."""
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", lef_text, re.M | re.S)
    if not macro:
        raise KitError(f"the LEF holds no macro {name}")
    size = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if len(size) != 1:
        raise KitError(f"macro {name} states {len(size)} sizes")
    return number(size[0][0], f"width of {name}") * number(size[0][1], f"height of {name}")


def change_share(bits):
    """Share of bits that differ from the bit before."""
    if len(bits) < 2:
        raise KitError("a share of changes needs two bits or more")
    return sum(first != second for first, second in zip(bits, bits[1:])) / (len(bits) - 1)


def pair_energy(tree, share):
    """Energy per bit of the kit's inverter and latch, in fJ, and its parts.

    Every bit, the latch's GATE rises and falls with Q unchanged, and the clock charges the GATE pin.
    On a changed bit the inverter switches, Q follows D through the open latch, and the inverter's
    output and Q charge or discharge the next pin of the pair.
    """
    library = tree.children("library")
    if len(library) != 1:
        raise KitError(f"the Liberty holds {len(library)} libraries")
    volts = number(library[0].attribute("nom_voltage"), "nom_voltage")
    inverter = cell_of(tree, INVERTER)
    latch = cell_of(tree, LATCH)

    clock = sum(edge_energies(latch, "GATE")) + capacitance(latch, "GATE") * volts ** 2
    switched = (sum(edge_energies(inverter, "Y", "A")) / 2 + sum(edge_energies(latch, "Q", "D")) / 2
                + (capacitance(latch, "D") + capacitance(inverter, "A")) * volts ** 2 / 2)
    parts = {"clock_fj": clock * 1e3, "change_fj": switched * 1e3}
    return (clock + share * switched) * 1e3, parts


def read(path):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}")


def main():
    parser = argparse.ArgumentParser(description="Area and energy per bit of the kit's inverter and latch")
    parser.add_argument("--lef", default=str(KIT_LEF), help="the kit's cell LEF")
    parser.add_argument("--liberty", default=str(KIT_LIBERTY), help="the kit's typical Liberty")
    parser.add_argument("--mobile-lef", default=str(MOBILE_LEF), help="the MOBILE inverter's LEF")
    arguments = parser.parse_args()

    try:
        print(f"kit_pair: reading {arguments.lef} and {arguments.mobile_lef}", flush=True)
        kit_lef = read(arguments.lef)
        areas = {name: area(kit_lef, name) for name in (INVERTER, LATCH)}
        areas[MOBILE] = area(read(arguments.mobile_lef), MOBILE)
        print(f"kit_pair: reading {arguments.liberty}", flush=True)
        share = change_share(inv_chain.prbs7())
        energy, parts = pair_energy(liberty(read(arguments.liberty)), share)
    except KitError as error:
        print(f"kit_pair: {error}", file=sys.stderr)
        print("kit_pair: FAILED", file=sys.stderr)
        return 1

    for name, value in areas.items():
        print(f"{name}_area_um2 = {value:.6g}")
    print(f"kit_pair_area_um2 = {areas[INVERTER] + areas[LATCH]:.6g}")
    print(f"change_share = {share:.6g}")
    for name, value in parts.items():
        print(f"kit_pair_{name} = {value:.6g}")
    print(f"kit_pair_energy_fj = {energy:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
