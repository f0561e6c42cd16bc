#!/usr/bin/env python3
# Four-phase chain figures
import argparse
import os
import pathlib
import re
import sys

POLYNOMIAL = "x^7 + x^6 + 1"
SEED = 0b1011010
BIT_COUNT = 20
STAGES = 4
SOURCES = ("vs", "vggl", "vggd")

# Print twice the longest period when none passes, so that the row misses any limit the list holds
NONE_PASSES = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PERIODS = re.compile(r"^chain periods_s((?:\s+\S+)+)\s*$")
BITS = re.compile(r"^chain bits((?:\s+\S+)+)\s*$")
LEVELS = re.compile(r"^chain levels\s+(\S+)\s+(\S+)\s*$")
SHORTEST = re.compile(r"^chain shortest_s\s+(\S+)\s*$")
READ = re.compile(r"^chain read period_ns (\S+) bit (\S+) stage (\S+) y (\S+)\s*$")
ENERGY = re.compile(r"^chain energy period_ns (\S+) stage (\S+) source (\S+) joules (\S+)\s*$")
WRONG = re.compile(r"^chain wrong period_ns (\S+) bits (\S+)\s*$")
SHORT = re.compile(r"^chain short period_ns (\S+)")
DONE = re.compile(r"^chain done\s*$")


class ChainError(Exception):
    pass


def prbs7(seed=SEED, count=BIT_COUNT):
    """Bits of x^7 + x^6 + 1, taken from register stage 7, with stage 7 xor stage 6 fed back to stage 1."""
    if not 0 < seed < 128:
        raise ValueError(f"a PRBS7 seed is 1 to 127, not {seed}")
    register = seed
    bits = []
    for _ in range(count):
        bits.append(register >> 6 & 1)
        feedback = (register >> 6 ^ register >> 5) & 1
        register = (register << 1 | feedback) & 0x7F
    return bits


def source_lines(bits):
    """The deck's input source for the bits, each change in the middle of phase 0's low time."""
    level = ["0", "{a_high}"]
    lines = [f"VA A 0 PWL(0 {level[bits[0]]}"]
    for index in range(1, len(bits)):
        at = f"start + {index - 0.25:g} * period"
        lines.append(f"+ {{{at} - edge / 2}} {level[bits[index - 1]]} {{{at} + edge / 2}} {level[bits[index]]}")
    lines[-1] += ")"
    return lines


def compose_line(bits):
    return "compose bits values " + " ".join(str(bit) for bit in bits)


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ChainError(f"{what} is no number: {text}")
    return float(text)


def whole(text, what):
    value = number(text, what)
    if value != int(value):
        raise ChainError(f"{what} is not a whole number: {text}")
    return int(value)


def parse(lines):
    """The chain's lines of an ngspice log, as a dictionary of what the deck stated and measured."""
    run = {"periods": None, "bits": None, "levels": None, "shortest": None, "reads": {}, "energies": {},
           "wrong": {}, "done": False}
    for line in lines:
        line = line.strip()
        if not line.startswith("chain "):
            continue
        if match := PERIODS.match(line):
            run["periods"] = [round(number(word, "a period") * 1e9, 6) for word in match[1].split()]
        elif match := BITS.match(line):
            run["bits"] = [whole(word, "a bit") for word in match[1].split()]
            if any(bit not in (0, 1) for bit in run["bits"]):
                raise ChainError(f"a bit is neither 0 nor 1: {line}")
        elif match := LEVELS.match(line):
            run["levels"] = (number(match[1], "the 0 level"), number(match[2], "the 1 level"))
        elif match := SHORTEST.match(line):
            run["shortest"] = round(number(match[1], "the shortest period") * 1e9, 6)
        elif match := READ.match(line):
            key = (number(match[1], "a period"), whole(match[2], "a bit"), whole(match[3], "a stage"))
            if key in run["reads"]:
                raise ChainError(f"a second read of period {key[0]:g} ns, bit {key[1]}, stage {key[2]}")
            if match[4] == "missing":
                raise ChainError(f"Y of stage {key[2]} was not read at bit {key[1]} of the {key[0]:g} ns period")
            run["reads"][key] = number(match[4], "a read")
        elif match := ENERGY.match(line):
            key = (number(match[1], "a period"), whole(match[2], "a stage"), match[3])
            if key in run["energies"]:
                raise ChainError(f"a second energy of period {key[0]:g} ns, stage {key[1]}, source {key[2]}")
            if match[4] == "missing":
                raise ChainError(f"the {key[2]} energy of stage {key[1]} was not measured at the {key[0]:g} ns period")
            run["energies"][key] = number(match[4], "an energy")
        elif match := WRONG.match(line):
            run["wrong"][number(match[1], "a period")] = whole(match[2], "a count of wrong bits")
        elif match := SHORT.match(line):
            raise ChainError(f"the transient at the {match[1]} ns period ended early: {line}")
        elif DONE.match(line):
            run["done"] = True
        elif not line.startswith("chain:"):
            raise ChainError(f"unparsed chain line: {line}")

    for name, what in (("periods", "period list"), ("bits", "bits"), ("levels", "read levels"),
                       ("shortest", "shortest period")):
        if run[name] is None or run[name] == []:
            raise ChainError(f"the log states no {what}")
    if run["shortest"] <= 0:
        raise ChainError(f"the shortest period is not positive: {run['shortest']:g} ns")

    # Drop the periods below the shortest one, which the deck does not try
    run["periods"] = [period for period in run["periods"] if period >= run["shortest"] * 0.999]
    if not run["periods"]:
        raise ChainError(f"no period of the list is {run['shortest']:g} ns or longer")
    if not run["done"]:
        raise ChainError("the deck did not reach its end")
    return run


def right(value, expected, levels):
    level_0, level_1 = levels
    return value >= level_1 if expected else value <= level_0


def wrong_bits(run, period):
    """Bits of which at least one stage read a level that is not valid or not the expected one."""
    count = 0
    for index, bit in enumerate(run["bits"]):
        for stage in range(STAGES):
            key = (period, index, stage)
            if key not in run["reads"]:
                raise ChainError(f"no read of stage {stage} at bit {index} of the {period:g} ns period")
            expected = bit if stage % 2 else 1 - bit
            if not right(run["reads"][key], expected, run["levels"]):
                count += 1
                break
    return count


def energy_per_bit(run, period, source):
    """Energy of one source per bit and stage, in fJ, over the four chain stages only."""
    total = 0.0
    for stage in range(STAGES):
        key = (period, stage, source)
        if key not in run["energies"]:
            raise ChainError(f"no {source} energy of stage {stage} at the {period:g} ns period")
        total += run["energies"][key]
    return total / len(run["bits"]) / STAGES * 1e15


def figure_name(period):
    text = f"{period:g}".replace(".", "p")
    return f"wrong_bits_{text}ns"


def figures(run):
    """Name and value of each figure, and the notes to print beside them."""
    periods = run["periods"]
    tried = [period for period in periods if any(key[0] == period for key in run["reads"])]
    if tried != periods[:len(tried)]:
        raise ChainError(f"the periods read, {tried}, are not the start of the list {periods}")
    if not tried:
        raise ChainError("no period was read")
    for period, _, stage in run["reads"]:
        if period not in periods or not 0 <= stage < STAGES:
            raise ChainError(f"a read of stage {stage} at {period:g} ns is outside the chain or the list")
    for period, stage, source in run["energies"]:
        if period not in tried or not 0 <= stage < STAGES or source not in SOURCES:
            raise ChainError(f"an energy of stage {stage}, source {source} at {period:g} ns is outside the chain")

    # Count the wrong bits of each period, and hold each count against the deck's own
    found = []
    notes = []
    for period in tried:
        count = wrong_bits(run, period)
        if period not in run["wrong"]:
            raise ChainError(f"the deck printed no count of wrong bits at the {period:g} ns period")
        if run["wrong"][period] != count:
            raise ChainError(f"the deck counted {run['wrong'][period]} wrong bits at the {period:g} ns period, "
                             f"and the reads give {count}")
        found.append((figure_name(period), count))

    # Stop at the first failing period, which the deck must have stopped at too
    counts = dict(found)
    failing = [period for period in tried if counts[figure_name(period)] > 0]
    if failing and failing[0] != tried[-1]:
        raise ChainError(f"the deck ran past the failing {failing[0]:g} ns period")
    if not failing and tried != periods:
        raise ChainError(f"the deck stopped at the passing {tried[-1]:g} ns period")
    passing = tried[:-1] if failing else tried
    if not passing:
        found.append(("period_ns", NONE_PASSES * periods[0]))
        notes.append(f"no period passes, the longest ({periods[0]:g} ns) included; no energy is printed")
        return found, notes
    shortest = passing[-1]
    if shortest == periods[-1]:
        notes.append(f"the shortest period of the list, {shortest:g} ns, passes; a shorter one may too")
    found.append(("period_ns", shortest))
    for source in SOURCES:
        found.append((f"energy_{source}_fj", energy_per_bit(run, shortest, source)))
    return found, notes


def report(log):
    try:
        lines = pathlib.Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        raise ChainError(f"cannot read {log}: {error.strerror}")
    run = parse(lines)
    return figures(run)


def main():
    parser = argparse.ArgumentParser(description="Figures of the four-phase chain bench, or its PRBS")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--log", default="run.log", help="the ngspice log, in the folder")
    parser.add_argument("--source", action="store_true", help="print the deck's input source and bits")
    arguments = parser.parse_args()

    if arguments.source:
        bits = prbs7()
        print(f"* PRBS7, {POLYNOMIAL} from seed {SEED:07b}, first {BIT_COUNT} bits")
        print("\n".join(source_lines(bits)))
        print(compose_line(bits))
        return 0

    if not arguments.folder:
        print("inv_chain: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = pathlib.Path(arguments.folder) / arguments.log
    print(f"inv_chain: reading {log}")
    try:
        found, notes = report(log)
    except ChainError as error:
        print(f"inv_chain: {error}", file=sys.stderr)
        print("inv_chain: FAILED", file=sys.stderr)
        return 1
    for note in notes:
        print(f"inv_chain: {note}")
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
