"""Datasheet plots, drawn from the output that signoff keeps of each bench run."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import events  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
BLOCKS = (("bias", "bias_uw"), ("shaper", "shaper_uw"), ("buffer", "buffer_uw"),
          ("sample-and-hold", "sample_hold_uw"), ("detector", "detector_uw"))
PARAM = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class BadRun(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BadRun(f"cannot read {path}: {error.strerror}") from None


def figures(path, names):
    values = events.parse(read(path))
    missing = [name for name in names if name not in values]
    if missing:
        raise BadRun(f"{path} lacks {', '.join(missing)}")
    return values


# EVENT TIMES
# The linearity deck gives each step's time as a parameter t1, t2 ... in seconds with a suffix.
def step_times(deck):
    times = {}
    for line in read(deck).splitlines():
        match = PARAM.match(line.strip())
        if not match:
            continue
        for name, value in re.findall(r"\bt(\d+)\s*=\s*([0-9.]+[munp]?)", match[1]):
            number, unit = re.fullmatch(r"([0-9.]+)([munp]?)", value).groups()
            times[int(name)] = float(number) * SCALE[unit]
    if not times:
        raise BadRun(f"{deck} gives no step times")
    return times


# LINEARITY AND CAPTURE
def linearity(folder):
    """Each event's held peak against its buffered peak, and against the best-fit line, in % FS."""
    run = os.path.join(folder, "run.log")
    values = events.parse(read(run))
    try:
        found = events.events(values)
        scale = events.full_scale(found)
    except events.BadInput as error:
        raise BadRun(f"{run}: {error}") from None
    times = step_times(os.path.join(folder, "run.sp"))
    missing = sorted(set(found) - set(times))
    if missing:
        raise BadRun(f"{folder}: no step time for events {missing}")
    steps = [found[number]["step"] for number in found]
    levels = [events.held(found[number], found) for number in found]
    mean_step, mean_level = sum(steps) / len(steps), sum(levels) / len(levels)
    slope = sum((x - mean_step) * (y - mean_level) for x, y in zip(steps, levels)) / sum((x - mean_step) ** 2 for x in steps)
    offset = mean_level - slope * mean_step
    rows = []
    for number, event in found.items():
        held = events.held(event, found)
        rows.append({
            "step_mv": event["step"] * 1e3,
            "phase_ns": round(times[number] * 1e9 % 10, 3),
            "capture_pct": (held - events.peak(event, found)) / scale * 100,
            "inl_pct": (held - (offset + slope * event["step"])) / scale * 100,
        })
    return rows


# TRIM
def trim(folder):
    """Signed residual of each mismatch sample by corner, and the count of samples that printed none."""
    residuals, unread = {}, {}
    for corner in CORNERS:
        samples = sorted(name for name in os.listdir(folder) if re.fullmatch(rf"{corner}_sample_\d+", name))
        if not samples:
            raise BadRun(f"{folder} holds no sample of {corner}")
        residuals[corner], unread[corner] = [], 0
        for sample in samples:
            # A sample whose simulation stopped has its run.log but no post.log.
            post = os.path.join(folder, sample, "post.log")
            if not os.path.exists(post) and os.path.exists(os.path.join(folder, sample, "run.log")):
                unread[corner] += 1
                continue
            values = events.parse(read(post))
            if "residual_signed_mv" in values and math.isfinite(values["residual_signed_mv"]):
                residuals[corner].append((int(sample.rsplit("_", 1)[1]), values["residual_signed_mv"]))
            elif "offset.py: the residual needs" in read(post):
                unread[corner] += 1
            else:
                raise BadRun(f"{post} gives neither a residual nor the reason for none")
    return residuals, unread


# POWER
def power(folder):
    transistors = figures(os.path.join(folder, "run.log"), [key for _, key in BLOCKS])
    logic = figures(os.path.join(folder, "post.log"), ["logic_uw", "mean_uw"])
    parts = [(name, transistors[key]) for name, key in BLOCKS] + [("logic", logic["logic_uw"])]
    return parts, logic["mean_uw"]


# DRAWING
def draw_linearity(runs, path, plt):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner, rows in runs.items():
        steps = [row["step_mv"] for row in rows]
        upper.plot(steps, [row["capture_pct"] for row in rows], "o", color=COLOURS[corner], label=corner)
        lower.plot(steps, [row["inl_pct"] for row in rows], "o", color=COLOURS[corner], label=corner)
    for axis, limit, title in ((upper, 1.0, "held minus buffered peak (% FS)"), (lower, 1.0, "INL, best-fit line (% FS)")):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.axhline(-limit, color="grey", linestyle="--", linewidth=0.8)
        axis.set_ylabel(title)
        axis.grid(alpha=0.3)
    upper.legend(fontsize=8)
    lower.set_xlabel("input step (mV)")
    figure.suptitle("Held peak, linearity bench, schematic, short setting", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def draw_phase(runs, path, plt):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, rows in runs.items():
        axis.plot([row["phase_ns"] for row in rows], [row["capture_pct"] for row in rows], "o",
                  color=COLOURS[corner], label=corner)
    axis.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-1.0, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("step time within the 10 ns clock (ns)")
    axis.set_ylabel("held minus buffered peak (% FS)")
    axis.set_title("Capture error against event phase, linearity bench, schematic", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def draw_trim(residuals, unread, path, plt):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for position, corner in enumerate(CORNERS):
        points = residuals[corner]
        axis.plot([position + (seed - 10.5) / 50 for seed, _ in points], [value for _, value in points], "o",
                  color=COLOURS[corner])
    axis.axhline(0.75, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-0.75, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels([f"{corner}\n({len(residuals[corner])} read, {unread[corner]} not)" for corner in CORNERS])
    axis.set_ylabel("residual offset (mV)")
    axis.set_title("Trim residual over 20 mismatch seeds, trim bench, schematic core", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def draw_power(parts, mean, path, plt):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    names = [name for name, _ in parts]
    axis.barh(names, [value for _, value in parts], color="tab:blue")
    for row, (_, value) in enumerate(parts):
        axis.text(value + 0.8, row, f"{value:.1f}", va="center", fontsize=8)
    axis.invert_yaxis()
    axis.set_xlabel("mean power (uW)")
    axis.set_title(f"Power by block at 3.3 Mevents/s, typical, {mean:.1f} uW in all", fontsize=10)
    axis.grid(axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="a signoff spec folder of the channel, such as build/signoff/morpeak/spec")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    options = parser.parse_args(arguments)
    try:
        linear = {corner: linearity(os.path.join(options.spec, "linearity", corner)) for corner in CORNERS}
        residuals, unread = trim(os.path.join(options.spec, "trim"))
        parts, mean = power(os.path.join(options.spec, "power", "typical"))
    except BadRun as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    draw_linearity(linear, os.path.join(options.out, "plot_linearity.png"), plt)
    draw_phase(linear, os.path.join(options.out, "plot_phase.png"), plt)
    draw_trim(residuals, unread, os.path.join(options.out, "plot_trim.png"), plt)
    draw_power(parts, mean, os.path.join(options.out, "plot_power.png"), plt)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
