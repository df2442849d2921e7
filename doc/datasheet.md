morpeak datasheet
=================

morpeak is the shaping and peak-capture slice of one photon-counting CT channel on IHP SG13G2,
at 1.2 V. A charge-amplifier step enters a reset-cancelled CR-RC shaper with 100 ns or 200 ns
peaking. A PMOS source follower drives a tracking sample-and-hold and a two-branch sampled-current
delay line, and a current-mode latched sense amplifier compares each 10 ns sample with the one
before. The first falling decision after two rising ones holds the peak on the storage capacitor
and raises flag a clock later. At every power-up the logic trims the sense amplifier's offset with
a 7-bit current DAC, in a successive-approximation search that ends within 64 clocks.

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

Figures
-------

Every figure below comes from the clean-clone CI run of 2026-12-25 on commit 4b063da (`.ci/run`,
`signoff run` on both configurations) unless its line names another run, and
says whether it comes from the schematic, the extracted core or the model. In that run the
channel's benches simulate the core's schematic, and the decision bench alone simulates the
extracted core. Margin is the distance to the limit at the worst corner; a negative margin is a
miss. Only a run that ends in SIGNOFF PASS is signed off, and that run ended in SIGNOFF OPEN.

| Row | Limit | typical | slow_cold | fast_hot | Margin | View |
|---|---|---|---|---|---|---|
| Whole channel from power-up, held against buffered peak | 2% FS | 1.36 | 1.10 | 1.57 | 0.43 | schematic, no mismatch |
| 100 mV long-setting events with a residual offset of ±0.75, ±1.2 and ±5.2 mV, own row | 2% FS | | 100 | | miss | schematic, `signoff sim` of 2026-12-25 |
| Held-peak INL, 100 to 500 mV, short setting | 1% FS | 0.29 | 0.11 | 0.65 | 0.35 | schematic |
| Capture error over four event phases, both parities | 1% FS | 1.28 | 1.05 | 1.41 | -0.41 | schematic |
| Change between the settings at 300 mV | 3% | 0.46 | 0.40 | 0.28 | 2.54 | schematic |
| Five 300 mV events 300 ns apart | 1% FS | 0.25 | 0.16 | 0.55 | 0.45 | schematic |
| Residual offset after trim, worst parity over three levels, 20 seeds (mV) | 0.75 mV | 0.14 to 6.5 | 0.04 to 5.2 | 0.14 to 9.6 | -8.80 | schematic core |
| Parity bias after trim, 20 seeds, own limit (mV) | 0.1 | 0 to 0.15 | 0 to 0.1875 | 0.0125 to 0.2, one 99 | miss | schematic core |
| Untrimmed offset, sigma over the seeds (mV) | reported | 15.7 | 14.0 | 17.1 | | schematic core |
| Search length (clocks) | 64 | 56 | 56 | 56 | 8 | schematic |
| Trim DAC step at the input (mV) | 0.35 to 0.65 | 0.469 | 0.386 | 0.582 | 0.036 | schematic |
| Trim range, smaller side (mV) | 22 | 29.8 | 24.5 | 37.0 | 2.5 | schematic |
| Held difference of the delay line, own limit (mV) | 0.15 | 0.001 | 0.023 | 0.001 | 0.127 | schematic |
| Held step of the new sample, own limit (mV) | 0.3 | 0.58 | 1.07 | 0.58 | -0.77 | schematic |
| Held-output noise, .noise plus kT/C (mV rms) | 0.5 | 0.303 | 0.282 | 0.333 | 0.167 | schematic |
| Held-output noise, stretch (mV rms) | 0.3 | 0.303 | 0.282 | 0.333 | -0.033 | schematic |
| Bias start-up to 2% (ns) | 500 | 266 | 401 | 254 | 99 | schematic |
| Mean power at 3.3 Mevents/s (uW) | 150 | 196.7 | | | -46.7 | schematic, logic from the routed netlist |
| Power-down current, clocks running (uA) | 1 | 0.026 | | | 0.974 | schematic |
| Core decisions, wrong, own limit | 0 | 0 | 22 | 0 | -22 | extracted core, run on 7108ed6 |
| Core decision delay, own limit (ns) | 3.7 | 1.94 | none read | 1.33 | miss | extracted core, run on 7108ed6 |
| Model against transistors, held peak | 0.5% FS | 0.19 | | | 0.31 | model against schematic |
| Logic bench around the model, failures | 0 | 0 | | | | model and RTL |
| Logic outputs unknown after reset | 0 | 0 | | | | RTL in Icarus |
| Logic setup slack, 5% derate (ns) | 0 | 0.030 | | | 0.030 | routed logic, slow and fast Liberty |
| Logic hold slack, 5% derate (ns) | 0 | 0.124 | | | 0.124 | routed logic, slow and fast Liberty |
| Logic routing violations | 0 | 0 | | | | routed logic |

The whole channel meets its row without mismatch. A sample whose trim leaves more than about
1.5 mV of offset at the event's level loses small events at the long setting, or holds them
early, because the branch parity that sees the offset against the slow rise never reads a rise,
or reads a fall before the peak. The residual bench switches an offset in between the delay-line
inputs after the trim: at slow_cold the 100 mV long-setting event is held 0.21 and 0.11% FS from
its peak with +0.75 and -0.75 mV, 1.04 and 0.58% FS with +1.2 and -1.2 mV, and never flagged
with +5.2 or -5.2 mV, the largest residual that the trim bench reads at slow_cold, on a sample
beyond the trim's range.

The corners are tt at 1.2 V and 27 C (typical), ss at 1.08 V and 0 C with the worst-case
resistors and capacitors (slow_cold), and ff at 1.32 V and 85 C with the best-case ones
(fast_hot). Within 0.75 mV after the trim: 14 of 20 samples at typical, 15 of 20 at slow_cold and
13 of 20 at fast_hot, every sample with a value. The untrimmed offset reaches the edge of the
bench's ±25.6 mV read in 4, 2 and 3 samples, beyond the trim's range, and at the +200 mV read the
threshold of nine other samples lies 0.18 to 0.68 mV further out than at the baseline. A
threshold read carries about 0.05 mV of the simulator, up to 0.1 mV at slow_cold. The sample that
prints 99 for the parity bias has thresholds beyond the trim range. The extracted core decides
after the read at slow_cold, so its delay row has no figure there; the run on 4b063da, on the same
core and deck, again read no value there, and the core's rows give the figures of the run on
7108ed6. The design notes give the causes of every miss.

![Held peak and INL against step](plot_linearity.png)

![Capture error against event phase](plot_phase.png)

![Trim residual over seeds and corners](plot_trim.png)

Model
-----

The real-number model (model/morpeak_channel.sv) follows equation 1 of the shaper paper for
both settings, adds the buffer's gain and level, the sample-and-hold's step and droop, and the
sampled comparison with the offset, the parity bias, the trim DAC, the centring and arming
currents, the decision noise and the decision delay, and runs the RTL itself as its logic. Its
parameters come from block simulations at the same corner (model bench, `make model`), and the
parameters below were fitted at typical in the CI run.

At typical the model bench fits the shaper's three time constants and gain at each setting to a
simulated step response of shaper and buffer (0.14 and 0.05 mV rms of fit error at the short and
long settings), and takes the rest from short decks of the DAC, the core and the
sample-and-hold. On five events of a short transistor run of the channel (100 to 500 mV, both
settings) its held peaks agree within 0.19% FS, against 0.5% FS, and both search to code 63
(model bench, model against the schematic).

| Parameter | Short | Long |
|---|---|---|
| R1C1 (ns) | 463.8 | 940.0 |
| R2C2 (ns) | 53.5 | 107.8 |
| R2C1 (ns) | 104.0 | 143.7 |
| gain on equation 1 | 0.756 | 0.852 |

| Parameter | Fitted at typical |
|---|---|
| buffer gain | 0.963 |
| buffer level | 541.9 mV |
| tracking time constant | 0.49 ns |
| held step at the baseline | 3.09 mV, less 4.0 mV per volt above it |
| droop | -3.3 uV/us |
| offset, untrimmed | -0.32 mV |
| parity bias | -0.01 mV |
| DAC step | 0.469 mV |
| centring current | 0.128 mV |
| arming current | 2.22 mV |
| decision delay | 1.74 ns |
| decision noise | 0.27 mV rms |

The records too long for CI run on the model with the parameters that the model bench fitted at
typical (model/typical_fit.params), and are kept with their date and command in
doc/model_records.rst (`make records MODEL_PARAMS=model/typical_fit.params`, 2026-12-24):

| Record | Result | Row |
|---|---|---|
| Held peak, 20 to 600 mV in 10 mV steps | INL over 100 to 500 mV 0.51% FS short, 0.36% FS long; 20 mV missed at the short setting, 20 to 40 mV at the long one | met |
| Capture error, every 0.5 ns phase, both parities, 100, 300 and 500 mV | worst 1.44% FS; 46 of 120 events beyond 1% FS, the small ones held high | missed |
| Pile-up, 10 000 Poisson arrivals at 3.3 Mevents/s | 929 missed and 561 late flags, no false flag; 8 of 2611 lone readouts beyond 1% FS, worst -1.24% FS | missed |
| Trim residual, 300 draws at 4.9 mV sigma | 293 within 0.75 mV, worst 0.93 mV | missed |

These records ran on parameters fitted before the comparator of the timing budget (`make model`
on da72011), and have not been run again since: their offset draws (4.9 mV sigma) are far narrower than
the 14 to 17 mV that the trim bench now reads, and the level dependence of the trimmed offset is
not in the model.

![Capture error over every phase, model](record_capture.png)

![Trim residual over 300 draws, model](record_trim.png)

Power
-----

The power bench runs 3.3 Mevents/s at the short setting and reads each analog block through its
own supply branch (schematic). The logic's part
comes from OpenSTA on the stock flow's routed netlist with its SPEF and the kit's typical Liberty,
at the activity of a gate-level simulation of the same events (flow/logic_power.sh). The row is
missed: the clock tree and the eight flip-flops clocked on every cycle take most of the logic's
part, which was 63.1 uW on the synthesised netlist with ideal clocks.

| Block | Mean power (uW) |
|---|---|
| bias | 5.0 |
| shaper | 0.1 |
| buffer | 12.9 |
| sample-and-hold | 0.2 |
| delay line and core (detector) | 71.6 |
| logic, routed | 106.9 |
| all | 196.7 |

![Power by block](plot_power.png)

Ports and operating conditions
------------------------------

| Port | Direction | Function |
|---|---|---|
| in | input | charge-amplifier step, baseline 0.3 V, through 2 kOhm with 5 ns edges |
| hold | output | held peak, valid while flag is high |
| flag | output | a peak is held |
| cal_done | output | the start-up trim has finished |
| phi1, phi2 | input | two-phase 100 MHz clock, phi1 high 0.5 to 4.5 ns, phi2 high 5.5 to 9.5 ns |
| rst | input | readout reset, 60 ns, clamps the shaper and returns the hold to tracking |
| sel_long | input | 200 ns peaking when high, taken over only while the clamps are on |
| pd | input | power-down, also the logic's reset |
| vdd, vss | supply | 1.08 to 1.32 V, 0 to 85 C |

Full scale is the held peak of a 500 mV step. The readout multiplexer loads hold with one PMOS
gate (5 um by 1 um), as the benches do.

Timing
------

**Start-up.** pd must stay high until vdd is within its range, because the channel has no
power-on reset of its own. After pd falls, the release passes two flip-flops on the clock, the
bias settles (401 ns to 2% at slow_cold, startup bench), and the logic waits 50 clocks with the
shaper clamped. The search then sets the 7 bits in 56 clocks, and cal_done rises about 1.08 us
after pd's fall (trim bench, typical). The shaper stays clamped through the search and a bit whose
three votes split is decided again, so an event during the search leaves the code alone (logic
bench around the model).

**An event.** Each branch of the delay line samples buf on phi1 every other clock, so the two
branches hold samples 10 ns apart. On phi2 the sense amplifier compares the new sample with the
old one, and the logic reads the decision when phi2 falls. Two consecutive rising decisions
with the arming current on arm the channel. The first falling decision then clears trk before the
next phi1, so the storage capacitor keeps buf at that moment, and flag rises one clock later.
The readout samples hold while flag is high, then rst, held 60 ns, clamps the shaper, returns
the sample-and-hold to tracking and disarms. The next event starts from zero initial conditions.

Modes
-----

| Mode | Entered by | Behaviour |
|---|---|---|
| short setting | sel_long low | 100 ns peaking |
| long setting | sel_long high | 200 ns peaking at the same gain; a change reaches the shaper only under the clamps (rst or calibration) |
| calibration | pd falling | bias wait, then the trim search; the shaper is clamped and flag stays low |
| power-down | pd high | every bias off, both clocks blocked before any gate toggles, logic reset; 0.026 uA at typical with the clocks running |

Layout
------

The comparator core (gm_pair, sense_amp and trim_dac) is drawn in common centroid by
layout/core.py and passes the kit's DRC and LVS (core configuration). Its extracted netlist is
simulated by the decision bench only, and the channel's benches still hold the core's schematic.

![Drawn comparator core](core_layout.png)

The plots of the transistor benches on this page were drawn by doc/plots.py from the spec folder of
that CI run (`build/venv/bin/python doc/plots.py build/signoff/morpeak/spec`, with matplotlib), and
the model's plots by records/records.py.
