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

The slow_cold and fast_hot figures come from the bench runs of a sign-off run
(`signoff run signoff/morpeak.toml`) of 2026-12-23 on the schematic, which was stopped before its
end. Its whole-channel runs at typical stopped with "timestep too small", which the shunt of
100 GOhm now on every node mends (design notes), so their typical figures are from earlier runs or
blank. `make test` gives the figures of the present design. The channel's benches simulate the core's schematic,
because the drawn core does not decide correctly after extraction yet (see below).

| Row | Limit | typical | slow_cold | fast_hot | Bench, view | Status |
|---|---|---|---|---|---|---|
| Whole channel, held against buffered peak | 2% FS | 0.98 (6) | stopped (6) | 1.42 (6) | tran, schematic | unmet at slow_cold |
| Held-peak INL, 100 to 500 mV | 1% FS | | 0.24 | 0.54 | linearity, schematic | met |
| Capture error over four phases, both parities | 1% FS | | 0.88 | 1.20 | linearity, schematic | unmet |
| Change between settings, 300 mV | 3% | | 0.09 | 0.26 | settings, schematic | met |
| Five events 300 ns apart | 1% FS | | 0.16 | 0.57 | pileup, schematic | met |
| Residual offset after trim, 20 seeds | 0.75 mV | 0.61 to 1.27 | 0.20 to 1.01 | 0.87 to 1.27 | trim, schematic | unmet |
| Search length | 64 clocks | 56 | 56 | 56 | trim, schematic | met |
| Trim DAC step at the input | 0.35 to 0.65 mV | 0.472 (2) | 0.390 | 0.586 | dac, schematic | met |
| Trim range, smaller side | 22 mV | 30.0 (2) | 24.7 | 37.2 | dac, schematic | met |
| Held difference of the delay line | 0.15 mV | 0.013 (3) | 0.049 | 0.020 | held, schematic | met |
| Held-output noise (.noise plus kT/C) | 0.5 mV rms | 0.303 (4) | | | noise, schematic | met, stretch 0.3 missed at 85 C |
| Bias start-up, tail, buffer and DAC | 500 ns | 266 (2) | 399 | 254 | startup, schematic | met |
| Mean power at 3.3 Mevents/s | 150 uW | 138.3 (5) | | | power, schematic | met |
| Power-down current, clocks running | 1 uA | 0.02 (2) | | | powerdown, schematic | met |
| Logic outputs unknown after reset | 0 | 0 | | | reset | met |
| Core decisions on the extracted netlist | 0 wrong | 33 | 15 | 33 | decision, extracted | unmet |

Rows with a note come from
`signoff sim` runs of the same day: (1) tran at typical; (2) the start-up and DAC runs of the bias
tree; (3) the held bench's own runs; (4) the noise bench at typical; (5) the power bench at
typical before the bias core took its extra 2.0 uA (transistors 77.3 uW, of which bias 2.6,
shaper 0.1, buffer 12.8, sample-and-hold 0.2, detector 61.6, and logic 61.0 uW from the kit's
Liberty). The core row is from `signoff run signoff/core.toml` on the layout of that day. (6) is from the clean-clone CI run of that day with gmin 1e-10 S, in which the tran bench at slow_cold stopped with "timestep too small" at 0.75 us.

The comparator core (gm_pair, sense_amp and trim_dac) is drawn by `layout/core.py`, 134 by
215 um, and passes the kit's DRC and LVS.

![Drawn comparator core](doc/core_layout.png)

Status
------

Every block is a hand-written subcircuit on the kit's devices, the logic runs in ngspice through
d_cosim, and every transistor row of the specification has its bench. The comparator core is
drawn, DRC and LVS clean, and extracted, but its extracted latch does not yet decide within a
clock. The rows that are not met, and the parts not built yet (the real-number model, the logic's
model bench and flow, two planted faults), stand in `signoff/pending` with their reasons, and
`make test` prints that list.

Getting started
---------------

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with Verilator and its
vlnggen script, Icarus Verilog, Yosys, OpenSTA, and `signoff`, the sign-off command that judges
every figure against the specification. Only a run that ends in SIGNOFF PASS is signed off.

```
make tran CORNER=typical     # the whole channel from power-up, through signoff sim
make test                    # builds everything, runs the unit tests and signoff run
```

`make cal` runs the start-up trim bench, `make sim BENCH=NAME CORNER=NAME` runs any bench at
one corner. `make layout` draws the core and runs signoff's DRC and LVS on it, and `make pex`
extracts it and runs the decision bench on the extracted core at `CORNER`. `make model` and
`make sta` stop with a message, since the real-number model and the logic's flow do not exist yet.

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
| flow | synthesis and power scripts of the logic |
| tests | unit tests of the post scripts, logic testbenches, test inputs and planted faults |
| doc | design review, design notes and the core's layout picture |
