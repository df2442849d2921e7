"""Comparator offsets of the trim bench, from the decision flips on its input ramps."""

import math
import os
import sys

from events import BadInput, parse

CLOCK = 10e-9
BIT_CLOCKS = 8

# Each branch samples every other clock, so the first decision that sees the ramp past the offset
# comes 0 to 20 ns after the crossing, plus the 2 ns from the end of sampling to the decision.
LAG = 12e-9


def need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise BadInput(f"{name} is missing")
    return values[name]


def offset_mv(values, ramp):
    """The decision turns to side A where the ramp cancels the offset, so the offset is minus the ramp there."""
    start, stop, span = (need(values, f"ramp{ramp}_{part}") for part in ("start", "stop", "span"))
    flip = need(values, f"flip{ramp}")
    if not start < flip <= stop or stop <= start or span <= 0:
        raise BadInput(f"flip{ramp} lies outside its ramp")
    ramp_volts = -span + 2 * span * (flip - LAG - start) / (stop - start)
    return -ramp_volts * 1e3


def residual(values):
    offsets = [offset_mv(values, ramp) for ramp in (1, 2, 3)]
    worst = max(offsets, key=abs)
    return abs(worst), worst


def search_clocks(values):
    """The search's first bit has its trial at mid-scale already, so it starts one bit before the second trial."""
    start, done = need(values, "search_code5"), need(values, "search_done")
    if done <= start:
        raise BadInput("the search ended before its second bit")
    return round((done - start) / CLOCK) + BIT_CLOCKS


def main(arguments):
    """Each figure stands alone, so a missing residual flip leaves the search's clock count and the
    untrimmed offset printed; the residual is then absent and its row is not met."""
    path = arguments[0] if arguments else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            values = parse(log.read())
    except OSError as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1
    figures = (
        ("residual", lambda: "residual_mv = {:.4f}\nresidual_signed_mv = {:.4f}".format(*residual(values))),
        ("untrimmed", lambda: f"untrimmed_mv = {offset_mv(values, 0):.4f}"),
        ("clocks", lambda: f"cal_clocks = {search_clocks(values)}"),
    )
    printed = 0
    for name, lines in figures:
        try:
            print(lines())
        except BadInput as error:
            print(f"offset.py: {error}, so the {name} figure is not given", file=sys.stderr)
            continue
        printed += 1
    return 0 if printed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
