"""Comparator offsets of the trim bench, worked out again from the trials of its threshold search on both branch parities."""

import math
import os
import sys

import tables
from events import BadInput, parse

CLOCK = 10e-9
BIT_CLOCKS = 8

# The search's marks are read while phi2 is high; each branch holds the input it had when its
# sampling switch opened at phi1's fall. The decision column is dec as the search module took it at
# the phi2 fall, the logic's read edge; it changes about 0.15 ns after that fall and is read early
# in the next clock. Read at 9.4 ns from dec itself, decisions at slow_cold that resolved after it
# but before the read edge gave brackets that the module had not searched.
READ = 9.4e-9
LATCHED = 10.4e-9
SAMPLE = 4.6e-9

COLUMNS = ("decision", "toggle", "trial", "reading", "level_a", "level_b")

# Read 0 is the untrimmed one at mid-scale code, then the baseline, +40 mV and +200 mV after the search.
READS = (0, 1, 2, 3)
TRIMMED = (1, 2, 3)
SIDES = ("a", "b")

# Every trimmed threshold must be read to this step or finer.
RESOLUTION = 0.025e-3

# The logic's search counts its first decision six clocks after its first code change, and the
# untrimmed read must leave both branches at the common point two clocks before that.
SEARCH_MARGIN_CLOCKS = 8.5


def need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise BadInput(f"{name} is missing")
    return values[name]


# DECISION TABLE
def read_table(text):
    return tables.read_table(text, COLUMNS, "decision table")


def value_at(table, name, time):
    return tables.value_at(table["time"], table[name], time, name)


# TRIALS
def trials(table, level):
    """Each trial as (read time, A minus B held difference, high decision), by read and by the branch that was new."""
    found = {(read, side): [] for read in READS for side in SIDES}
    last = math.floor((table["time"][-1] - LATCHED) / CLOCK)
    for clock in range(1, last + 1):
        read_time = clock * CLOCK + READ
        if value_at(table, "trial", read_time) < level:
            continue
        a_new = value_at(table, "toggle", read_time) > level
        a_time = clock * CLOCK + SAMPLE - (0 if a_new else CLOCK)
        b_time = clock * CLOCK + SAMPLE - (CLOCK if a_new else 0)
        difference = value_at(table, "level_a", a_time) - value_at(table, "level_b", b_time)
        check_new_branch(table, "level_a" if a_new else "level_b", clock * CLOCK + SAMPLE)
        reading = value_at(table, "reading", read_time)
        read = round(reading)
        if abs(reading - read) > 0.1 or read not in READS:
            raise BadInput(f"the read index {reading:.3g} at {read_time:.4g} s is not one of {READS}")
        high = value_at(table, "decision", clock * CLOCK + LATCHED) > level
        found[(read, "a" if a_new else "b")].append((read_time, difference, high))
    return found


def check_new_branch(table, name, time):
    """A new branch that moved since its previous sample has pushed the held one along with it."""
    now, before = value_at(table, name, time), value_at(table, name, time - 2 * CLOCK)
    if abs(now - before) > RESOLUTION / 4:
        raise BadInput(f"the trial sampled at {time:.4g} s moves its new branch by {(now - before) * 1e3:.4f} mV")


def threshold(parity):
    """The input difference half-way between the last low decision and the reading after it, for a ramp.

    The model records read their ramps with this rule.
    """
    lows = [index for index, (high, _) in enumerate(parity) if not high]
    if not lows:
        raise BadInput("every decision was already high, so the threshold lies below the ramp")
    if lows[-1] == len(parity) - 1:
        raise BadInput("the last decision was still low, so the threshold lies above the ramp")
    return (parity[lows[-1]][1] + parity[lows[-1] + 1][1]) / 2


def search_threshold(parity):
    """The middle of the last bracket, or one final step beyond the outermost trial when every trial fell on one side.

    Returns the threshold, the bracket's width and which side it was held at (None inside the trials).
    A bisection's last two trials lie one final step apart, and that step also reaches from the
    outermost trial to the range's edge. In the untrimmed read a parity that differs from the other
    by more than the step can also end on one side.
    """
    if len(parity) < 2:
        raise BadInput(f"{len(parity)} trials, too few for a threshold")
    lows = [difference for _, difference, high in parity if not high]
    highs = [difference for _, difference, high in parity if high]
    step = abs(parity[-1][1] - parity[-2][1])
    if not lows:
        return min(highs) - step, step, "below"
    if not highs:
        return max(lows) + step, step, "above"
    low, high = max(lows), min(highs)
    if low >= high:
        raise BadInput(f"a low decision at {low * 1e3:.4f} mV lies above a high one at {high * 1e3:.4f} mV")
    return (low + high) / 2, high - low, None


def read_offsets(found, read):
    """A high decision means A's input plus the offset is above B's, so each offset is minus its threshold."""
    offsets, widths, failures = {}, {}, []
    for side in SIDES:
        try:
            value, width, edge = search_threshold(found[(read, side)])
        except BadInput as error:
            raise BadInput(f"read {read}, parity {side}: {error}") from None
        offsets[side], widths[side] = -value * 1e3, width * 1e3
        if edge:
            failures.append(f"read {read}, parity {side}: the threshold lies {edge} every trial, "
                            f"printed one step beyond ({-value * 1e3:.4f} mV offset)")
        elif read in TRIMMED and width > RESOLUTION * 1.001:
            failures.append(f"read {read}, parity {side}: read only to {width * 1e3:.4f} mV")
    return offsets, widths, failures


def residual(offsets):
    """What an event sees is the worse parity's offset at the worst level."""
    worst = max((value for read in offsets.values() for value in read.values()), key=abs)
    return abs(worst), worst


def bias(sides):
    return (sides["a"] - sides["b"]) / 2


# Printed where a parity's threshold lies beyond the search's range, so that the row fails.
UNREAD_BIAS_MV = 99.0


def parity_bias(offsets, edged=()):
    """Two thresholds held at one edge would give no bias at all, so a read with an edge has none."""
    if any(read in edged for read in offsets):
        return UNREAD_BIAS_MV
    return max(abs(bias(sides)) for sides in offsets.values())


def search_clocks(values):
    """The search's first bit has its trial at mid-scale already, so it starts one bit before the second trial."""
    start, done = need(values, "search_code5"), need(values, "search_done")
    if done <= start:
        raise BadInput("the search ended before its second bit")
    return round((done - start) / CLOCK) + BIT_CLOCKS


def check_untrimmed_timing(values, found):
    """Trials that reach into the logic's search would spoil the trim that the later reads measure."""
    last = max((time for side in SIDES for time, _, _ in found[(0, side)]), default=None)
    if last is None:
        return
    if last > need(values, "search_code5") - SEARCH_MARGIN_CLOCKS * CLOCK:
        raise BadInput(f"the untrimmed read's last trial at {last:.4g} s runs into the search")


# FIGURES
def figures(values, table):
    """Each read stands alone, so a read that failed leaves the others printed."""
    lines, failures = [], []
    level = need(values, "supply_v") / 2
    found = trials(table, level)
    check_untrimmed_timing(values, found)
    offsets, widths, edged = {}, {}, set()
    for read in READS:
        try:
            offsets[read], widths[read], edges = read_offsets(found, read)
        except BadInput as error:
            failures.append(str(error))
            continue
        failures += edges
        if any("every trial" in edge for edge in edges):
            edged.add(read)
        sides = offsets[read]
        lines += [
            f"offset{read}_a_mv = {sides['a']:.4f}",
            f"offset{read}_b_mv = {sides['b']:.4f}",
            f"offset{read}_mv = {(sides['a'] + sides['b']) / 2:.4f}",
            f"bias{read}_mv = {bias(sides):.4f}",
        ]
    trimmed = {read: offsets[read] for read in TRIMMED if read in offsets}
    if len(trimmed) == len(TRIMMED):
        lines.append("residual_mv = {:.4f}\nresidual_signed_mv = {:.4f}".format(*residual(trimmed)))
        lines.append(f"parity_bias_mv = {parity_bias(trimmed, edged):.4f}")
    else:
        failures.append("the residual needs all three trimmed reads, and so does the parity bias")
    if 0 in offsets:
        lines.append(f"untrimmed_mv = {(offsets[0]['a'] + offsets[0]['b']) / 2:.4f}")
        lines.append(f"untrimmed_step_mv = {max(widths[0].values()):.4f}")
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
        lines, failures = figures(values, table)
    except (OSError, BadInput) as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for failure in failures:
        print(f"offset.py: {failure}", file=sys.stderr)
    return 0 if lines else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
