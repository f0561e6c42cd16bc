#!/usr/bin/env python3
# Peak-current margin of a MOBILE gate
import argparse
import os
import pathlib
import sys

# Expected Y for each input pattern
GATES = {
    "xor2": {f"{a}{b}": a ^ b for a in (0, 1) for b in (0, 1)},
    "nmaj3": {f"{a}{b}{c}": int(a + b + c < 2) for a in (0, 1) for b in (0, 1) for c in (0, 1)},
}
COLUMNS = ["v-sweep", "load", "driver", "load_y", "load_high"]
# The highest 0 and the lowest 1 of Y, in V
LEVELS = (0.2, 0.8)
# A curve has folded once it falls this far below its greatest current so far
FOLD = 0.95


class MarginError(Exception):
    pass


def read_sweep(path):
    """(sweep, load, driver, load_y, load_high) columns of one pattern's wrdata file."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0].split() != COLUMNS:
        raise MarginError(f"{path}: the first line must name the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS):
            raise MarginError(f"{path}, line {number}: expected {len(COLUMNS)} numbers, read '{line.strip()}'")
        rows.append(values)
    if len(rows) < 3:
        raise MarginError(f"{path}: the sweep has {len(rows)} points")
    sweep = [row[0] for row in rows]
    if sweep[0] != 0 or any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise MarginError(f"{path}: the sweep must start at 0 and rise at every point")
    return [list(column) for column in zip(*rows)]


def peak(sweep, amps):
    """(volts, amps) of the greatest current up to the curve's fold, or over the whole curve."""
    best = 0
    for index, value in enumerate(amps):
        if value > amps[best]:
            best = index
        elif amps[best] > 0 and value < FOLD * amps[best]:
            break
    return sweep[best], amps[best]


def at(sweep, amps, volts):
    """amps at volts, linear between points."""
    if not sweep[0] <= volts <= sweep[-1]:
        raise MarginError(f"{volts} V lies outside the sweep")
    for index in range(1, len(sweep)):
        if volts <= sweep[index]:
            share = (volts - sweep[index - 1]) / (sweep[index] - sweep[index - 1])
            return amps[index - 1] + share * (amps[index] - amps[index - 1])
    return amps[-1]


def separation(ahead, behind):
    """How far the side that must carry more does so, as a share of the larger current."""
    larger = max(abs(ahead), abs(behind))
    if larger == 0:
        raise MarginError("neither side carries current")
    return (ahead - behind) / larger


def margins(folder, gate, high, levels=LEVELS):
    """Each pattern's (separation, decision separation, level separation, load amps, driver amps),
    and the driver's peak voltage."""
    table = GATES[gate]
    sweeps = {}
    for pattern in table:
        sweeps[pattern] = read_sweep(folder / f"margin_{pattern}.txt")
    rest = "0" * len(next(iter(table)))
    sweep, _, driver, _, _ = sweeps[rest]
    if sweep[-1] < high:
        raise MarginError(f"the sweeps end at {sweep[-1]} V, below the VS high level of {high} V")
    driver_vp, driver_ip = peak(sweep, driver)
    if driver_ip <= 0 or driver_vp >= sweep[-1]:
        raise MarginError("the driver side with every input at 0 has no peak inside the sweep")

    found = {}
    for pattern, expected in table.items():
        sweep, load, driver, load_y, load_high = sweeps[pattern]
        if any(abs(value - driver_vp) > 1e-6 for value in load_y):
            raise MarginError(f"margin_{pattern}.txt: the load side was swept at Y = {load_y[0]} V, not at the driver's peak {driver_vp} V")

        # Y latches 1 when the driver folds first, so the load side must carry more
        load_amps = peak(sweep, load)[1]
        driver_amps = at(sweep, driver, driver_vp)
        try:
            decision = separation(load_amps, driver_amps) if expected else separation(driver_amps, load_amps)
        except MarginError as error:
            raise MarginError(f"margin_{pattern}.txt: {error}")

        # With VS high the state must also stand: past the 1 level the load side gives Y more than
        # the driver side takes, and past the 0 level the driver side takes more
        level = levels[1] if expected else levels[0]
        load_level, driver_level = at(sweep, load_high, level), at(sweep, driver, level)
        try:
            standing = separation(load_level, driver_level) if expected else separation(driver_level, load_level)
        except MarginError as error:
            raise MarginError(f"margin_{pattern}.txt at Y = {level} V: {error}")
        found[pattern] = (min(decision, standing), decision, standing, load_amps, driver_amps)
    return found, driver_vp


def main():
    parser = argparse.ArgumentParser(description="Peak-current margin of a MOBILE gate from its bench's DC sweeps")
    parser.add_argument("gate", choices=sorted(GATES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vs-high", type=float, default=1.0, help="VS high level in V")
    arguments = parser.parse_args()
    if not arguments.folder:
        print("gate_margin: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        found, driver_vp = margins(pathlib.Path(arguments.folder), arguments.gate, arguments.vs_high)
    except MarginError as error:
        print(f"gate_margin: {error}", file=sys.stderr)
        return 1

    # Report every pattern, then the least
    print(f"driver element peak with Y at {driver_vp:.4g} V")
    for pattern, (least, decision, standing, load_amps, driver_amps) in found.items():
        print(f"pattern {pattern}: load side {load_amps * 1e6:.4g} uA, driver side {driver_amps * 1e6:.4g} uA, "
              f"decision {decision:.4g}, state at its level {standing:.4g}")
        print(f"separation_{pattern} = {least:.6g}")
    least = min(found, key=lambda pattern: found[pattern][0])
    print(f"least separation at pattern {least}")
    print(f"separation_least = {found[least][0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
