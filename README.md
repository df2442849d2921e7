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

Every figure below comes from `signoff sim` runs of the named bench on the schematic (no block
is drawn yet), with the kit's typical, slow_cold and fast_hot corners as the sign-off
configuration defines them, on 2026-12-23. `make test` repeats them all through `signoff run`.

| Row | Limit | typical | slow_cold | fast_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Whole channel, held against buffered peak | 2% FS | 1.35 | 1.08 | 1.08 | tran | met |
| Held-peak INL, 100 to 500 mV | 1% FS | 0.18 | 0.32 | 0.31 | linearity | met |
| Capture error over four phases, both parities | 1% FS | 1.14 | 0.84 | 1.15 | linearity | unmet |
| Change between settings, 300 mV | 3% | 1.25 | 1.55 | 3.17 | settings | unmet |
| Five events 300 ns apart | 1% FS | 0.25 | 0.15 | 0.58 | pileup | met |
| Residual offset after trim, 20 seeds | 0.75 mV | 0.31 to 2.89 | 0.27 to 0.66 | 0.70 to 2.70 | trim | unmet |
| Search length | 64 clocks | 56 | | | trim | met |
| Trim DAC step at the input | 0.35 to 0.65 mV | 0.458 | 0.396 | 0.553 | dac | met |
| Trim range, smaller side | 22 mV | 29.1 | 25.1 | 35.1 | dac | met |
| Held-output noise (.noise plus kT/C) | 0.5 mV rms | 0.303 | 0.284 | 0.331 | noise | met, stretch 0.3 missed |
| Bias start-up, slower case | 500 ns | 405 | 441 | 407 | startup | met |
| Mean power at 3.3 Mevents/s (transistors 94.5, logic 61.0) | 150 uW | 155.5 | | | power | unmet |
| Power-down current, clocks running | 1 uA | 0.019 | | | powerdown | met |
| Logic outputs unknown after reset | 0 | 0 | | | reset | met |

The offset row comes from the `signoff run` of CI on the same design, twenty seeds a corner.
The trim bench reads each offset to about 0.2 mV, and its ramps reach 3 mV, so the residual
ranges cover only the samples within that reach (12, 3 and 16 of 20). The rest lie beyond it or,
in two fast_hot samples, stopped with "timestep too small", which also left the untrimmed
offset's sigma (a reported row) without a figure.

Status
------

This is the first cut of the whole channel in transistors. Every block is a hand-written
subcircuit on the kit's devices, the logic runs in ngspice through d_cosim, and every transistor
row of the specification has its bench. Nothing is drawn yet. The rows that are not met, and the
parts not built yet (the real-number model, the logic's model bench and flow, the drawn and
extracted core, the remaining planted faults), stand in `signoff/pending` with their reasons,
and `make test` prints that list.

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
one corner. `make layout`, `make pex`, `make model` and `make sta` stop with a message, since
the drawn core, the real-number model and the logic's flow do not exist yet.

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
| signoff | the configuration, the locked limits and the pending list |
| flow | synthesis and power scripts of the logic |
| tests | unit tests of the post scripts, logic testbenches, test inputs and planted faults |
| doc | design review and design notes |
