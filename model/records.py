"""Records too long for CI, run on the real-number model alone, each written into doc/model_records.rst."""

import datetime
import math
import os
import random
import re
import statistics
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model as bench  # noqa: E402
from fit import BadInput, ramps, read_table, shape  # noqa: E402

DOCUMENT = os.path.join(ROOT, "doc", "model_records.rst")
FIRST_EVENT_NS = 1300.0
SEED = 20261224
PERIOD_NS = {"short": 300.0, "long": 600.0}


# PARAMETERS
def read_params(path):
    found = {}
    with open(path) as file:
        for line in file:
            words = line.split("#", 1)[0].split()
            if words:
                if len(words) != 2:
                    raise BadInput(f"{path}: '{line.strip()}' is not 'name value'")
                found[words[0]] = float(words[1])
    missing = [name for name in bench.ORDER if name not in found]
    if missing:
        raise BadInput(f"{path} gives no {', '.join(missing)}")
    return found


def write_params(path, params, title):
    with open(path, "w") as file:
        file.write(f"# {title}\n")
        for name in bench.ORDER:
            file.write(f"{name} {params[name]:.6g}\n")


def buffered_peak(params, setting, step):
    """Peak of buf above its level for a step with the benches' 5 ns edge, from the contract's equation."""
    tau11, tau22, tau21 = (params[f"tau{pair}_{setting}_ns"] for pair in ("11", "22", "21"))
    b, c = 1 / tau11 + 1 / tau22 + 1 / tau21, 1 / (tau11 * tau22)
    s1, s2 = (-b + math.sqrt(b * b - 4 * c)) / 2, (-b - math.sqrt(b * b - 4 * c)) / 2
    times = [0.1 * k for k in range(int(4 * tau22 + 2 * tau11) * 10)]
    segments = ramps([0.0, bench.EDGE_NS, bench.EDGE_NS + 1], [0.0, step, step])
    scale = params["buffer_gain"] * params[f"gain_{setting}"] / (tau22 * (s1 - s2))
    return max(shape(s1, s2, segments, times)) * scale


# RUNS
class Runner:
    """Replays stimuli on the model in one build folder, compiling once."""

    def __init__(self, name, params):
        self.folder = os.path.join(ROOT, "build", "records", name)
        os.makedirs(self.folder, exist_ok=True)
        self.params = params
        self.built = False

    def run(self, lines, name, params=None):
        path = os.path.join(self.folder, f"{name}.params")
        write_params(path, params or self.params, "parameters of this record run")
        bench.icarus(ROOT, self.folder, path, lines, name, build=not self.built)
        self.built = True
        return read_table(bench.read(self.folder, f"{name}.txt"), ("hold", "flag"))

    def events(self, events, name):
        return bench.held_peaks(self.run(bench.replay_lines(events), name), events)


def line_fit(x, y):
    mean_x, mean_y = statistics.fmean(x), statistics.fmean(y)
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sum((a - mean_x) ** 2 for a in x)
    return mean_y - slope * mean_x, slope


# LINEARITY
def linearity(params):
    """Held peak from 20 to 600 mV in 10 mV steps at both settings, one event phase."""
    runner = Runner("linearity", params)
    steps = [round(0.02 + 0.01 * k, 3) for k in range(59)]
    rows, failures = [], []
    for setting in ("short", "long"):
        events = tuple((FIRST_EVENT_NS + PERIOD_NS[setting] * k, step, setting) for k, step in enumerate(steps))
        found = runner.events(events, setting)
        missed = [step for step, _, _, flagged in found if not flagged]
        held = {step: level for step, _, level, flagged in found if flagged}
        if 0.5 not in held:
            failures.append(f"{setting}: the 500 mV event was not held")
            continue
        scale = held[0.5]
        for low, high in ((0.1, 0.5), (0.02, 0.6)):
            chosen = [step for step in held if low - 1e-9 <= step <= high + 1e-9]
            offset, slope = line_fit(chosen, [held[step] for step in chosen])
            worst = max(chosen, key=lambda step: abs(held[step] - offset - slope * step))
            inl = abs(held[worst] - offset - slope * worst) / scale * 100
            rows.append((setting, f"{low * 1e3:g} to {high * 1e3:g}", f"{inl:.3f}", f"{worst * 1e3:g}", f"{scale * 1e3:.2f}", str(len(missed))))
            if (setting, low) == ("short", 0.1) and inl > 1.0:
                failures.append(f"INL of {inl:.3f}% FS from 100 to 500 mV at the short setting, over the specification's 1%")
        if missed:
            failures.append(f"{setting}: {len(missed)} events not flagged ({', '.join(f'{step * 1e3:g}' for step in missed[:5])} mV ...)")
    table = ("Setting", "Steps (mV)", "INL (%FS)", "Worst step (mV)", "FS (mV)", "Missed")
    return table, rows, failures, "The specification's INL row (1% FS, 100 to 500 mV, short setting) is judged on transistors; this is the model's."


# PHASES
def phases(params):
    """Held against buffered peak for events every 0.5 ns across 20 ns (both parities), three amplitudes."""
    runner = Runner("phases", params)
    steps = (0.1, 0.3, 0.5)
    events = tuple((FIRST_EVENT_NS + (PERIOD_NS["short"] + 0.5) * (40 * index + k), step, "short")
                   for index, step in enumerate(steps) for k in range(40))
    found = runner.events(events, "short")
    full = [level for (start, step, _), (_, _, level, flagged) in zip(events, found) if step == 0.5 and flagged]
    if not full:
        return None, [], ["no 500 mV event was held"], ""
    scale = statistics.median(full)
    rows, failures = [], []
    for step in steps:
        peak = buffered_peak(params, "short", step)
        errors = [(abs(level - peak) / scale * 100, (start - FIRST_EVENT_NS) % 20.0)
                  for (start, amplitude, _), (_, _, level, flagged) in zip(events, found) if amplitude == step and flagged]
        missed = sum(1 for (start, amplitude, _), (*_, flagged) in zip(events, found) if amplitude == step and not flagged)
        worst, phase = max(errors) if errors else (math.nan, math.nan)
        rows.append((f"{step * 1e3:g}", f"{worst:.3f}", f"{phase:.1f}", f"{statistics.fmean(e for e, _ in errors):.3f}", str(missed)))
        if missed:
            failures.append(f"{step * 1e3:g} mV: {missed} events not flagged")
        if worst > 1.0:
            failures.append(f"{step * 1e3:g} mV: capture error up to {worst:.3f}% FS, over the 1% of the own row capture_phases")
    table = ("Step (mV)", "Worst error (%FS)", "At phase (ns)", "Mean error (%FS)", "Missed")
    return table, rows, failures, f"FS is the median held 500 mV event, {scale * 1e3:.2f} mV. The own row capture_phases (1% FS) is judged on transistors."


# PILE-UP
RATE_PER_NS = 3.3e-3
ARRIVALS = 600
PILEUP_STEP_V = 0.3


def pileup_stimulus(arrivals):
    """Cycles of the readout: each opens at an arrival while idle, reads at 200 ns and resets from 210 to
    270 ns; arrivals before the input returns at 230 ns pile onto it, later ones inside the cycle are lost."""
    given, rst, cycles, lost = [(0.0, bench.BASELINE_V)], [(0.0, 0.0)], [], 0
    cycle = None
    for time in arrivals:
        if cycle is not None and time < cycle["start"] + 275.0:
            if time < cycle["start"] + bench.INPUT_BACK_NS + bench.READOUT_NS["short"]:
                cycle["count"] += 1
                cycle["steps"].append(time)
            else:
                lost += 1
            continue
        cycle = {"start": time, "count": 1, "steps": [time]}
        cycles.append(cycle)
    for cycle in cycles:
        level = bench.BASELINE_V
        for time in cycle["steps"]:
            given += [(time, level), (time + bench.EDGE_NS, level + PILEUP_STEP_V)]
            level += PILEUP_STEP_V
        back = cycle["start"] + bench.READOUT_NS["short"] + bench.INPUT_BACK_NS
        given += [(back, level), (back + bench.EDGE_NS, bench.BASELINE_V)]
        readout = cycle["start"] + bench.READOUT_NS["short"]
        rst += [(readout + bench.RST_START_NS, 0.0), (readout + bench.RST_START_NS + bench.EDGE_NS, 1.0),
                (readout + bench.RST_START_NS + 60.0, 1.0), (readout + bench.RST_START_NS + 65.0, 0.0)]
    return given, rst, cycles, lost


def pileup(params):
    """Poisson arrivals at 3.3 Mevents/s after one full-scale and one isolated 300 mV event."""
    runner = Runner("pileup", params)
    draw = random.Random(SEED)
    time, arrivals = FIRST_EVENT_NS + 2 * 1000.0, []
    while len(arrivals) < ARRIVALS:
        time += draw.expovariate(RATE_PER_NS)
        arrivals.append(round(time, 3))
    reference = ((FIRST_EVENT_NS, 0.5, "short"), (FIRST_EVENT_NS + 1000.0, PILEUP_STEP_V, "short"))
    given, strobes = bench.stimulus(reference)
    train, rst, cycles, lost = pileup_stimulus(arrivals)
    given = [point for point in given if point[0] < arrivals[0] - 50.0] + train[1:]
    rst = [point for point in strobes["rst"] if point[0] < arrivals[0] - 50.0] + rst[1:]
    stop = cycles[-1]["start"] + bench.READOUT_NS["short"] + bench.END_AFTER_NS
    crossings = sorted((time, name, level) for name, points in (("rst", rst), ("sel_long", strobes["sel_long"]), ("pd", strobes["pd"]))
                       for time, level in bench.half_swing(points))
    lines = [f"{name} {time:.4f} {level}" for time, name, level in crossings]
    lines += [f"in {time:.4f} {volts:.6f}" for time, volts in given] + [f"stop {stop:.4f}"]
    table = runner.run(lines, "pileup")
    events = reference + tuple((cycle["start"], PILEUP_STEP_V, "short") for cycle in cycles)
    found = bench.held_peaks(table, events)
    (_, _, scale, scale_flagged), (_, _, isolated, isolated_flagged) = found[:2]
    if not (scale_flagged and isolated_flagged):
        return None, [], ["the full-scale or the isolated reference event was not held"], ""
    single = [(abs(level - isolated) / scale * 100, flagged) for cycle, (_, _, level, flagged) in zip(cycles, found[2:]) if cycle["count"] == 1]
    errors = [error for error, flagged in single if flagged]
    missed = sum(1 for _, flagged in single if not flagged)
    within = sum(1 for error in errors if error <= 1.0)
    rows = [(str(len(arrivals)), str(len(cycles)), str(len(single)), str(sum(1 for cycle in cycles if cycle["count"] > 1)), str(lost),
             f"{within} of {len(errors)}", f"{max(errors):.3f}", f"{statistics.fmean(errors):.3f}", str(missed))]
    table = ("Arrivals", "Readouts", "Single-event readouts", "Piled-up readouts", "Lost in reset",
             "Single events within 1% FS", "Worst single (%FS)", "Mean single (%FS)", "Missed")
    failures = [f"{missed} single events not flagged"] if missed else []
    if within < len(errors):
        failures.append(f"{len(errors) - within} of {len(errors)} single events held more than 1% FS from the isolated one")
    return table, rows, failures, (f"Seed {SEED}. Each single-event readout is compared with an isolated 300 mV event "
                                   f"({isolated * 1e3:.2f} mV held, FS {scale * 1e3:.2f} mV).")


# TRIM
DRAWS = 300


def trim(params, sigma_mv):
    """The start-up trim on 300 untrimmed offsets drawn around the fitted one, the residual per parity."""
    runner = Runner("trim", params)
    draw = random.Random(SEED)
    lines = ["pd 0.0000 1", "rst 0.0000 0", "sel_long 0.0000 0", f"pd {bench.PD_FALL_NS + 2.5:.4f} 0",
             f"in 0.0000 {bench.BASELINE_V:.6f}", f"in 1250.0000 {bench.BASELINE_V:.6f}", "stop 1250.0000"]
    residuals, codes = [], []
    for index in range(DRAWS):
        offset = params["offset_mv"] + draw.gauss(0.0, sigma_mv)
        runner.run(lines, "trim", params | {"offset_mv": offset})
        found = re.findall(r"(?m)^trim code (\d+)$", bench.read(runner.folder, "trim.log"))
        if len(found) != 1:
            raise BadInput(f"draw {index}: the model printed no trim code")
        code = int(found[0])
        towards_a = offset - params["dac_lsb_mv"] * (code - 64) - params["centre_mv"]
        residuals.append(max((towards_a + params["parity_bias_mv"], towards_a - params["parity_bias_mv"]), key=abs))
        codes.append(code)
    worst = max(residuals, key=abs)
    within = sum(1 for residual in residuals if abs(residual) <= 0.75)
    rows = [(str(DRAWS), f"{sigma_mv:g}", f"{worst:.3f}", f"{within} of {DRAWS}", f"{statistics.fmean(residuals):.3f}",
             f"{statistics.pstdev(residuals):.3f}", f"{min(codes)} to {max(codes)}")]
    table = ("Draws", "Untrimmed sigma (mV)", "Worst residual (mV)", "Within 0.75 mV", "Mean (mV)", "Sigma (mV)", "Codes")
    failures = [f"{DRAWS - within} of {DRAWS} draws above 0.75 mV"] if within < DRAWS else []
    return table, rows, failures, (f"Seed {SEED}. The residual of a draw is its worse branch parity's offset after the trim, with "
                                   "the centring current on. The specification's row (0.75 mV) is judged on transistors.")


# DOCUMENT
def rst_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def record(name, command, params_path, result):
    header, rows, failures, note = result
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    body = [f"Run {stamp} with ``{command}``, parameters from ``{os.path.relpath(params_path, ROOT)}``.", ""]
    if header:
        body += [rst_table(header, rows), ""]
    if note:
        body += [note, ""]
    body += [f"Failed: {failure}." for failure in failures] or ["No failure."]
    with open(DOCUMENT) as file:
        text = file.read()
    pattern = re.compile(rf"(\.\. record {name}\n)(.*?)(\n\.\. end {name}\n)", re.S)
    if not pattern.search(text):
        raise BadInput(f"{os.path.relpath(DOCUMENT, ROOT)} has no '.. record {name}' section")
    text = pattern.sub(lambda match: match[1] + "\n" + "\n".join(body) + "\n" + match[3], text)
    with open(DOCUMENT, "w") as file:
        file.write(text)
    return not failures


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("linearity", "phases", "pileup", "trim"):
        print("usage: records.py linearity|phases|pileup|trim PARAMS [UNTRIMMED_SIGMA_MV]", file=sys.stderr)
        return 2
    name, params_path = arguments[0], os.path.abspath(arguments[1])
    command = "make record-" + name + (f" UNTRIMMED_SIGMA_MV={arguments[2]}" if name == "trim" and len(arguments) > 2 else "")
    try:
        params = read_params(params_path)
        if name == "trim":
            if len(arguments) != 3:
                raise BadInput("the trim record needs the untrimmed sigma in mV")
            result = trim(params, float(arguments[2]))
        else:
            result = {"linearity": linearity, "phases": phases, "pileup": pileup}[name](params)
    except (OSError, ValueError, BadInput, subprocess.SubprocessError) as error:
        result = (None, [], [str(error)], "")
    passed = record(name, command, params_path, result)
    print(f"{name}: {'no failure' if passed else '; '.join(result[2])}; see {os.path.relpath(DOCUMENT, ROOT)}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
