"""Model bench: block decks, the fit, and the model's held peaks against a transistor run of the channel."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from fit import BadInput, ORDER, mean_between, parameters, printed, read_table, value_at, write  # noqa: E402

BLOCK_DECKS = ("shaper", "hold", "dac", "core")
MISSED = 100.0
SPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                         r"interrupted due to error|no such vector|^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed!|unable to open")

# EVENTS
# Three events at the short setting and two at the long one, from small to full scale, at five phases to
# the clock. sel_long rises while the third event's rst holds the clamps. Times in ns.
BASELINE_V = 0.3
PD_FALL_NS = 20.0
EDGE_NS = 5.0
EVENTS = (
    (1300.0, 0.5, "short"),
    (1602.5, 0.1, "short"),
    (1905.0, 0.3, "short"),
    (2207.5, 0.5, "long"),
    (2811.25, 0.15, "long"),
)
READOUT_NS = {"short": 200.0, "long": 400.0}
RST_START_NS = 10.0    # after the readout, then 5 ns edges and 60 ns at half swing
INPUT_BACK_NS = 30.0   # after the readout, the input returns to baseline under the clamps
SELECT_AFTER_NS = 215.0
END_AFTER_NS = 80.0


def stop_ns(events=EVENTS):
    start, _, setting = events[-1]
    return start + READOUT_NS[setting] + END_AFTER_NS


def corners_of(points):
    """Piecewise-linear corners as SPICE pwl pairs."""
    return " ".join(f"{time:g}n {value:.6g}" for time, value in points)


def stimulus(events=EVENTS):
    """The input's corners (ns, V), and each strobe's corners (ns, 0 or 1 for low or high). sel_long rises
    under the rst before the first long event, or is high from the start if every event is long."""
    given = [(0.0, BASELINE_V)]
    rst = [(0.0, 0.0)]
    for start, step, setting in events:
        readout = start + READOUT_NS[setting]
        given += [(start, BASELINE_V), (start + EDGE_NS, BASELINE_V + step),
                  (readout + INPUT_BACK_NS, BASELINE_V + step), (readout + INPUT_BACK_NS + EDGE_NS, BASELINE_V)]
        rst += [(readout + RST_START_NS, 0.0), (readout + RST_START_NS + EDGE_NS, 1.0),
                (readout + RST_START_NS + 60.0, 1.0), (readout + RST_START_NS + 65.0, 0.0)]
    change = next((start for start, _, setting in events if setting == "long"), None)
    earlier = [start for start, _, setting in events if change is not None and start < change]
    if change is None:
        select = [(0.0, 0.0)]
    elif not earlier:
        select = [(0.0, 1.0)]
    else:
        select = [(0.0, 0.0), (max(earlier) + SELECT_AFTER_NS, 0.0), (max(earlier) + SELECT_AFTER_NS + EDGE_NS, 1.0)]
    pd = [(0.0, 1.0), (PD_FALL_NS, 1.0), (PD_FALL_NS + EDGE_NS, 0.0)]
    return given, {"rst": rst, "sel_long": select, "pd": pd}


def half_swing(points):
    """Times (ns) and levels where a strobe crosses half its swing."""
    found = [(points[0][0], int(points[0][1] > 0.5))]
    for (time_a, a), (time_b, b) in zip(points, points[1:]):
        if (a - 0.5) * (b - 0.5) < 0:
            found.append((time_a + (time_b - time_a) * (0.5 - a) / (b - a), int(b > 0.5)))
    return found


def replay_lines(events=EVENTS):
    given, strobes = stimulus(events)
    crossings = sorted((time, name, level) for name, points in strobes.items() for time, level in half_swing(points))
    lines = [f"{name} {time:.4f} {level}" for time, name, level in crossings]
    lines += [f"in {time:.4f} {volts:.6f}" for time, volts in given]
    return lines + [f"stop {stop_ns(events):.4f}"]


STROBE_NODES = {"pd": "pd_s", "rst": "rst_s", "sel_long": "sel_s"}  # fed through channel_tb.inc


def strobe_source(name, points):
    corners = " ".join(f"{time:g}n {'{vdd}' if level else 0}" for time, level in points)
    return f"v{name} {STROBE_NODES[name]} 0 pwl({corners})"


def channel_deck(root, header, netlist):
    given, strobes = stimulus()
    with open(os.path.join(root, "cells", "channel.spice")) as file:
        channel = file.read().replace("$ROOT", root)
    sources = "\n".join(strobe_source(name, points) for name, points in strobes.items())
    return f"""morpeak model bench, whole channel on transistors from power-up
.include "{header}"
.include "{netlist}"
{channel}
.include "{os.path.join(root, 'benches', 'channel_tb.inc')}"

vvdd vdd 0 {{vdd}}
vvss vss 0 0
rin in_s in 2k
xch in hold flag cal_done phi1 phi2 rst sel_long pd vdd vss channel

vin in_s 0 pwl({corners_of(given)})
{sources}

.control
set num_threads=1
save v(hold) v(flag) v(vdd) {" ".join(f"v(xch.xsplit.xdetect.code{bit}_l)" for bit in range(7))}
tran 0.2n {stop_ns():g}n
meas tran supply_v find v(vdd) at={EVENTS[0][0] - 20:g}n
{chr(10).join(f"meas tran code{bit}_v find v(xch.xsplit.xdetect.code{bit}_l) at={EVENTS[0][0] - 20:g}n" for bit in range(7))}
linearize v(hold) v(flag) v(vdd)
let hold = v(hold)
let flag = v(flag) / v(vdd)
set wr_singlescale
set wr_vecnames
wrdata channel.txt hold flag
.endc
.end
"""


# ngspice's own output delay of d_cosim, which the channel's logic instance keeps unless it sets one
COSIM_DELAY = "1n"


def logic_models(root):
    """The bridges around the channel's logic and its output delay, as cells/channel.spice gives them,
    so that the block decks time tog and trk as the channel does."""
    with open(os.path.join(root, "cells", "channel.spice")) as file:
        text = file.read().replace("\n+", " ")
    found = []
    for name in ("to_logic", "from_logic"):
        line = re.search(rf"(?im)^\.model\s+{name}\s.*$", text)
        if not line:
            raise BadInput(f"cells/channel.spice has no .model {name}")
        found.append(line[0])
    cosim = re.search(r"(?im)^\.model\s+\S+\s+d_cosim\b.*$", text)
    if not cosim:
        raise BadInput("cells/channel.spice has no d_cosim model")
    delay = re.search(r"(?i)\bdelay\s*=\s*([^\s)]+)", cosim[0])
    return found + [f".param logic_delay={delay[1] if delay else COSIM_DELAY}"]


def block_deck(root, name, header, netlist):
    """The project's deck body under its own title, with the corner's header, the bench's cells and the logic's timing."""
    with open(os.path.join(root, "benches", "model", f"{name}.sp")) as file:
        title, body = file.read().split("\n", 1)
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', *logic_models(root), body]
    return "\n".join(lines)


# RUNS
def read(folder, name):
    with open(os.path.join(folder, name)) as file:
        return file.read()


def spice(folder, name, text):
    """Run one deck in folder; a crash, an error line or a failed measure stops the bench."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as file:
        file.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    found = SPICE_ERROR.search(read(folder, f"{name}.log"))
    if done.returncode != 0 or found:
        raise BadInput(f"ngspice failed on {name}.sp" + (f": {found[0].strip()}" if found else f" with status {done.returncode}"))


def icarus(root, folder, params, lines, name="model", build=True):
    """Replay the stimulus lines on the model; the record goes to NAME.txt and the log to NAME.log."""
    with open(os.path.join(folder, f"{name}_stimulus.txt"), "w") as file:
        file.write("\n".join(lines) + "\n")
    sources = [os.path.join(root, *parts) for parts in (("benches", "model", "replay.sv"), ("model", "morpeak_channel.sv"), ("rtl", "morpeak_logic.sv"))]
    steps = [["vvp", "-n", "replay.vvp", f"+params={params}", f"+stimulus={name}_stimulus.txt", f"+record={name}.txt"]]
    if build:
        steps.insert(0, ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "replay.vvp", *sources])
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        for command in steps:
            done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise BadInput(f"{command[0]} failed with status {done.returncode}; see {name}.log")
    if re.search(r"(?im)fatal|error", read(folder, f"{name}.log")):
        raise BadInput(f"the model stopped with an error; see {name}.log")


# HELD PEAKS
def held_peaks(table, events=EVENTS):
    """Per event: the held level above the first event's baseline, and whether flag was high at the
    readout and low before the event, measured as the channel benches measure them."""
    times = [time * 1e9 for time in table["time"]]
    hold, flag = table["hold"], table["flag"]
    first = events[0][0]
    baseline = mean_between(times, hold, first - 40.0, first - 2.0)
    early = max(value for time, value in zip(times, flag) if PD_FALL_NS + 10.0 <= time <= first - 2.0)
    found = []
    for start, step, setting in events:
        readout = start + READOUT_NS[setting]
        before = max(value for time, value in zip(times, flag) if start - 40.0 <= time <= start)
        flagged = value_at(times, flag, readout) > 0.5 and before < 0.5 and early < 0.5
        found.append((step, setting, value_at(times, hold, readout) - baseline, flagged))
    return found


def agreement(transistors, model):
    """Worst difference of the held peaks in % of full scale, the held 500 mV event of each setting on
    transistors; an event that either side misses or flags early counts 100."""
    scale = {setting: held for step, setting, held, flagged in transistors if abs(step - 0.5) < 1e-9 and flagged}
    errors = []
    for (step, setting, held, flagged), (_, _, modelled, model_flagged) in zip(transistors, model):
        if not (flagged and model_flagged) or setting not in scale or scale[setting] <= 0:
            errors.append(MISSED)
        else:
            errors.append(abs(modelled - held) / scale[setting] * 100)
    return errors


def trim_codes(folder):
    """The trim code that each side ends its search with, from the deck's measures and the model's log."""
    values = printed(read(folder, "channel.log"), ["supply_v", *(f"code{bit}_v" for bit in range(7))])
    transistors = sum(1 << bit for bit in range(7) if values[f"code{bit}_v"] > values["supply_v"] / 2)
    found = re.findall(r"(?m)^trim code (\d+)$", read(folder, "model.log"))
    if len(found) != 1:
        raise BadInput("the model printed no trim code")
    return transistors, int(found[0])


def main():
    root = os.getcwd()
    try:
        folder, header, netlist = (os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST"))
    except KeyError as missing:
        print(f"model.py: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        if not os.path.exists(os.path.join(root, "build", "logic", "morpeak_cosim.so")):
            raise BadInput("build/logic/morpeak_cosim.so is missing: make logic")
        for name in BLOCK_DECKS:
            spice(folder, name, block_deck(root, name, header, netlist))
        found, fit_rms = parameters(folder)
        write(os.path.join(folder, "fitted.params"), found, f"fitted by the model bench at {corner}, schematic")

        # ngspice's devices are silent in transient, so the model meets the transistors without its noise.
        noiseless = os.path.join(folder, "noiseless.params")
        write(noiseless, found | {"noise_mv": 0.0}, f"fitted by the model bench at {corner}, schematic, noise off for the comparison")
        icarus(root, folder, noiseless, replay_lines())
        spice(folder, "channel", channel_deck(root, header, netlist))
        transistors, model = (held_peaks(read_table(read(folder, name), ("hold", "flag"))) for name in ("channel.txt", "model.txt"))
        errors = agreement(transistors, model)
        codes = trim_codes(folder)
    except (OSError, BadInput) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    print("error_pct: held peaks of the real-number model against the schematic's transistors, on the same events")
    for name in ORDER:
        print(f"{name} = {found[name]:.6g}")
    for setting, rms in fit_rms.items():
        print(f"fit_rms_{setting}_mv = {rms:.4g}")
    for number, (measured, modelled) in enumerate(zip(transistors, model), start=1):
        print(f"event{number}_transistor_mv = {measured[2] * 1e3:.3f}")
        print(f"event{number}_model_mv = {modelled[2] * 1e3:.3f}")
    print(f"trim_code_transistors = {codes[0]}")
    print(f"trim_code_model = {codes[1]}")
    print(f"error_pct = {max(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
