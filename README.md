morpeak
=======

morpeak is the shaping and peak-capture slice of one photon-counting CT channel on IHP SG13G2.
A charge-amplifier step enters a reset-cancelled CR-RC shaper, a PMOS source follower drives a
tracking sample-and-hold and a two-branch sampled-current delay line, and a current-mode
latched sense amplifier compares each sample with the one before. Its first falling decision
holds the peak on the storage capacitor. A 7-bit current DAC trims the sense amplifier at every
power-up under a SystemVerilog search, which runs in ngspice through d_cosim.

```
            rst, sel_long                      phi1: sample   phi2: compare
                 |                                    |
 in --2k--> [shaper] --sh--> [buffer] --buf--+--> [sample_hold] --hold--> readout mux
            CR-RC, clamps    PMOS SF         |        ^ trk
                                             +--> [delay_line] --ga,gb--> [core] --dec--+
                                                  switches, 100 fF  <--da,db--  gm pair |
                                                  PMOS mirrors      --ma,mb-->  sense amp
                                                                                trim DAC |
 [bias] --vbp,vbn--> buffer, core              code[6:0], arm ^                         |
  constant gm, start-up, pd                                   +---- [logic] <-----------+
                                                 trk, clamp, sample A/B, flag, cal_done
```

Results
-------

Every figure comes from the clean-clone CI run of 2026-12-25 on commit 4b063da (`.ci/run`, which
runs `signoff run` on both configurations). The channel's benches
simulate the core's schematic, because the drawn core does not decide correctly at every corner
after extraction yet (see below). Only a run that ends in SIGNOFF PASS is signed off, and both
configurations end in SIGNOFF OPEN. The datasheet (doc/datasheet.md) gives the same figures with
their margins, the power by block, the timing and the modes.

| Row | Limit | typical | slow_cold | fast_hot | Bench, view | Status |
|---|---|---|---|---|---|---|
| Whole channel, held against buffered peak | 2% FS | 1.36 | 1.10 | 1.57 | tran, schematic | met without mismatch |
| 100 mV long-setting events with a residual offset of ±0.75, ±1.2 and ±5.2 mV (own row) | 2% FS | | 100, lost at ±5.2 mV (1.04 at +1.2 mV) | | residual, schematic (`signoff sim` of 2026-12-25) | unmet |
| Held-peak INL, 100 to 500 mV | 1% FS | 0.29 | 0.11 | 0.65 | linearity, schematic | met |
| Capture error over four phases, both parities | 1% FS | 1.28 | 1.05 | 1.41 | linearity, schematic | unmet |
| Change between settings, 300 mV | 3% | 0.46 | 0.40 | 0.28 | settings, schematic | met |
| Five events 300 ns apart | 1% FS | 0.25 | 0.16 | 0.55 | pileup, schematic | met |
| Residual offset after trim, worst parity over three levels, 20 seeds (mV) | 0.75 mV | 0.14 to 6.5 (14 of 20 within) | 0.04 to 5.2 (15 of 20 within) | 0.14 to 9.6 (13 of 20 within) | trim, schematic | unmet |
| Parity bias after trim, 20 seeds (own limit, mV) | 0.1 mV | 0 to 0.15 (18 of 20 within) | 0 to 0.1875 (18 of 20 within) | 0.0125 to 0.2 (18 of 20 within, one 99) | trim, schematic | unmet |
| Untrimmed offset, sigma over the seeds (mV) | reported | 15.7 | 14.0 | 17.1 | trim, schematic | read to ±25.6 mV, 4, 2 and 3 samples at that edge |
| Search length | 64 clocks | 56 | 56 | 56 | trim, schematic | met |
| Trim DAC step at the input | 0.35 to 0.65 mV | 0.469 | 0.386 | 0.582 | dac, schematic | met |
| Trim range, smaller side | 22 mV | 29.8 | 24.5 | 37.0 | dac, schematic | met |
| Held difference of the delay line (own limit) | 0.15 mV | 0.001 | 0.023 | 0.001 | held, schematic | met |
| Held step of the new sample (own limit) | 0.3 mV | 0.58 | 1.07 | 0.58 | held, schematic | unmet |
| Held-output noise (.noise plus kT/C) | 0.5 mV rms | 0.303 | 0.282 | 0.333 | noise, schematic | met, stretch 0.3 missed at typical and fast_hot |
| Bias start-up, tail, buffer and DAC | 500 ns | 266 | 401 | 254 | startup, schematic | met |
| Mean power at 3.3 Mevents/s | 150 uW | 196.7 | | | power, schematic with the routed logic | unmet |
| Power-down current, clocks running | 1 uA | 0.026 | | | powerdown, schematic | met |
| Model against transistors, held peak | 0.5% FS | 0.19 | | | model, model against schematic | met |
| Logic bench around the model, failures | 0 | 0 | | | logic, model and RTL | met |
| Logic outputs unknown after reset | 0 | 0 | | | reset | met |
| Logic setup slack, slow and fast corners, 5% derate | 0 ns | 0.030 | | | flow, routed | met |
| Logic hold slack, slow and fast corners, 5% derate | 0 ns | 0.124 | | | flow, routed | met |
| Logic detailed-routing violations | 0 | 0 | | | flow, routed | met |
| Core decisions, wrong (own limit) | 0 | 0 | 22 | 0 | decision, extracted (run on 7108ed6) | unmet at slow_cold |
| Core decision delay (own limit) | 3.7 ns | 1.94 | none read | 1.33 | decision, extracted (run on 7108ed6) | unmet at slow_cold |

The whole channel meets its row on the nominal circuit, but a sample whose trim leaves more than
about 1.5 mV at the event's level loses small events at the long setting, or holds them early.
The residual bench shows it at slow_cold with an offset switched in between the delay-line inputs
after the trim, and the trim bench reads up to 5.2 mV there on a sample beyond the trim's range.

The untrimmed offset spreads 14 to 17 mV sigma, beyond the trim's range for a few samples a
corner, since the comparator of the timing budget traded the preamplifier's gain for its speed
(design notes). The residual's misses are those samples, and also samples of 2.4 to 23 mV whose
+200 mV threshold lies 0.18 to 0.68 mV further out than at the baseline, so the trim centres the
baseline only. Every sample prints a value since the trim bench reads each decision as its search
took it (design review D19); a threshold read carries about 0.05 mV of the simulator, up to 0.1 mV
at slow_cold. The sample that prints 99 for the parity bias has thresholds beyond the trim range.
The power's logic part comes from the routed netlist and its wire: logic 106.9 uW and transistors
89.8 uW (bias 5.0, shaper 0.1, buffer 12.9, sample-and-hold 0.2 and detector 71.6 uW). At
slow_cold the extracted core decides some inputs after the read, so the bench prints no delay
there; this run's core configuration, on the same core and deck, again read no value at
slow_cold, and the two rows above give the figures of the run on 7108ed6. The CI run took 87.7
minutes wall and 598 CPU minutes on 8 cores, with only a Python package install and reads of its
folders beside it (the run on 7108ed6 took 130.5 minutes, over CI's two hours; design review
D20).

The comparator core (gm_pair, sense_amp and trim_dac) is drawn by `layout/core.py` and passes
the kit's DRC and LVS.

![Drawn comparator core](doc/core_layout.png)

Status
------

Every block is a hand-written subcircuit on the kit's devices, the logic runs in ngspice through
d_cosim, and every transistor row of the specification has its bench. The comparator core is
drawn, DRC and LVS clean, and extracted. Its extracted latch decides correctly at typical and
fast_hot, but not yet at slow_cold. The logic goes through the kit's stock OpenROAD flow with setup,
hold and routing met, and `make logic-equiv` proves it equivalent to a reference commit. The
real-number model runs the RTL itself, takes its parameters from block simulations at the corner
(`make model`), carries the self-checking logic bench (`make logic-bench`) and the records too
long for CI (doc/model_records.rst). Four faults are planted: one in the trim DAC, one in the
shaper, one in the core's layout and one in the logic. The rows that are not met stand in
`signoff/pending` with their figures and attempts, and `make test` prints that list.

Getting started
---------------

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with Verilator and its
vlnggen script, Icarus Verilog, Yosys, OpenSTA, OpenROAD with the stock flow under `FLOW_HOME`,
and `signoff`, the sign-off command that judges
every figure against the specification. Only a run that ends in SIGNOFF PASS is signed off.

```
make tran CORNER=typical     # the whole channel from power-up, through signoff sim
make test                    # builds everything, runs the unit tests and signoff run
```

`make cal` runs the start-up trim bench, `make sim BENCH=NAME CORNER=NAME` runs any bench at
one corner. `make layout` draws the core and runs signoff's DRC and LVS on it, and `make pex`
extracts it and runs the decision bench on the extracted core at `CORNER`. `make flow` takes the
logic through the stock flow and prints its slack and routing figures, and `make sta` prints the
routed logic's timing reports at the slow and fast corners. `make records` runs the records too
long for CI on the real-number model in Icarus (`make record-linearity`, `record-capture`,
`record-pileup`, `record-trim` and `record-fall` one at a time, with `MODEL_PARAMS` for another parameter file)
and writes them with their plots into `doc/model_records.rst`. They need matplotlib in
`build/venv` (`python3 -m venv build/venv && build/venv/bin/pip install -q matplotlib numpy pytest`).
`make model` runs the model bench at `CORNER` (block decks, the fit, and the model against a
short transistor run of the channel), `make logic-bench` the logic bench around the model, and
`make logic-equiv LOGIC_REFERENCE=REV` the equivalence proof of the logic against another commit.

Ports
-----

| Port | Direction | Function |
|---|---|---|
| in | input | charge-amplifier step, baseline 0.3 V, through 2 kOhm |
| hold | output | held peak, valid while flag is high |
| flag | output | a peak is held |
| cal_done | output | the start-up trim has finished |
| phi1, phi2 | input | two-phase 100 MHz clock, phi1 high 0.5 to 4.5 ns, phi2 high 5.5 to 9.5 ns |
| rst | input | readout reset, 60 ns, clamps the shaper and returns the hold to tracking |
| sel_long | input | 200 ns peaking time when high, taken over only while the clamps are on |
| pd | input | power-down, also the logic's reset |
| vdd, vss | supply | 1.08 to 1.32 V |

pd must stay high until vdd is within its range. The channel has no power-on reset of its own,
so the logic starts only from pd's fall, and a ramp with pd low leaves its state undefined.

Layout of the repository
------------------------

| Folder | Contents |
|---|---|
| cells | one subcircuit a block, and the top `channel.spice` that the benches include |
| rtl | the logic and its d_cosim wrapper |
| benches | ngspice decks, their post scripts, and `channel_tb.inc` (clocks, strobes, loads) |
| signoff | the channel's configuration with the locked limits, the core's configuration, and the pending list |
| layout | the core's layout script and its picture script |
| flow | the stock flow's configuration and script, the timing and power scripts of the logic |
| model | the real-number model, its typical parameters and its fit |
| records | the model records' testbenches and the script that writes their figures and plots |
| tests | unit tests of the post scripts, logic testbenches, test inputs and planted faults |
| doc | datasheet with its plots and their script, design review, design notes, model records and the core's layout picture |
