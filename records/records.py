"""Figures, tables and plots of the model records, from the lines that the record benches print."""

import argparse
import datetime
import math
import os
import sys
import textwrap

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import offset  # noqa: E402
from events import BadInput  # noqa: E402

SCRIPT = "records/records.py"
MISSED = 100.0
INL_LIMIT_PCT = 1.0
CAPTURE_LIMIT_PCT = 1.0
PILEUP_LIMIT_PCT = 1.0
RESIDUAL_LIMIT_MV = 0.75
FALL_PER_CLOCK_MV = 0.14  # the largest fall in a clock of a 100 mV long-setting event at slow_cold
FIT_RANGE_MV = (100.0, 500.0)
FULL_SCALE_MV = 500.0

# A threshold is read to half the 0.33 mV step of a parity, so a larger distance from the model's
# own terms means the reading went wrong.
READING_TOLERANCE_MV = 0.2


# LOG LINES
# Every line of a record kind is the kind and then name=value fields, all of them required.
BRANCH = ("A", "B")
FLAG = (0, 1)
SETTING = ("short", "long")
RUN = ("after", "off", "before")  # the search's own code and current, the current off, the search before
EVENT = {"setting": SETTING, "step_mv": float, "phase_ns": float, "first": BRANCH, "hold_v": float,
         "bufpk_v": float, "flag": FLAG, "flagpre": FLAG, "hold_ns": float, "peak_ns": float, "hold_new": BRANCH}
KINDS = {
    "baseline": {"bufbase_v": float, "holdbase_v": float, "code": int},
    "event": EVENT,
    "full_scale": EVENT,
    "reference": EVENT,
    "settings": None,
    "train": {"start_ns": float},
    "arrival": {"time_ns": float, "step_mv": float},
    "frame": {"start_ns": float, "step_mv": float, "phase_ns": float, "first": BRANCH, "hold_v": float, "flag": FLAG,
              "flagpre": FLAG, "clamped": FLAG, "hold_at_ns": float, "readout_ns": float, "end_ns": float},
    "false_flag": {"time_ns": float},
    "read": {"draw": int, "a_new": FLAG, "decision": FLAG, "difference_mv": float},
    "draw": {"number": int, "offset_mv": float, "code": int, "centre": FLAG, "terms_a_mv": float,
             "terms_b_mv": float},
    "before": {"number": int, "code": int, "terms_a_mv": float, "terms_b_mv": float},
    "fall": {"draw": int, "run": RUN, "centre": FLAG, "code": int, "terms_a_mv": float, "terms_b_mv": float, "phase_ns": float,
             "flag": FLAG, "hold_ns": float, "peak_ns": float, "drop_mv": float},
    "done": None,
}


def convert(kind, name, text, wanted):
    """A field's value as float, int or one of a tuple of allowed values."""
    if isinstance(wanted, tuple) and isinstance(wanted[0], str):
        if text not in wanted:
            raise BadInput(f"{kind} line: {name}={text} is not one of {', '.join(wanted)}")
        return text
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if not math.isfinite(value) or (wanted is not float and value != int(value)):
        raise BadInput(f"{kind} line: {name}={text} is not a number of the right kind")
    if wanted is float:
        return value
    if isinstance(wanted, tuple) and int(value) not in wanted:
        raise BadInput(f"{kind} line: {name}={text} is not one of {', '.join(map(str, wanted))}")
    return int(value)


def parse(text):
    """Lines of the known kinds by kind; any other line (the simulator's own) is passed over."""
    found = {kind: [] for kind in KINDS}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] not in KINDS:
            continue
        kind, schema, fields = words[0], KINDS[words[0]], {}
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if not equals or not name or not value:
                raise BadInput(f"line {number}: '{word}' is not name=value")
            fields[name] = value
        if schema is None:
            found[kind].append({name: convert(kind, name, value, float) for name, value in fields.items()})
            continue
        missing = sorted(set(schema) - set(fields))
        extra = sorted(set(fields) - set(schema))
        if missing or extra:
            problem = f"lacks {', '.join(missing)}" if missing else f"has unknown {', '.join(extra)}"
            raise BadInput(f"line {number}: a {kind} line {problem}")
        found[kind].append({name: convert(kind, name, fields[name], wanted) for name, wanted in schema.items()})
    return found


def one(found, kind):
    if len(found[kind]) != 1:
        raise BadInput(f"the log has {len(found[kind])} {kind} lines, not one")
    return found[kind][0]


def settings_of(found, names):
    settings = one(found, "settings")
    missing = [name for name in names if name not in settings]
    if missing:
        raise BadInput(f"the settings line lacks {', '.join(missing)}")
    return settings


def finished(found, counts):
    """The done line must give the counts that the log holds, so a cut-off log fails."""
    done = one(found, "done")
    for name, count in counts.items():
        if done.get(name) != count:
            raise BadInput(f"the done line gives {name} {done.get(name)}, the log holds {count}")


# STATISTICS
def best_fit(points):
    """Least-squares line through (x, y) points, as slope and intercept."""
    if len({x for x, _ in points}) < 2:
        raise BadInput("a line needs at least two different steps")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    return slope, mean_y - slope * mean_x


def mean(values):
    if not values:
        raise BadInput("a mean of nothing")
    return sum(values) / len(values)


def sigma(values):
    if len(values) < 2:
        raise BadInput("a sigma needs two values")
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def quantile(values, share):
    """Linear interpolation between order statistics."""
    if not values:
        raise BadInput("a quantile of nothing")
    ordered = sorted(values)
    position = share * (len(ordered) - 1)
    low = math.floor(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (position - low) * (ordered[high] - ordered[low])


def worst(values, key=abs):
    """The value furthest out, whatever the order."""
    if not values:
        raise BadInput("no values to take the worst of")
    return max(values, key=key)


# HELD LEVELS
def held_mv(line, baseline):
    return (line["hold_v"] - baseline["holdbase_v"]) * 1e3


def peak_mv(line, baseline):
    return (line["bufpk_v"] - baseline["bufbase_v"]) * 1e3


def flagged(line):
    return line["flag"] == 1 and line["flagpre"] == 0


def full_scale(line, baseline):
    if not flagged(line):
        raise BadInput("the full-scale event was not flagged")
    scale = held_mv(line, baseline)
    if scale <= 0:
        raise BadInput("the full-scale event held nothing above its baseline")
    return scale


# LINEARITY
def linearity(found):
    baseline = one(found, "baseline")
    finished(found, {"events": len(found["event"])})
    settings = {}
    for setting in SETTING:
        lines = [line for line in found["event"] if line["setting"] == setting]
        if not lines:
            raise BadInput(f"no event at the {setting} setting")
        steps = [line["step_mv"] for line in lines]
        if len(set(steps)) != len(steps):
            raise BadInput(f"a step is run twice at the {setting} setting")
        scale_lines = [line for line in lines if abs(line["step_mv"] - FULL_SCALE_MV) < 1e-6]
        if not scale_lines:
            raise BadInput(f"no 500 mV event at the {setting} setting")
        scale = full_scale(scale_lines[0], baseline)
        rows = [{"step_mv": line["step_mv"], "held_mv": held_mv(line, baseline), "flagged": flagged(line)}
                for line in sorted(lines, key=lambda line: line["step_mv"])]
        inside = [row for row in rows if FIT_RANGE_MV[0] - 1e-6 <= row["step_mv"] <= FIT_RANGE_MV[1] + 1e-6]
        missed = [row["step_mv"] for row in rows if not row["flagged"]]
        result = {"full_scale_mv": scale, "rows": rows, "missed": missed}
        if any(not row["flagged"] for row in inside):
            result.update(inl_pct=MISSED, slope=float("nan"))
            for row in rows:
                row["deviation_pct"] = float("nan")
        else:
            slope, intercept = best_fit([(row["step_mv"], row["held_mv"]) for row in inside])
            for row in rows:
                row["deviation_pct"] = (row["held_mv"] - (intercept + slope * row["step_mv"])) / scale * 100
            result.update(inl_pct=abs(worst([row["deviation_pct"] for row in inside])), slope=slope)
        whole = [row for row in rows if row["flagged"]]
        slope, intercept = best_fit([(row["step_mv"], row["held_mv"]) for row in whole])
        result["whole_inl_pct"] = max(abs(row["held_mv"] - (intercept + slope * row["step_mv"]))
                                      for row in whole) / scale * 100
        result["whole_range_mv"] = (whole[0]["step_mv"], whole[-1]["step_mv"])
        settings[setting] = result
    return {"baseline": baseline, "settings": settings}


# CAPTURE
def capture_error(line, baseline, scale):
    """Held less buffered peak in % FS, or MISSED when the flag was low or already high."""
    if not flagged(line):
        return MISSED
    return (held_mv(line, baseline) - peak_mv(line, baseline)) / scale * 100


def capture(found):
    baseline = one(found, "baseline")
    finished(found, {"events": len(found["event"])})
    scale = full_scale(one(found, "full_scale"), baseline)
    rows = []
    for line in found["event"]:
        if line["setting"] != "short":
            raise BadInput("the capture record runs the short setting only")
        rows.append({"step_mv": line["step_mv"], "phase_ns": line["phase_ns"], "first": line["first"],
                     "error_pct": capture_error(line, baseline, scale)})
    if not rows:
        raise BadInput("no capture events")
    groups = {}
    for row in rows:
        groups.setdefault((row["step_mv"], row["first"]), []).append(row)
    summary = {key: {"worst_pct": worst([row["error_pct"] for row in group]),
                     "mean_pct": mean([row["error_pct"] for row in group]), "count": len(group)}
               for key, group in sorted(groups.items())}
    worst_row = max(rows, key=lambda row: abs(row["error_pct"]))
    return {"baseline": baseline, "full_scale_mv": scale, "rows": rows, "summary": summary, "worst": worst_row,
            "over": sum(abs(row["error_pct"]) > CAPTURE_LIMIT_PCT for row in rows),
            "missed": sum(row["error_pct"] == MISSED for row in rows)}


# PILE-UP
KIND_NAMES = {"alone": "alone until the readout", "after_hold": "a later arrival after the hold",
              "before_hold": "a later arrival before the hold", "clamped": "a step while the clamps were still on"}


def phase_key(step_mv, phase_ns, first):
    return round(step_mv, 1), round(phase_ns % 10.0, 1), first


def pileup(found):
    baseline = one(found, "baseline")
    settings = settings_of(found, ("seed", "arrivals", "rate_meps"))
    start = one(found, "train")["start_ns"]
    arrivals = sorted(found["arrival"], key=lambda line: line["time_ns"])
    frames = sorted(found["frame"], key=lambda line: line["start_ns"])
    finished(found, {"arrivals": len(arrivals), "frames": len(frames)})
    if not arrivals or not frames:
        raise BadInput("the train has no arrivals or no frames")

    references = {}
    for line in found["reference"]:
        references[phase_key(line["step_mv"], line["phase_ns"], line["first"])] = line
    scale_key = phase_key(FULL_SCALE_MV, 0.0, "A")
    if scale_key not in references:
        raise BadInput("no isolated 500 mV event at phase 0 with branch A first")
    scale = full_scale(references[scale_key], baseline)

    # Each arrival belongs to the frame open at its time; the first one at a frame's start opens it.
    results, index = [], 0
    counts = {"opened": 0, "before_hold": 0, "after_hold": 0, "under_rst": 0}
    for frame in frames:
        if frame["readout_ns"] <= frame["start_ns"] or frame["end_ns"] <= frame["readout_ns"]:
            raise BadInput(f"the frame at {frame['start_ns']} ns has its readout or end out of order")
        if index < len(arrivals) and arrivals[index]["time_ns"] < frame["start_ns"]:
            raise BadInput(f"the arrival at {arrivals[index]['time_ns']} ns lies in no frame")
        if index >= len(arrivals) or arrivals[index]["time_ns"] != frame["start_ns"]:
            raise BadInput(f"no arrival opens the frame at {frame['start_ns']} ns")
        if arrivals[index]["step_mv"] != frame["step_mv"]:
            raise BadInput(f"the frame at {frame['start_ns']} ns has another step than its arrival")
        counts["opened"] += 1
        index += 1
        next_ns = arrivals[index]["time_ns"] - frame["start_ns"] if index < len(arrivals) else float("nan")
        hold_at = frame["hold_at_ns"] if frame["hold_at_ns"] >= 0 else frame["readout_ns"]
        later = {"before_hold": [], "after_hold": [], "under_rst": []}
        while index < len(arrivals) and arrivals[index]["time_ns"] < frame["end_ns"]:
            time = arrivals[index]["time_ns"]
            part = "before_hold" if time < hold_at else "after_hold" if time <= frame["readout_ns"] else "under_rst"
            later[part].append(time - frame["start_ns"])
            counts[part] += 1
            index += 1
        key = phase_key(frame["step_mv"], frame["phase_ns"], frame["first"])
        if key not in references:
            raise BadInput(f"no isolated event of {key[0]} mV at phase {key[1]} ns with branch {key[2]} first")
        reference = references[key]
        if not flagged(frame) or not flagged(reference):
            error = MISSED
        else:
            error = (held_mv(frame, baseline) - held_mv(reference, baseline)) / scale * 100
        if frame["clamped"]:
            kind = "clamped"
        else:
            kind = "before_hold" if later["before_hold"] else "after_hold" if later["after_hold"] else "alone"
        results.append({"start_ns": frame["start_ns"], "step_mv": frame["step_mv"], "kind": kind, "error_pct": error,
                        "flag": frame["flag"], "flagpre": frame["flagpre"], "next_ns": next_ns,
                        "readout_ns": frame["readout_ns"], "end_ns": frame["end_ns"]})
    if index != len(arrivals):
        raise BadInput(f"the arrival at {arrivals[index]['time_ns']} ns lies in no frame")

    # A flag that rises after its frame's readout is late; one outside every frame is false.
    late = false = 0
    for line in found["false_flag"]:
        time = line["time_ns"]
        if any(result["readout_ns"] < time <= result["end_ns"] for result in results):
            late += 1
        elif not any(result["start_ns"] <= time <= result["readout_ns"] for result in results):
            false += 1
        else:
            raise BadInput(f"the flag at {time} ns rose inside a frame's read window, so it is not late or false")
    false += sum(result["flagpre"] for result in results)

    kinds = {}
    for kind in KIND_NAMES:
        group = [result for result in results if result["kind"] == kind]
        errors = [result["error_pct"] for result in group if result["error_pct"] != MISSED]
        kinds[kind] = {"frames": len(group), "read": len(errors),
                       "worst_pct": worst(errors) if errors else float("nan"),
                       "within": sum(abs(error) <= PILEUP_LIMIT_PCT for error in errors),
                       "missed": sum(result["flag"] == 0 for result in group)}
    missed = [result for result in results if result["flag"] == 0]
    span = arrivals[-1]["time_ns"] - start
    return {"baseline": baseline, "settings": settings, "full_scale_mv": scale, "results": results, "counts": counts,
            "kinds": kinds, "late": late, "false": false, "arrivals": len(arrivals),
            "rate_meps": len(arrivals) / span * 1e3 if span > 0 else float("nan"),
            "missed": len(missed),
            "references_missed": sum(not flagged(line) for line in found["reference"]),
            "references": len(found["reference"])}


# TRIM
def worse_parity(line):
    """The parity further from zero, with its sign, from a line's two terms."""
    return worst([line["terms_a_mv"], line["terms_b_mv"]])


def trim(found):
    settings = settings_of(found, ("seed", "draws", "sigma_mv", "noise_mv", "bias_mv", "boost_step_pct"))
    draws = {line["number"]: line for line in found["draw"]}
    if len(draws) != len(found["draw"]):
        raise BadInput("a draw is printed twice")
    finished(found, {"draws": len(draws)})
    if not draws:
        raise BadInput("no draws")
    before = {line["number"]: line for line in found["before"]}
    if len(before) != len(found["before"]) or set(before) != set(draws):
        raise BadInput("the search before does not give exactly one line for every draw")
    before_residuals = [abs(worse_parity(line)) for line in before.values()]
    readings = {number: {True: [], False: []} for number in draws}
    for line in found["read"]:
        if line["draw"] not in readings:
            raise BadInput(f"a reading of draw {line['draw']}, which has no draw line")
        readings[line["draw"]][line["a_new"] == 1].append((line["decision"] == 1, line["difference_mv"]))

    rows, unread = [], []
    for number, draw in sorted(draws.items()):
        try:
            sides = {side: -offset.threshold(readings[number][a_new]) for side, a_new in (("a", True), ("b", False))}
        except BadInput as error:
            unread.append((number, str(error)))
            continue
        size, signed = offset.residual({0: sides})
        rows.append({"number": number, "offset_mv": draw["offset_mv"], "code": draw["code"], "a_mv": sides["a"],
                     "b_mv": sides["b"], "residual_mv": size, "signed_mv": signed,
                     "terms_mv": max(abs(draw["terms_a_mv"]), abs(draw["terms_b_mv"])),
                     "reading_error_mv": max(abs(sides["a"] - draw["terms_a_mv"]),
                                             abs(sides["b"] - draw["terms_b_mv"]))})
    if not rows:
        raise BadInput("no draw could be read")
    reading_error = max(row["reading_error_mv"] for row in rows)
    if reading_error > READING_TOLERANCE_MV:
        raise BadInput(f"a reading lies {reading_error:.3f} mV from the model's own terms, "
                       f"more than {READING_TOLERANCE_MV} mV")
    residuals = [row["residual_mv"] for row in rows]

    def spread(values):
        return sigma(values) if len(values) > 1 else float("nan")

    return {"settings": settings, "rows": rows, "unread": unread, "reading_error_mv": reading_error,
            "before_within": sum(value <= RESIDUAL_LIMIT_MV for value in before_residuals),
            "before_worst_mv": worst([worse_parity(line) for line in before.values()]),
            "before_p95_mv": quantile(before_residuals, 0.95),
            "ties": sum(draw["centre"] == 0 for draw in draws.values()),
            "within": sum(value <= RESIDUAL_LIMIT_MV for value in residuals),
            "worst": worst([row["signed_mv"] for row in rows]),
            "terms_within": sum(row["terms_mv"] <= RESIDUAL_LIMIT_MV for row in rows),
            "terms_worst_mv": max(row["terms_mv"] for row in rows),
            "p95_mv": quantile(residuals, 0.95),
            "drawn_sigma_mv": spread([draw["offset_mv"] for draw in draws.values()]),
            "a_mean_mv": mean([row["a_mv"] for row in rows]), "a_sigma_mv": spread([row["a_mv"] for row in rows]),
            "b_mean_mv": mean([row["b_mv"] for row in rows]), "b_sigma_mv": spread([row["b_mv"] for row in rows]),
            "codes": (min(row["code"] for row in rows), max(row["code"] for row in rows))}


# FALL
def needed_fall(line):
    """The fall in one clock that the easier parity needs before it decides a fall, from the mean of the
    parities m and the bias b: m + b while A is new and b - m while B is new. Below zero the hold can
    come before the peak."""
    return min(line["terms_a_mv"], -line["terms_b_mv"])


def fall(found):
    settings = settings_of(found, ("seed", "draws", "sigma_mv", "noise_mv", "bias_mv", "boost_step_pct", "step_mv"))
    finished(found, {"draws": len({line["draw"] for line in found["fall"]})})
    runs = {}
    for line in found["fall"]:
        key = (line["draw"], line["run"])
        if key in runs:
            raise BadInput(f"draw {line['draw']} has two events of the run {line['run']}")
        runs[key] = line
    numbers = sorted({number for number, _ in runs})
    if not numbers:
        raise BadInput("no draws")
    cases = {run: [] for run in RUN}
    for number in numbers:
        if any((number, run) not in runs for run in RUN):
            raise BadInput(f"draw {number} lacks one of its events {', '.join(RUN)}")
        after, off, before = (runs[(number, run)] for run in RUN)
        if off["centre"] != 0 or off["code"] != after["code"]:
            raise BadInput(f"draw {number}: the event without the current must run at the search's code")
        if before["centre"] != 1:
            raise BadInput(f"draw {number}: the event of the search before must run with the current on")
        for run, line in zip(RUN, (after, off, before)):
            cases[run].append(line)
    summary = {}
    for name, lines in cases.items():
        held = [line for line in lines if line["flag"] == 1 and line["hold_ns"] >= 0]
        late = [line["hold_ns"] - line["peak_ns"] for line in held]
        summary[name] = {
            "draws": len(lines), "lost": len(lines) - len(held),
            "centred": sum(line["centre"] for line in lines),
            "hard": sum(needed_fall(line) > FALL_PER_CLOCK_MV for line in lines),
            "late_median_ns": quantile(late, 0.5) if late else float("nan"),
            "late_p95_ns": quantile(late, 0.95) if late else float("nan"),
            "late_worst_ns": max(late) if late else float("nan"),
            "drop_worst_mv": max(line["drop_mv"] for line in held) if held else float("nan"),
            "needed_worst_mv": max(needed_fall(line) for line in lines),
            "lines": lines,
        }
    return {"settings": settings, "summary": summary}


# TABLES
def table(header, rows):
    """An rst simple table; the first column is left as it is, the others right-aligned."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                         for column, (cell, width) in enumerate(zip(row, widths))).rstrip()

    return "\n".join([rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule])


def number(value, digits=2):
    if isinstance(value, float) and math.isnan(value):
        return "-"
    if round(value, digits) == 0:
        value = 0.0
    return f"{value:.{digits}f}"


def error_text(value, digits=3):
    """An error figure, where MISSED stands for a missed flag."""
    return "missed" if value == MISSED else number(value, digits)


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False)


def status(met):
    return "met" if met else "missed"


# SECTIONS
def steps_text(steps):
    return ", ".join(f"{step:.0f}" for step in steps) or "none"


def describe_linearity(result):
    short, long = result["settings"]["short"], result["settings"]["long"]
    if [row["step_mv"] for row in short["rows"]] != [row["step_mv"] for row in long["rows"]]:
        raise BadInput("the two settings ran different steps")
    met = short["inl_pct"] <= INL_LIMIT_PCT
    summary = [
        ["full scale, held at 500 mV (mV)", number(short["full_scale_mv"]), number(long["full_scale_mv"]), "", ""],
        ["slope of the line, 100 to 500 mV", number(short["slope"], 4), number(long["slope"], 4), "", ""],
        ["INL, 100 to 500 mV (% FS)", error_text(short["inl_pct"]), error_text(long["inl_pct"]), "1.0", status(met)],
        ["INL of the flagged steps, own line (% FS)", number(short["whole_inl_pct"], 3),
         number(long["whole_inl_pct"], 3), "", ""],
        ["missed steps (mV)", steps_text(short["missed"]), steps_text(long["missed"]), "", ""],
    ]

    def cells(row):
        if not row["flagged"]:
            return ["missed", "-"]
        return [number(row["held_mv"]), number(row["deviation_pct"], 3)]

    steps = [[f"{row['step_mv']:.0f}"] + cells(row) + cells(long_row)
             for row, long_row in zip(short["rows"], long["rows"])]
    text = [
        paragraph("Steps from 20 to 600 mV, 10 mV apart, are run one at a time at each setting. Each starts at "
                  "phase 0 of the clock, with branch A taking the first sample, and is read out 200 ns after the "
                  "step (400 ns at the long setting). The channel is calibrated once at power-up "
                  f"(code {result['baseline']['code']}), and the decision noise of the parameter file is on. Held "
                  "levels count from the held baseline before the first event, and full scale is each setting's "
                  "own held peak at 500 mV. A step whose flag is low at the readout is missed."),
        paragraph("The INL row is the largest deviation from the best-fit line over 100 to 500 mV at the short "
                  "setting. Every step is shown against that line, and the flagged steps of the whole range also "
                  "get a best-fit line of their own. The long setting is shown beside the short one, though the "
                  "row holds the short one only."),
        table(["Figure", "Short", "Long", "Limit", "Row"], summary),
        table(["Step (mV)", "Short held (mV)", "Short from line (% FS)", "Long held (mV)", "Long from line (% FS)"],
              steps),
    ]
    headline = (f"INL 100 to 500 mV {error_text(short['inl_pct'])}% FS short ({status(met)}), "
                f"{error_text(long['inl_pct'])}% FS long; missed steps (mV) {steps_text(short['missed'])} short, "
                f"{steps_text(long['missed'])} long")
    return "\n\n".join(text), headline


def describe_capture(result):
    summary = [[f"{step:.0f}", first, error_text(values["worst_pct"]), error_text(values["mean_pct"]),
                str(values["count"])] for (step, first), values in result["summary"].items()]
    phases = sorted({row["phase_ns"] for row in result["rows"]})
    columns = sorted({(row["step_mv"], row["first"]) for row in result["rows"]})
    lookup = {(row["phase_ns"], row["step_mv"], row["first"]): row["error_pct"] for row in result["rows"]}
    grid = [[f"{phase:.1f}"] + [error_text(lookup.get((phase, step, first), float("nan"))) for step, first in columns]
            for phase in phases]
    worst_row = result["worst"]
    met = abs(worst_row["error_pct"]) <= CAPTURE_LIMIT_PCT
    text = [
        paragraph("Lone steps of 100, 300 and 500 mV at the short setting start at every 0.5 ns of a 20 ns "
                  "window, which covers each phase of the 10 ns clock with either branch taking the first sample. "
                  "The phase is the step's time within the clock, counted from 0.5 ns before phi1 rises, as in the "
                  "transistor benches. The capture error is the held peak less the model's own buffered peak, both "
                  "from their baselines before the first event, in % of full scale, the held peak of a 500 mV step "
                  f"at phase 0 with branch A first ({result['full_scale_mv']:.2f} mV). A missed flag counts "
                  f"{MISSED:.0f}% FS. The decision noise of the parameter file is on."),
        paragraph(f"The worst error is {error_text(worst_row['error_pct'])}% FS ({worst_row['step_mv']:.0f} mV, "
                  f"phase {worst_row['phase_ns']:.1f} ns, branch {worst_row['first']} first), so the capture row's "
                  f"{CAPTURE_LIMIT_PCT:.0f}% FS is {status(met)}. {result['over']} of {len(result['rows'])} events "
                  f"lie beyond it, and {result['missed']} were missed."),
        table(["Step (mV)", "First branch", "Worst (% FS)", "Mean (% FS)", "Events"], summary),
        "Each event's error in % FS, by phase:",
        table(["Phase (ns)"] + [f"{step:.0f} mV, {first}" for step, first in columns], grid),
    ]
    headline = (f"worst capture error {error_text(worst_row['error_pct'])}% FS at {worst_row['step_mv']:.0f} mV, "
                f"phase {worst_row['phase_ns']:.1f} ns, branch {worst_row['first']} first ({status(met)}), "
                f"{result['over']} of {len(result['rows'])} events beyond {CAPTURE_LIMIT_PCT:.0f}% FS")
    return "\n\n".join(text), headline


def describe_pileup(result):
    settings, counts, kinds = result["settings"], result["counts"], result["kinds"]
    rows = [[KIND_NAMES[kind], str(values["frames"]), str(values["missed"]), str(values["read"]),
             number(values["worst_pct"], 3), str(values["within"])] for kind, values in kinds.items()]
    alone = kinds["alone"]
    met = alone["read"] > 0 and alone["within"] == alone["read"] and alone["missed"] == 0
    arrivals = [
        ["arrivals", str(result["arrivals"])],
        ["mean rate (Mevents/s)", number(result["rate_meps"], 3)],
        ["frames, each opened by an arrival that found none open", str(counts["opened"])],
        ["arrivals in a frame before its hold", str(counts["before_hold"])],
        ["arrivals in a frame after its hold, before its readout", str(counts["after_hold"])],
        ["arrivals under rst, after a readout", str(counts["under_rst"])],
        ["missed flags, low at the readout", str(result["missed"])],
        ["late flags, rising after the readout", str(result["late"])],
        ["false flags, outside every frame or high at its start", str(result["false"])],
        ["isolated references missed", f"{result['references_missed']} of {result['references']}"],
    ]
    text = [
        paragraph(f"Arrivals come from a Poisson process at {settings['rate_meps']:.1f} Mevents/s (seed "
                  f"{settings['seed']:.0f}), each a step of 100, 200, 300, 400 or 500 mV drawn with equal chance, at "
                  "the short setting. Arrival times are rounded to 0.5 ns. The readout side opens a frame at each "
                  "arrival that finds none open, reads hold 200 ns later and holds rst from 210 to 270 ns, with the "
                  "input returned to its baseline at 230 ns, as the transistor pile-up bench does for each of its "
                  "events. An arrival inside a frame adds its step to the input and gets no readout of its own."),
        paragraph("Each frame's held peak is compared with an isolated event of the same amplitude at the same "
                  "clock phase and first branch, run before the train, in % of full scale "
                  f"({result['full_scale_mv']:.2f} mV, the isolated 500 mV event at phase 0). The decision noise "
                  "of the parameter file is on throughout, the references included."),
        table(["Count", "Value"], arrivals),
        table(["Frames with", "Frames", "Missed flags", "Read", "Worst (% FS)",
               f"Within {PILEUP_LIMIT_PCT:.0f}% FS"], rows),
        paragraph(f"Against the pile-up row's {PILEUP_LIMIT_PCT:.0f}% FS, the frames alone until their readout "
                  f"are {status(met)}, with {alone['read'] - alone['within']} of {alone['read']} beyond it. Without "
                  "the noise such a frame would repeat its reference exactly, because the clamps start every event "
                  "from zero and the reference has the same phase, so these differences come from the noise moving "
                  "a hold by a clock. The row's own train, five events 300 ns apart, starts each event after the "
                  "clamps in the same way and cannot pile up in the model."),
    ]
    headline = (f"{len(result['results'])} frames from {result['arrivals']} arrivals at "
                f"{number(result['rate_meps'], 2)} Mevents/s; {result['missed']} missed, {result['late']} late and "
                f"{result['false']} false flags; frames alone worst {number(alone['worst_pct'], 3)}% FS "
                f"({status(met)}); {kinds['before_hold']['within']} of {kinds['before_hold']['read']} read frames "
                f"piled before the hold within {PILEUP_LIMIT_PCT:.0f}% FS")
    return "\n\n".join(text), headline


def case_name(params, settings):
    name = os.path.splitext(os.path.basename(params))[0]
    return f"{name}, {settings['bias_mv']:.2f} mV, {settings['boost_step_pct']:+.1f}%"


def describe_trim(cases):
    first = cases[0][1]["settings"]
    rows, headlines, missed = [], [], 0
    for params, result in cases:
        settings = result["settings"]
        count = len(result["rows"]) + len(result["unread"])
        missed += count - result["within"]
        rows.append([relative(params), number(settings["bias_mv"], 2), number(settings["boost_step_pct"], 1),
                     f"{result['before_within']}/{count}", number(result["before_p95_mv"], 3),
                     number(result["before_worst_mv"], 3), f"{result['within']}/{count}", number(result["p95_mv"], 3),
                     number(result["worst"], 3), number(result["terms_worst_mv"], 3), str(result["ties"]),
                     str(len(result["unread"]))])
        headlines.append(f"{case_name(params, settings)}: worst {number(result['before_worst_mv'], 3)} before, "
                         f"{number(result['worst'], 3)} mV after")
    text = [
        paragraph(f"Each case draws {first['draws']:.0f} untrimmed offsets from a normal distribution of sigma "
                  f"{first['sigma_mv']:.2f} mV (seed {first['seed']:.0f}), the same draws in every case, and powers "
                  "the model up for each, with the decision noise of its parameter file. The sigma is the untrimmed "
                  "figure of the transistor trim bench, which reads each sample to about 4 mV either way, so it "
                  "somewhat overstates the mismatch. A case gives the corner's fitted parameters, a parity bias "
                  "from the trim bench in place of the fitted one, and the step of every unit current when cal_done "
                  "ends the DAC's boost, counted positive when the units grow. Each corner runs at the upper end of "
                  "its measured bias and at the 0.1 mV target."),
        paragraph("The search after is the logic's own: four votes a bit, two of each parity, decided again on six "
                  "when they split in any other way than one parity against the other, and a tie that holds the "
                  "trial code and leaves the centring current off. After cal_done, rst holds the clamps, and the "
                  "bench ramps branch A's sample from -2.5 to +2.5 mV over 300 ns with the noise off, since the "
                  "transistor bench has none. The model has no input of its own for a branch, so the bench adds "
                  "the ramp to branch A's sample just after the model takes it. Each parity's threshold is read "
                  "as the trim bench reads it, half-way between the last low decision and the reading after it, in "
                  "steps of 0.33 mV, and the residual of a draw is the worse parity."),
        paragraph("The search before is the rule of c374109, run in the bench on the model's own comparator terms "
                  "with noise of the same size: three votes on parities P, Q and P, and a split voted again on Q, "
                  "P and Q, with the centring current on from cal_done. Its residual is the worse parity of those "
                  "terms. For the search after, the ramp's reading and the same terms agree to within "
                  f"{max(result['reading_error_mv'] for _, result in cases):.3f} mV in every case."),
        table(["Parameter file", "Bias (mV)", "Boost step (%)", "Before within", "Before p95", "Before worst",
               "After within", "After p95", "After worst", "After worst, terms", "Ties", "Unread"], rows),
        paragraph(f"Residuals are in mV, and within means within the offset row's {RESIDUAL_LIMIT_MV} mV in every "
                  "sample. A tie leaves the centring current off, and its draw is counted under ties."),
        paragraph(f"The row is {status(missed == 0)} in the model: {missed} draws over all cases lie beyond "
                  f"{RESIDUAL_LIMIT_MV} mV after the search."),
    ]
    return "\n\n".join(text), "; ".join(headlines)


def describe_fall(cases):
    first = cases[0][1]["settings"]
    rows, headlines, lost = [], [], 0
    for params, result in cases:
        settings = result["settings"]
        for name, label in (("after", "as the search leaves it"), ("off", "off"), ("before", "search before, on")):
            summary = result["summary"][name]
            if name == "after":
                lost += summary["lost"]
            rows.append([relative(params), number(settings["bias_mv"], 2), number(settings["boost_step_pct"], 1),
                         label, str(summary["centred"]), str(summary["hard"]), str(summary["lost"]),
                         number(summary["late_median_ns"], 1), number(summary["late_p95_ns"], 1),
                         number(summary["late_worst_ns"], 1), number(summary["drop_worst_mv"], 3)])
        headlines.append(f"{case_name(params, settings)}: {result['summary']['after']['lost']} lost, "
                         f"{result['summary']['off']['lost']} without the centring current, "
                         f"{result['summary']['before']['lost']} after the search before")
    text = [
        paragraph(f"Each case runs the trim record's {first['draws']:.0f} draws (seed {first['seed']:.0f}, sigma "
                  f"{first['sigma_mv']:.2f} mV) with the long setting taken during calibration. After each "
                  f"power-up a {first['step_mv']:.0f} mV step is read out 400 ns later three times: with the "
                  "centring current as the search leaves it, with the current forced off at the same code, and at "
                  "the code that the search of c374109 gives for the draw (as in the trim record) with the current "
                  "forced on, as its channel drove it. The step starts at "
                  "one of 20 phases 1 ns apart, which covers both branch parities, chosen by the draw's number. "
                  "The search runs with the decision noise of the parameter file, and the events run without it, "
                  "as the transistor benches do."),
        paragraph("Once armed, the easier parity decides a fall only when buf falls in one clock by more than the "
                  "bias plus the mean residual with its sign (m + b while A is new, b - m while B is new), and a "
                  f"100 mV long-setting event falls by at most about {FALL_PER_CLOCK_MV} mV a clock at slow_cold. "
                  "An event is lost when flag is low at the readout. Late is the time from buf's peak to trk's "
                  "fall (negative when the hold came first), and the drop is buf's peak less buf at trk's fall."),
        table(["Parameter file", "Bias (mV)", "Boost step (%)", "Centring", "Centred draws",
               f"Needing over {FALL_PER_CLOCK_MV} mV", "Lost", "Late, median (ns)", "Late, p95 (ns)",
               "Late, worst (ns)", "Drop, worst (mV)"], rows),
        paragraph(f"With the centring current as the search leaves it, {lost} events over all cases are lost."),
    ]
    return "\n\n".join(text), "; ".join(headlines)


# DRAWING
def finish(figure, axis, path, **legend):
    """Grid, legend and stamp, then the PNG at the records' resolution."""
    axis.grid(alpha=0.3)
    axis.legend(**legend)
    stamp(figure)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": SCRIPT})


def stamp(figure):
    figure.text(0.995, 0.005, SCRIPT, ha="right", va="bottom", fontsize=6, color="grey")


def draw_linearity(result, path, plt):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for setting, colour in (("short", "tab:blue"), ("long", "tab:orange")):
        rows = result["settings"][setting]["rows"]
        shown = [row for row in rows if row["flagged"] and not math.isnan(row["deviation_pct"])]
        axis.plot([row["step_mv"] for row in shown], [row["deviation_pct"] for row in shown], "o-", markersize=3,
                  color=colour, label=f"{setting} setting")
        missed = [row["step_mv"] for row in rows if not row["flagged"]]
        if missed:
            axis.plot(missed, [0.0] * len(missed), "x", color=colour, markersize=7, label=f"{setting}, missed")
    axis.axvspan(*FIT_RANGE_MV, color="grey", alpha=0.1)
    for limit in (INL_LIMIT_PCT, -INL_LIMIT_PCT):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input step (mV)")
    axis.set_ylabel("held from the 100-500 mV line (% FS)")
    axis.set_title("Held-peak linearity, real-number model", fontsize=10)
    finish(figure, axis, path, fontsize=7)


def draw_capture(result, path, plt):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    colours = {100.0: "tab:blue", 300.0: "tab:green", 500.0: "tab:red"}
    for (step, first), _ in result["summary"].items():
        rows = sorted((row for row in result["rows"] if row["step_mv"] == step and row["first"] == first),
                      key=lambda row: row["phase_ns"])
        axis.plot([row["phase_ns"] for row in rows], [min(row["error_pct"], 5.0) for row in rows],
                  "o-" if first == "A" else "s--", markersize=3, color=colours.get(step, "black"),
                  label=f"{step:.0f} mV, {first} first")
    for limit in (CAPTURE_LIMIT_PCT, -CAPTURE_LIMIT_PCT):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("step time within the 10 ns clock (ns)")
    axis.set_ylabel("held minus buffered peak (% FS)")
    figure.suptitle("Capture error against event phase, real-number model", fontsize=10)
    finish(figure, axis, path, fontsize=6, ncol=3, loc="lower center", bbox_to_anchor=(0.5, 1.08))


def draw_pileup(result, path, plt):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    colours = {"alone": "tab:green", "after_hold": "tab:blue", "before_hold": "tab:red", "clamped": "tab:purple"}
    for kind, colour in colours.items():
        rows = [row for row in result["results"] if row["kind"] == kind and row["error_pct"] != MISSED]
        axis.plot([min(row["next_ns"], 600.0) for row in rows], [row["error_pct"] for row in rows], ".", markersize=3,
                  color=colour, label=f"{KIND_NAMES[kind]} ({len(rows)})")
    for limit in (PILEUP_LIMIT_PCT, -PILEUP_LIMIT_PCT):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axis.set_yscale("symlog", linthresh=1.0)
    axis.set_xlabel("time from the frame's step to the next arrival (ns), capped at 600")
    axis.set_ylabel("held against isolated (% FS)")
    axis.set_title("Pile-up on Poisson arrivals, read frames, real-number model", fontsize=10)
    finish(figure, axis, path, fontsize=6)


def draw_trim(cases, path, plt):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    names = [case_name(params, result["settings"]) for params, result in cases]
    places = list(range(len(cases)))
    for key, shift, marker, colour, label in (
            ("before_p95_mv", -0.15, "o", "tab:orange", "before, 95th percentile"),
            ("before_worst_mv", -0.15, "x", "tab:orange", "before, worst"),
            ("p95_mv", 0.15, "o", "tab:blue", "after, 95th percentile"),
            ("worst", 0.15, "x", "tab:blue", "after, worst")):
        axis.plot([place + shift for place in places], [abs(result[key]) for _, result in cases], marker,
                  color=colour, linestyle="none", label=label)
    axis.axhline(RESIDUAL_LIMIT_MV, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xticks(places)
    axis.set_xticklabels(names, rotation=60, ha="right", fontsize=6)
    axis.set_ylabel("worse parity's residual (mV)")
    axis.set_title("Trim residual before and after the tie rule, real-number model", fontsize=10)
    finish(figure, axis, path, fontsize=6)


def draw_fall(cases, path, plt):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    colours = iter(["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink",
                    "tab:grey"])
    for params, result in cases:
        colour = next(colours, "black")
        lines = result["summary"]["after"]["lines"]
        held = [line for line in lines if line["flag"] == 1 and line["hold_ns"] >= 0]
        lost = [line for line in lines if line not in held]
        label = case_name(params, result["settings"])
        axis.plot([needed_fall(line) for line in held], [line["hold_ns"] - line["peak_ns"] for line in held], ".",
                  markersize=3, color=colour, label=label)
        if lost:
            axis.plot([needed_fall(line) for line in lost], [250.0] * len(lost), "x", markersize=5, color=colour)
    axis.axvline(FALL_PER_CLOCK_MV, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("fall the easier parity needs in one clock (mV)")
    axis.set_ylabel("trk's fall after buf's peak (ns); x lost")
    axis.set_title("100 mV long-setting event after the trim, real-number model", fontsize=10)
    finish(figure, axis, path, fontsize=6)


RECORDS = {
    "linearity": ("Held-peak linearity", linearity, describe_linearity, draw_linearity),
    "capture": ("Capture error over the event phase", capture, describe_capture, draw_capture),
    "pileup": ("Pile-up on Poisson arrivals", pileup, describe_pileup, draw_pileup),
    "trim": ("Trim residual over drawn offsets", trim, describe_trim, draw_trim),
    "fall": ("Slow 100 mV event after the trim", fall, describe_fall, draw_fall),
}

# Records whose section gathers several cases, each from a log and a parameter file of its own
CASE_RECORDS = ("trim", "fall")

HEADER = """Model records
=============

These records run the real-number model of the channel, with its own logic, in Icarus. They are too
long for CI and stand beside the transistor benches, whose figures they do not replace. The model is
driven as the transistor benches drive the channel: the same two-phase clock, a power-up with the
start-up trim, and readout and rst strobes. Every input step has a 5 ns edge, made of ten steps of
0.5 ns, and the 2 kOhm source is not modelled.

Each section is written by records/records.py when its make target runs (``make records`` runs them
all), and gives the date, the command, the parameter file and any failure of that run. A target fails
when its run fails, and a row that the model misses is written down as missed.
"""


# DOCUMENT
def split_sections(text):
    """The text before the first section, and each section's title and body, in order."""
    lines = text.splitlines()
    starts = [index for index in range(len(lines) - 1)
              if lines[index].strip() and set(lines[index + 1].strip()) == {"-"}
              and len(lines[index + 1].strip()) >= len(lines[index].strip())]
    header = "\n".join(lines[:starts[0]] if starts else lines).rstrip() + "\n"
    sections = []
    for number, start in enumerate(starts):
        stop = starts[number + 1] if number + 1 < len(starts) else len(lines)
        sections.append((lines[start].strip(), "\n".join(lines[start + 2:stop]).strip()))
    return header, sections


def update_document(path, title, body):
    """Replaces the section of that title, or adds it in the records' order, and keeps the rest."""
    if os.path.exists(path):
        with open(path) as handle:
            header, sections = split_sections(handle.read())
    else:
        header, sections = HEADER, []
    found = dict(sections)
    found[title] = body
    order = [name for name, *_ in RECORDS.values()]
    titles = [name for name in order if name in found] + [name for name, _ in sections if name not in order]
    parts = [header.rstrip()]
    for name in titles:
        parts.append(f"{name}\n{'-' * len(name)}\n\n{found[name]}")
    with open(path + ".new", "w") as handle:
        handle.write("\n\n".join(parts) + "\n")
    os.replace(path + ".new", path)


def relative(path):
    full = os.path.abspath(path)
    return os.path.relpath(full, ROOT) if full.startswith(ROOT + os.sep) else full


def run_line(options):
    seconds = f"{options.seconds:.0f} s" if options.seconds >= 1 else "under 1 s"
    files = list(dict.fromkeys(relative(params) for params in options.params))
    named = ", ".join(f"``{name}``" for name in files)
    return paragraph(f"Written by {SCRIPT} from a run on {options.date} of ``{options.command}`` ({seconds} in "
                     f"Icarus), parameter file{'s' if len(files) > 1 else ''} {named}.")


def failure_reason(options, text):
    """The simulator's status and its last fatal or error line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    stops = [line for line in lines if "FATAL" in line or "error" in line.lower()]
    last = stops[-1] if stops else lines[-1] if lines else "no output"
    return f"the simulation ended with status {options.status}: {last}"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("logs", nargs="+", metavar="log", help="one log, or one a case for " + ", ".join(CASE_RECORDS))
    parser.add_argument("--params", action="append", required=True, help="the model's parameter file, one a log")
    parser.add_argument("--command", required=True, help="the command that ran the record")
    parser.add_argument("--status", type=int, default=0, help="the simulator's exit status")
    parser.add_argument("--seconds", type=float, default=0.0, help="the simulation's run time")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc", "model_records.rst"))
    parser.add_argument("--plot", help="the PNG to draw; no plot without it")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    options = parser.parse_args(arguments)
    title, compute, describe, draw = RECORDS[options.record]
    if len(options.params) != len(options.logs):
        parser.error("give one --params for every log")
    if options.record not in CASE_RECORDS and len(options.logs) != 1:
        parser.error(f"the {options.record} record reads one log")

    failure, body, headline, result = None, "", "", None
    texts = []
    for log in options.logs:
        try:
            with open(log) as handle:
                texts.append(handle.read())
        except OSError as error:
            failure = f"the log {relative(log)} cannot be read ({error.strerror})"
            break
    if failure is None and options.status != 0:
        failure = failure_reason(options, "\n".join(texts))
    if failure is None:
        try:
            if options.record in CASE_RECORDS:
                result = [(params, compute(parse(text))) for params, text in zip(options.params, texts)]
            else:
                result = compute(parse(texts[0]))
            body, headline = describe(result)
        except BadInput as error:
            failure = f"the log does not give the record ({error})"

    parts = [run_line(options)]
    if failure:
        parts.append(paragraph(f"The run failed, so this record holds no result: {failure}."))
        if options.plot and os.path.exists(options.plot):
            os.remove(options.plot)
    else:
        parts.append("The run had no failure.")
        parts.append(body)
        if options.plot:
            import matplotlib
            matplotlib.use("Agg")
            import matplotlib.pyplot as plt

            draw(result, options.plot, plt)
            plt.close("all")
            name = os.path.basename(options.plot)
            parts.append(f".. image:: {name}\n   :alt: {title}, plot drawn by {SCRIPT}")
    update_document(options.doc, title, "\n\n".join(parts))

    if failure:
        print(f"records.py: {options.record}: {failure}", file=sys.stderr)
        return 1
    print(f"{options.record}: {headline}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
