"""Held-peak figures of the channel benches, from the measures that ngspice printed."""

import math
import os
import re
import sys

FIELDS = ("step", "group", "bufbase", "bufpk", "holdbase", "hold", "flag", "flagpre")
MISSED = 100.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)")


class BadInput(Exception):
    pass


def parse(text):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def events(values):
    numbers = sorted({int(match[1]) for name in values if (match := re.fullmatch(r"ev(\d+)_\w+", name))})
    if not numbers:
        raise BadInput("no event measures in the log")
    found = {}
    for number in numbers:
        missing = [field for field in FIELDS if f"ev{number}_{field}" not in values]
        if missing:
            raise BadInput(f"event {number} lacks {', '.join(missing)}")
        event = {field: values[f"ev{number}_{field}"] for field in FIELDS}
        if not all(math.isfinite(value) for value in event.values()):
            raise BadInput(f"event {number} has a value that is not a number")
        found[number] = event
    return found


def threshold(values):
    if "supply_v" not in values or not values["supply_v"] > 0:
        raise BadInput("supply_v is missing")
    return values["supply_v"] / 2


# The first event follows a long quiet time, so its baselines stand for every event. A later
# event's own baseline window ends 30 ns after the previous rst and still sees the clamps' release.
def quiet(found):
    return found[min(found)]


def held(event, found):
    return event["hold"] - quiet(found)["holdbase"]


def peak(event, found):
    return event["bufpk"] - quiet(found)["bufbase"]


def flagged(event, level):
    return event["flag"] > level and event["flagpre"] < level


def full_scale(found, group=None):
    for event in found.values():
        if abs(event["step"] - 0.5) < 1e-6 and (group is None or event["group"] == group):
            scale = held(event, found)
            if scale <= 0:
                raise BadInput("the full-scale event held nothing above its baseline")
            return scale
    raise BadInput("no 500 mV event" + (f" in group {group:g}" if group is not None else ""))


# CAPTURE ERROR
def capture(values):
    level, found = threshold(values), events(values)
    errors = {}
    for number, event in found.items():
        if not flagged(event, level) or values.get("pre_flag", 0) > level:
            errors[number] = MISSED
            continue
        errors[number] = abs(held(event, found) - peak(event, found)) / full_scale(found, event["group"]) * 100
    worst = max(errors, key=errors.get)
    return errors[worst], worst


# LINEARITY
def inl(values):
    level, found = threshold(values), events(values)
    if any(not flagged(event, level) for event in found.values()):
        return MISSED
    steps = [event["step"] for event in found.values()]
    levels = [held(event, found) for event in found.values()]
    if len(set(steps)) < 2:
        raise BadInput("a line needs at least two step amplitudes")
    mean_step, mean_level = sum(steps) / len(steps), sum(levels) / len(levels)
    slope = sum((x - mean_step) * (y - mean_level) for x, y in zip(steps, levels)) / sum((x - mean_step) ** 2 for x in steps)
    offset = mean_level - slope * mean_step
    scale = full_scale(found)
    return max(abs(y - (offset + slope * x)) for x, y in zip(steps, levels)) / scale * 100


# SETTING CHANGE
def change(values):
    """Group 1 is the short setting, group 2 the long one, group 3 an event after sel_long changed outside rst."""
    level, found = threshold(values), events(values)
    by_group = {}
    for event in found.values():
        by_group.setdefault(event["group"], event)
    if 1 not in by_group or 2 not in by_group:
        raise BadInput("the settings bench needs an event in group 1 and in group 2")
    if any(not flagged(event, level) for event in found.values()):
        return MISSED, MISSED
    reference = held(by_group[1], found)
    if reference <= 0:
        raise BadInput("the short-setting event held nothing above its baseline")
    result = abs(held(by_group[2], found) - reference) / reference * 100
    early = abs(held(by_group[3], found) - reference) / reference * 100 if 3 in by_group else float("nan")
    return result, early


# PILE-UP
def pileup(values):
    """The first 300 mV event is the isolated one; every later 300 mV event is part of the train."""
    level, found = threshold(values), events(values)
    if any(not flagged(event, level) for event in found.values()):
        return MISSED
    train = [event for event in found.values() if abs(event["step"] - 0.3) < 1e-6]
    if len(train) < 2:
        raise BadInput("the pile-up bench needs an isolated event and a train")
    isolated, train = train[0], train[1:]
    scale = full_scale(found)
    return max(abs(held(event, found) - held(isolated, found)) for event in train) / scale * 100


def main(arguments):
    if not arguments or arguments[0] not in ("capture", "inl", "change", "pileup"):
        print("usage: events.py capture|inl|change|pileup [LOG]", file=sys.stderr)
        return 2
    path = arguments[1] if len(arguments) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            values = parse(log.read())
        if arguments[0] == "capture":
            worst, number = capture(values)
            print(f"capture_error_pct = {worst:.4f}")
            print(f"worst_event = {number}")
        elif arguments[0] == "inl":
            print(f"inl_pct = {inl(values):.4f}")
            print(f"capture_error_pct = {capture(values)[0]:.4f}")
        elif arguments[0] == "change":
            result, early = change(values)
            print(f"change_pct = {result:.4f}")
            if math.isfinite(early):
                print(f"early_change_pct = {early:.4f}")
        else:
            print(f"error_pct = {pileup(values):.4f}")
    except (OSError, BadInput) as error:
        print(f"events.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
