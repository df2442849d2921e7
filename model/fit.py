"""Parameters of the real-number channel model, fitted to the output of the block decks of the model bench."""

import math
import os
import re
import statistics
import sys


sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import tables  # noqa: E402
from events import BadInput  # noqa: E402


# TABLES
def read_table(text, columns):
    return tables.read_table(text, columns, shortest=10)


value_at = tables.value_at


def mean_between(times, values, start, stop):
    chosen = [value for time, value in zip(times, values) if start <= time <= stop]
    if not chosen:
        raise BadInput(f"nothing recorded between {start:.4g} and {stop:.4g} s")
    return sum(chosen) / len(chosen)


# STEP RESPONSE
def ramps(times, values):
    """The input as straight segments (start, stop, slope), from the samples of a piecewise-linear source."""
    slopes = [(b - a) / (tb - ta) for ta, tb, a, b in zip(times, times[1:], values, values[1:])]
    largest = max(map(abs, slopes), default=0)
    if largest == 0:
        raise BadInput("the input never moves")
    found = []
    for index, slope in enumerate(slopes):
        if abs(slope) < 1e-6 * largest:
            continue
        if found and found[-1][1] == times[index] and abs(found[-1][2] - slope) <= 1e-3 * largest:
            found[-1][1] = times[index + 1]
        else:
            found.append([times[index], times[index + 1], slope])
    return [tuple(segment) for segment in found]


def ramp_integral(s1, s2, age):
    """Integral of (e^(s1 t) - e^(s2 t)) from 0 to age, the response to a unit ramp."""
    if age <= 0:
        return 0.0
    return math.expm1(s1 * age) / s1 - math.expm1(s2 * age) / s2


def shape(s1, s2, segments, times):
    """The response of e^(s1 t) - e^(s2 t) to the input segments, before any amplitude."""
    shaped = []
    for time in times:
        total = 0.0
        for start, stop, slope in segments:
            if time > start:
                total += slope * (ramp_integral(s1, s2, time - start) - ramp_integral(s1, s2, time - stop))
        shaped.append(total)
    return shaped


def amplitude(basis, target):
    """Least-squares scale of basis onto target, and the squared error left."""
    power = sum(value * value for value in basis)
    if power == 0:
        return 0.0, sum(value * value for value in target)
    scale = sum(b * t for b, t in zip(basis, target)) / power
    return scale, sum((t - scale * b) ** 2 for b, t in zip(basis, target))


def nelder_mead(function, start, step, rounds=400, tolerance=1e-10):
    points = [list(start)] + [[value + (step if index == axis else 0) for index, value in enumerate(start)] for axis in range(len(start))]
    scores = [function(point) for point in points]
    for _ in range(rounds):
        order = sorted(range(len(points)), key=scores.__getitem__)
        points, scores = [points[index] for index in order], [scores[index] for index in order]
        if abs(scores[-1] - scores[0]) <= tolerance * (abs(scores[0]) + 1e-30):
            break
        centre = [sum(point[axis] for point in points[:-1]) / (len(points) - 1) for axis in range(len(start))]

        def toward(share):
            return [c + share * (w - c) for c, w in zip(centre, points[-1])]

        reflected = toward(-1)
        score = function(reflected)
        if score < scores[0]:
            expanded = toward(-2)
            expanded_score = function(expanded)
            points[-1], scores[-1] = (expanded, expanded_score) if expanded_score < score else (reflected, score)
        elif score < scores[-2]:
            points[-1], scores[-1] = reflected, score
        else:
            contracted = toward(0.5)
            contracted_score = function(contracted)
            if contracted_score < scores[-1]:
                points[-1], scores[-1] = contracted, contracted_score
            else:
                for index in range(1, len(points)):
                    points[index] = [b + 0.5 * (p - b) for b, p in zip(points[0], points[index])]
                    scores[index] = function(points[index])
    best = min(range(len(points)), key=scores.__getitem__)
    return points[best], scores[best]


def fit_step(segments, times, response):
    """Poles s1 > s2 (per ns) and amplitude A of A (e^(s1 t) - e^(s2 t)) that best follow the response."""

    def error(logs):
        tau1, tau2 = math.exp(logs[0]), math.exp(logs[1])
        if abs(tau1 - tau2) < 1e-6 * tau1:
            return math.inf
        return amplitude(shape(-1 / tau1, -1 / tau2, segments, times), response)[1]

    grid = [math.log(10 ** (exponent / 8)) for exponent in range(0, 33)]
    start = min(((slow, fast) for slow in grid for fast in grid if fast < slow), key=error)
    (log_slow, log_fast), _ = nelder_mead(error, start, 0.1)
    tau_slow, tau_fast = sorted((math.exp(log_slow), math.exp(log_fast)), reverse=True)
    s1, s2 = -1 / tau_slow, -1 / tau_fast
    scale, residual = amplitude(shape(s1, s2, segments, times), response)
    return s1, s2, scale, math.sqrt(residual / len(times))


def through_origin(x, y):
    """Slope of the least-squares line through the origin."""
    power = sum(value * value for value in x)
    if power == 0:
        raise BadInput("a regression has nothing to stand on")
    return sum(a * b for a, b in zip(x, y)) / power


# SHAPER AND BUFFER
SHAPER_COLUMNS = ("input", "cr_short", "sh_short", "buf_short", "cr_long", "sh_long", "buf_long")
QUIET_NS = 40.0
FIT_STEP_NS = 0.5

# buf is read where it has settled from the delay line's switch edges, between phi2's rise and the
# next phi1: 6 to 10 ns into each 10 ns clock.
CLOCK_NS = 10.0
SETTLED_FROM_NS = 6.0

# The response rises later than a second-order one (the source resistance, the body capacitance of the
# rppd segments and the buffer add poles), so the fit takes the part around the peak that the hold sees.
FIT_FROM = 0.7
FIT_TO = 1.5


def settled(time_ns):
    return (time_ns % CLOCK_NS) >= SETTLED_FROM_NS


def step_response(table, setting):
    """Poles, amplitude, R2C2, buffer gain and rest levels of one setting, from its step response.

    The response alone fixes s1, s2 and the amplitude. R2C2 comes from cr - sh = R2C2 d(sh)/dt, which holds
    at the node between R2 and C2, and the other two constants follow from s1 and s2."""
    times = [time * 1e9 for time in table["time"]]
    cr, sh, buf = (table[f"{node}_{setting}"] for node in ("cr", "sh", "buf"))
    segments = ramps(times, table["input"])
    start = segments[0][0]
    if start - QUIET_NS < times[0]:
        raise BadInput("the input moves before its quiet window ends")
    quiet = [time for time in times if settled(time) and start - QUIET_NS <= time <= start]
    rest = {name: statistics.fmean(value_at(times, values, time) for time in quiet) for name, values in (("cr", cr), ("sh", sh), ("buf", buf))}

    calm = [index for index, time in enumerate(times) if settled(time)]
    top = times[max(calm, key=buf.__getitem__)]
    peaking = top - start
    if start + FIT_TO * peaking > times[-1] or top <= segments[-1][1]:
        raise BadInput(f"the {setting} response does not peak and fall within the run")
    first = start + FIT_FROM * peaking
    grid = [first + FIT_STEP_NS * k for k in range(int((FIT_TO - FIT_FROM) * peaking / FIT_STEP_NS) + 1)]
    window = [time for time in grid if settled(time)]
    response = [value_at(times, buf, time) - rest["buf"] for time in window]
    s1, s2, scale, rms = fit_step(segments, window, response)

    # node equation at the output of R2
    slope = [(value_at(times, sh, time + FIT_STEP_NS) - value_at(times, sh, time - FIT_STEP_NS)) / (2 * FIT_STEP_NS) for time in window]
    across = [value_at(times, cr, time) - value_at(times, sh, time) - rest["cr"] + rest["sh"] for time in window]
    tau22 = through_origin(slope, across)

    # The buffer slews on the rise, so its gain is taken near the peak, where sh moves slowly.
    shaped = [value_at(times, sh, time) - rest["sh"] for time in window]
    buffer_gain = through_origin(shaped, response)

    if tau22 <= 0 or buffer_gain <= 0 or scale <= 0:
        raise BadInput(f"the {setting} setting gives R2C2 = {tau22:.4g} ns, a buffer gain of {buffer_gain:.4g} and an amplitude of {scale:.4g}")
    return {"s1": s1, "s2": s2, "scale": scale, "tau22": tau22, "buffer_gain": buffer_gain, "level": rest["buf"], "rms": rms}


def front_end(table):
    """The shaper's constants at both settings, on one buffer gain and level."""
    found = {setting: step_response(table, setting) for setting in ("short", "long")}
    buffer_gain = statistics.fmean(part["buffer_gain"] for part in found.values())
    result = {}
    for setting, part in found.items():
        s1, s2, tau22 = part["s1"], part["s2"], part["tau22"]
        tau11 = 1 / (s1 * s2 * tau22)
        rest_rate = -(s1 + s2) - 1 / tau11 - 1 / tau22
        if rest_rate <= 0:
            raise BadInput(f"the {setting} poles leave no room for R2C1 once R1C1 = {tau11:.4g} ns and R2C2 = {tau22:.4g} ns")
        result |= {
            f"tau11_{setting}_ns": tau11,
            f"tau22_{setting}_ns": tau22,
            f"tau21_{setting}_ns": 1 / rest_rate,
            f"gain_{setting}": part["scale"] * tau22 * (s1 - s2) / buffer_gain,
        }
    result["buffer_gain"] = buffer_gain
    result["buffer_level_v"] = statistics.fmean(part["level"] for part in found.values())
    fit_rms = {setting: part["rms"] * 1e3 for setting, part in found.items()}
    return result, fit_rms


# SAMPLE AND HOLD
HOLD_COLUMNS = ("buf", "hold", "trk")
SETTLED_NS = 20.0
DROOP_NS = 60.0
TRACK_BEFORE_NS = 5.0
TRACK_AFTER_NS = 60.0

# trk's own edge kicks buf through the switch, so buf is read just before it.
BEFORE_EDGE_NS = 1.0


def crossings(times, values, level, rising):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - after))
    return found


def swing_middle(values):
    low, high = min(values), max(values)
    if high - low < 0.5:
        raise BadInput(f"a logic signal swings only from {low:.3g} to {high:.3g} V")
    return (low + high) / 2


def line(x, y):
    """Least-squares intercept and slope."""
    mean_x, mean_y = statistics.fmean(x), statistics.fmean(y)
    spread = sum((a - mean_x) ** 2 for a in x)
    if spread == 0:
        raise BadInput("a line needs at least two different abscissae")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return mean_y - slope * mean_x, slope


def track_error(times, buf, hold, windows, tau):
    """Squared error of a first-order lag of buf against hold, over every tracking window."""
    error = 0.0
    for start, stop in windows:
        state = value_at(times, hold, start)
        time = start
        while time < stop:
            following = min(time + FIT_STEP_NS / 5, stop)
            middle = 0.5 * (value_at(times, buf, time) + value_at(times, buf, following))
            state = middle + (state - middle) * math.exp(-(following - time) / tau)
            time = following
            error += (state - value_at(times, hold, time)) ** 2
    return error


def golden(function, low, high, rounds=60):
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    left_score, right_score = function(left), function(right)
    for _ in range(rounds):
        if left_score < right_score:
            high, right, right_score = right, left, left_score
            left = high - ratio * (high - low)
            left_score = function(left)
        else:
            low, left, left_score = left, right, right_score
            right = low + ratio * (high - low)
            right_score = function(right)
    return (low + high) / 2


def sample_hold(table, level_v):
    """Held step against buf at trk's fall over the levels, droop while holding, and the tracking constant."""
    times = [time * 1e9 for time in table["time"]]
    buf, hold, trk = table["buf"], table["hold"], table["trk"]
    falls = crossings(times, trk, swing_middle(trk), rising=False)
    rises = crossings(times, trk, swing_middle(trk), rising=True)
    if len(falls) < 2 or len(rises) < len(falls):
        raise BadInput(f"trk falls {len(falls)} times and rises {len(rises)} times; the fit needs two holds or more, each ended")
    levels, steps, droops = [], [], []
    for fall, rise in zip(falls, rises):
        if rise - fall < SETTLED_NS + DROOP_NS:
            raise BadInput(f"the hold at {fall:.1f} ns lasts {rise - fall:.1f} ns, too short to read its droop")
        held = value_at(times, hold, fall + SETTLED_NS)
        later = value_at(times, hold, fall + SETTLED_NS + DROOP_NS)
        droop = (later - held) / DROOP_NS
        level = value_at(times, buf, fall - BEFORE_EDGE_NS)
        levels.append(level - level_v)
        steps.append(held - droop * SETTLED_NS - level)
        droops.append(droop * 1e3)
    step, step_per_v = line(levels, steps)

    # tracking windows: buf moves while trk is high, away from its edges
    moves = []
    for start, stop in zip(rises, falls[1:]):
        first, last = value_at(times, buf, start + TRACK_BEFORE_NS), value_at(times, buf, stop - 1)
        if abs(last - first) > 0.02:
            departs = crossings(times, buf, first + 0.05 * (last - first), rising=last > first)
            departs = [time for time in departs if start + 2 * TRACK_BEFORE_NS < time < stop - TRACK_AFTER_NS]
            if departs:
                moves.append((departs[0] - TRACK_BEFORE_NS, departs[0] + TRACK_AFTER_NS))
    if not moves:
        raise BadInput("buf never moves while the sample-and-hold tracks, so there is no tracking constant to fit")
    log_tau = golden(lambda value: track_error(times, buf, hold, moves, math.exp(value)), math.log(0.05), math.log(100.0))
    return {
        "track_tau_ns": math.exp(log_tau),
        "hold_step_v": step,
        "hold_step_per_v": step_per_v,
        "hold_droop_v_per_us": statistics.fmean(droops),
    }


# DECISIONS
DECISION_COLUMNS = ("level", "phi2", "toggle", "decision")
SAMPLE_NS = 4.6   # phi1's fall in each clock, where the sampling branch opens
READ_NS = 9.4     # dec has settled, and tog still names the branch that sampled
SKIP_CLOCKS = 2
OVERDRIVE_MV = 1.0


def threshold(readings):
    """The sample difference that splits the rising decisions from the others, counted, so that a
    reading out of order moves it by one step rather than stopping the fit."""
    ordered = sorted(readings)
    falling = sum(not rising for _, rising in ordered)
    if falling == 0:
        raise BadInput("every decision was rising, so the threshold lies below the sweep")
    if falling == len(ordered):
        raise BadInput("no decision was rising, so the threshold lies above the sweep")
    return (ordered[falling - 1][0] + ordered[falling][0]) / 2


def decisions(table, start, stop):
    """Thresholds of new minus old sample (mV) with branch A and B new, and the delay from phi2 to dec."""
    times = [time * 1e9 for time in table["time"]]
    level = swing_middle(table["phi2"])
    phi2_rises = crossings(times, table["phi2"], level, rising=True)
    dec_moves = crossings(times, table["decision"], level, rising=True) + crossings(times, table["decision"], level, rising=False)
    found = {True: [], False: []}
    moved = []
    clock = math.ceil(start * 1e9 / CLOCK_NS) + SKIP_CLOCKS
    while (clock + 1) * CLOCK_NS <= stop * 1e9:
        base = clock * CLOCK_NS
        difference = (value_at(times, table["level"], base + SAMPLE_NS) - value_at(times, table["level"], base - CLOCK_NS + SAMPLE_NS)) * 1e3
        a_new = value_at(times, table["toggle"], base + READ_NS) > level
        high = value_at(times, table["decision"], base + READ_NS) > level
        found[a_new].append((difference, high == a_new))
        edge = [time for time in phi2_rises if base < time < base + CLOCK_NS]
        change = [time for time in dec_moves if edge and edge[0] < time < base + CLOCK_NS]
        if edge and change:
            moved.append((a_new, difference, change[0] - edge[0]))
        clock += 1
    if not found[True] or not found[False]:
        raise BadInput("the sweep holds no clock of one branch parity")
    thresholds = {a_new: threshold(readings) for a_new, readings in found.items()}
    delays = [delay for a_new, difference, delay in moved if abs(difference - thresholds[a_new]) >= OVERDRIVE_MV]
    if not delays:
        raise BadInput(f"dec never moved with {OVERDRIVE_MV} mV or more of overdrive")
    return thresholds[True], thresholds[False], delays


# CURRENTS AT THE PAIR'S INPUT
DAC_NAMES = ("zero_code0", "zero_code127", "zero_code64", "zero_centre", "zero_arm_a", "zero_arm_b", "noise_diff_v")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(text, names):
    """The values that ngspice printed as 'name = number'; each name must be there once and finite."""
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^\s*{name}\s*=\s*({NUMBER})(?:\s|$)", text)
        if len(values) != 1:
            raise BadInput(f"{name} is printed {len(values)} times in the log, not once")
        found[name] = float(values[0])
        if not math.isfinite(found[name]):
            raise BadInput(f"{name} is not a finite number")
    return found


def currents(values):
    """Balance points of the mirrored currents (ga - gb, V) at codes 0, 127 and 64, with the centring
    current and with the arming current on either side, and the sampled noise (V rms)."""
    lsb = (values["zero_code127"] - values["zero_code0"]) / 127
    if lsb <= 0:
        raise BadInput(f"the DAC step is {lsb * 1e3:.4g} mV: a higher code must move the balance toward gb")
    return {
        "dac_lsb_mv": lsb * 1e3,
        "centre_mv": (values["zero_centre"] - values["zero_code64"]) * 1e3,
        "arming_mv": (values["zero_arm_b"] - values["zero_arm_a"]) / 2 * 1e3,
        "noise_mv": values["noise_diff_v"] * 1e3,
    }


def comparator(a_new, b_new, delays):
    """Offset and parity bias from the thresholds of new minus old sample with A new and with B new, and
    the median decision delay.

    Both terms count towards A, as the model adds them: dec is high when ga - gb + offset + bias > 0,
    with the bias taken plus while A is new and minus while B is new. A rising decision is dec with A new
    and not dec with B new, so the thresholds are -(offset + bias) and offset - bias."""
    return {
        "offset_mv": (b_new - a_new) / 2,
        "parity_bias_mv": -(a_new + b_new) / 2,
        "decision_delay_ns": statistics.median(delays),
    }


# PARAMETER FILE
ORDER = (
    "tau11_short_ns", "tau22_short_ns", "tau21_short_ns", "tau11_long_ns", "tau22_long_ns", "tau21_long_ns",
    "gain_short", "gain_long", "buffer_gain", "buffer_level_v", "track_tau_ns", "hold_step_v", "hold_step_per_v",
    "hold_droop_v_per_us", "offset_mv", "parity_bias_mv", "dac_lsb_mv", "centre_mv", "arming_mv",
    "decision_delay_ns", "noise_mv",
)


def parameters(folder):
    """Every parameter of the model, from the outputs that the block decks left in folder."""

    def read(name):
        with open(os.path.join(folder, name)) as file:
            return file.read()

    found, fit_rms = front_end(read_table(read("shaper.txt"), SHAPER_COLUMNS))
    found |= sample_hold(read_table(read("hold.txt"), HOLD_COLUMNS), found["buffer_level_v"])
    window = printed(read("core.log"), ("sweep_start", "sweep_stop"))
    found |= comparator(*decisions(read_table(read("decisions.txt"), DECISION_COLUMNS), window["sweep_start"], window["sweep_stop"]))
    found |= currents(printed(read("dac.log"), DAC_NAMES))
    return found, fit_rms


def write(path, found, title):
    missing = [name for name in ORDER if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BadInput(f"no value for {', '.join(missing)}")
    with open(path, "w") as file:
        file.write(f"# {title}\n")
        for name in ORDER:
            file.write(f"{name} {found[name]:.6g}\n")


def main(arguments):
    if len(arguments) != 3:
        print("usage: fit.py FOLDER PARAMS TITLE", file=sys.stderr)
        return 2
    folder, path, title = arguments
    try:
        found, fit_rms = parameters(folder)
        write(path, found, title)
    except (OSError, BadInput) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1
    for name in ORDER:
        print(f"{name} = {found[name]:.6g}")
    for setting, rms in fit_rms.items():
        print(f"fit_rms_{setting}_mv = {rms:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
