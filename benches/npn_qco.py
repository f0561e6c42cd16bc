#!/usr/bin/env python3
# npn13G2 qco check of a bench run
import argparse
import os
import pathlib
import re
import sys

DEVICE = "npn13g2"
HEADER = re.compile(r"^\s*VBIC models\b")
MODELS = re.compile(r"^\s*model\s+(.*\S)\s*$")
QCO = re.compile(r"^\s*qco\s+(.*\S)\s*$")
ERROR = re.compile(r"\berror\s*:|^\s*error on line\b", re.I)
FAILED_MEASURE = re.compile(r"^\s*error:\s*measure\s+(\S+)", re.I)
MISSING_VALUE = re.compile(r"^\s*error:\s*&(\w+):\s*no such variable", re.I)


class CheckError(Exception):
    pass


def logical_lines(path, seen, title=False):
    """The deck's lines with continuations joined, following .include files, less a title line."""
    path = path.resolve()
    if path in seen:
        raise CheckError(f"{path} includes itself")
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")

    lines = []
    for raw in text.splitlines()[1 if title else 0:]:
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    joined = []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            name = words[1].strip("'\"")
            included = pathlib.Path(name)
            if not included.is_absolute():
                included = path.parent / included
            joined.extend(logical_lines(included, seen))
        else:
            joined.append(line)
    return joined


def subcircuit_of(line):
    """The subcircuit an X line instantiates: its last word that is no parameter."""
    text = re.sub(r"\s*=\s*", "=", line.split(";")[0])
    words = [word for word in text.split() if "=" not in word and word.lower() != "params:"]
    if len(words) < 2:
        raise CheckError(f"unreadable instance line: {line.strip()}")
    return words[-1].lower()


def count_devices(deck):
    """npn13G2 instances of the deck's top level, counted through its subcircuits."""
    bodies = {None: []}
    current = None
    in_control = False
    for line in logical_lines(pathlib.Path(deck), set(), title=True):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword == ".subckt":
            if len(words) < 2:
                raise CheckError(f"unreadable subcircuit line: {line.strip()}")
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            bodies[current].append(subcircuit_of(line))

    counted = {}

    def count(name, path):
        if name in path:
            raise CheckError(f"subcircuit {name} instantiates itself")
        if name not in counted:
            counted[name] = sum(1 if child == DEVICE else count(child, path + [name]) if child in bodies else 0
                                for child in bodies[name])
        return counted[name]

    return count(None, [])


def qco_tables(log_lines):
    """Each run of adjacent VBIC model blocks, as one list of (model, qco) pairs."""
    tables = []
    table = None
    pending = None
    for line in log_lines:
        if not line.strip():
            continue
        if HEADER.match(line):
            if table is None:
                table = []
            pending = None
            continue
        models = MODELS.match(line)
        if table is not None and models and pending is None:
            pending = models.group(1).split()
            continue
        values = QCO.match(line)
        if table is not None and values and pending is not None:
            words = values.group(1).split()
            if len(words) != len(pending):
                raise CheckError(f"a qco row holds {len(words)} values for {len(pending)} models: {line.strip()}")
            for model, word in zip(pending, words):
                try:
                    table.append((model, float(word)))
                except ValueError:
                    raise CheckError(f"qco of {model} is no number: {word}")
            pending = None
            continue
        if table is not None:
            if pending is not None:
                raise CheckError(f"a VBIC model block has no qco row, at: {line.strip()}")
            tables.append(table)
            table = None
    if pending is not None:
        raise CheckError("the log ends inside a VBIC model block")
    if table is not None:
        tables.append(table)
    return tables


def error_lines(log_lines):
    """Lines that report an error, leaving out measures that found nothing."""
    failed = set()
    for line in log_lines:
        match = FAILED_MEASURE.match(line)
        if match:
            failed.add(match.group(1).lower())
    found = []
    for line in log_lines:
        if not ERROR.search(line) or FAILED_MEASURE.match(line):
            continue
        missing = MISSING_VALUE.match(line)
        if missing and missing.group(1).lower() in failed:
            continue
        found.append(line.strip())
    return found


def check(deck, log):
    devices = count_devices(deck)
    if devices == 0:
        raise CheckError(f"{deck} instantiates no npn13G2")
    try:
        log_lines = pathlib.Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {log}: {error.strerror}")

    problems = [f"error line in {log}: {line}" for line in error_lines(log_lines)]
    tables = qco_tables(log_lines)
    if not tables:
        problems.append(f"{log} holds no qco table; the deck prints showmod q : qco after every transient")
    for number, table in enumerate(tables, 1):
        if len(table) != devices:
            problems.append(f"qco table {number} lists {len(table)} npn13G2 models, and the netlist has {devices}")
        for model, value in table:
            if value != 0:
                problems.append(f"qco table {number}: {model} has qco {value:g}, not 0")
    if problems:
        raise CheckError("\n".join(problems))
    return devices, len(tables)


def main():
    parser = argparse.ArgumentParser(description="Check that every npn13G2 of a bench run had qco 0")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--deck", default="run.sp", help="the deck, in the folder")
    parser.add_argument("--log", default="run.log", help="the ngspice log, in the folder")
    arguments = parser.parse_args()
    if not arguments.folder:
        print("npn_qco: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = pathlib.Path(arguments.folder)
    deck, log = folder / arguments.deck, folder / arguments.log

    print(f"npn_qco: checking {log} against {deck}")
    try:
        devices, tables = check(deck, log)
    except CheckError as error:
        for line in str(error).splitlines():
            print(f"npn_qco: {line}", file=sys.stderr)
        print("npn_qco: FAILED", file=sys.stderr)
        return 1
    print(f"npn_qco: qco is 0 on all {devices} npn13G2 in each of {tables} tables")
    return 0


if __name__ == "__main__":
    sys.exit(main())
