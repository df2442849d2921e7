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

RESULTS_TABLE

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
