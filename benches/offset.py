"""Comparator offsets of the trim bench, read on both branch parities from the decisions on its input ramps."""

import math
import os
import sys

import tables
from events import BadInput, parse

CLOCK = 10e-9
BIT_CLOCKS = 8

# Decisions are read while phi2 is high and the latch has settled; each branch holds the input
# it had when its sampling switch opened at phi1's fall.
READ = 9.4e-9
SAMPLE = 4.6e-9

# The first clocks of a ramp still see the step to its start.
SKIP_CLOCKS = 2

COLUMNS = ("decision", "toggle", "difference")


def need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise BadInput(f"{name} is missing")
    return values[name]


# DECISION TABLE
def read_table(text):
    return tables.read_table(text, COLUMNS, "decision table")


def value_at(table, name, time):
    return tables.value_at(table["time"], table[name], time, name)


# THRESHOLDS
def readings(table, level, start, stop):
    """One reading a clock: whether branch A sampled last, the decision, and A's held input difference."""
    found = {True: [], False: []}
    clock = math.ceil(start / CLOCK) + SKIP_CLOCKS
    while clock * CLOCK + READ <= stop:
        read = clock * CLOCK + READ
        a_new = value_at(table, "toggle", read) > level
        sampled = clock * CLOCK + SAMPLE - (0 if a_new else CLOCK)
        found[a_new].append((value_at(table, "decision", read) > level, value_at(table, "difference", sampled)))
        clock += 1
    return found


def threshold(parity):
    """The input difference half-way between the last low decision and the reading after it."""
    lows = [index for index, (high, _) in enumerate(parity) if not high]
    if not lows:
        raise BadInput("every decision was already high, so the threshold lies below the ramp")
    if lows[-1] == len(parity) - 1:
        raise BadInput("the last decision was still low, so the threshold lies above the ramp")
    return (parity[lows[-1]][1] + parity[lows[-1] + 1][1]) / 2


def ramp_offsets(values, table, ramp):
    """A high decision means A's input plus the offset is above B's, so each offset is minus its threshold."""
    start, stop = need(values, f"ramp{ramp}_start"), need(values, f"ramp{ramp}_stop")
    if stop <= start:
        raise BadInput(f"ramp {ramp} ends before it starts")
    level = need(values, "supply_v") / 2
    found = readings(table, level, start, stop)
    try:
        return {side: -threshold(found[a_new]) * 1e3 for side, a_new in (("a", True), ("b", False))}
    except BadInput as error:
        raise BadInput(f"ramp {ramp}: {error}") from None


def residual(offsets):
    """What an event sees is the worse parity's threshold at the worst level."""
    worst = max((value for ramp in offsets.values() for value in ramp.values()), key=abs)
    return abs(worst), worst


def search_clocks(values):
    """The search's first bit has its trial at mid-scale already, so it starts one bit before the second trial."""
    start, done = need(values, "search_code5"), need(values, "search_done")
    if done <= start:
        raise BadInput("the search ended before its second bit")
    return round((done - start) / CLOCK) + BIT_CLOCKS


# FIGURES
def figures(values, table):
    """Each figure stands alone, so a ramp out of reach leaves the others printed."""
    lines, failures = [], []
    offsets = {}
    for ramp in (0, 1, 2, 3):
        try:
            offsets[ramp] = ramp_offsets(values, table, ramp)
        except BadInput as error:
            failures.append(str(error))
            continue
        sides = offsets[ramp]
        lines += [
            f"offset{ramp}_a_mv = {sides['a']:.4f}",
            f"offset{ramp}_b_mv = {sides['b']:.4f}",
            f"offset{ramp}_mv = {(sides['a'] + sides['b']) / 2:.4f}",
            f"bias{ramp}_mv = {(sides['a'] - sides['b']) / 2:.4f}",
        ]
    trimmed = {ramp: offsets[ramp] for ramp in (1, 2, 3) if ramp in offsets}
    if len(trimmed) == 3:
        lines.append("residual_mv = {:.4f}\nresidual_signed_mv = {:.4f}".format(*residual(trimmed)))
    else:
        failures.append("the residual needs all three trimmed ramps")
    if 0 in offsets:
        lines.append(f"untrimmed_mv = {(offsets[0]['a'] + offsets[0]['b']) / 2:.4f}")
    try:
        lines.append(f"cal_clocks = {search_clocks(values)}")
    except BadInput as error:
        failures.append(str(error))
    return lines, failures


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = arguments or [os.path.join(folder, "run.log"), os.path.join(folder, "decisions.txt")]
    try:
        if len(paths) != 2:
            raise BadInput("usage: offset.py RUN_LOG DECISIONS")
        with open(paths[0]) as log, open(paths[1]) as decisions:
            values, table = parse(log.read()), read_table(decisions.read())
    except (OSError, BadInput) as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1
    lines, failures = figures(values, table)
    for line in lines:
        print(line)
    for failure in failures:
        print(f"offset.py: {failure}", file=sys.stderr)
    return 0 if lines else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
