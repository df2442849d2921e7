Design notes
============

Each failure met while the channel was brought up is kept here with its cause and its fix.
Figures name the bench and corner that showed them, all from the schematic.

Benches ran every transient twice
---------------------------------

The first decks had both a ``.tran`` card and a ``run`` command in ``.control``. ngspice in
batch mode executes the control block first and the cards afterwards, so every transient ran
twice. That doubled the CPU time, and the second run started with the d_cosim shim's last
outputs still cached, so outputs equal to the first run's final values were never sent again.
The decks now keep the ``.tran`` card, and their control blocks hold only settings and saves.
The shaper and start-up decks, which post-process vectors, run ``tran`` from the control
block and have no card.

d_cosim vectors arrive reversed
-------------------------------

The first wrapper took ``din[0]`` as the first node listed in the instance. ngspice's
Verilator shim maps the first listed node to the top bit of the vector, for outputs as well
as inputs, so phi2 entered as sel_long and trk was read from code6. The wrapper now orders
both vectors from the top bit down, and a short deck driving each input alone confirmed the
order.

Sense amplifier kicked the delay line
-------------------------------------

The first sense amplifier latched directly on ma and mb and drove them from ground to vdd.
The winning mirror copy went into triode, which moved da by about 44 mV, so each decision
biased the next one, and the latch did not resolve before phi2 fell. The mirror copies now
work into a diode load with a half-size cross-coupled pair (gain of about two, ma and mb held
near 0.3 V), and a separate clocked PMOS-input latch with its own reset makes the decision.
It resolves in about 1 ns at typical.

Peak read on the sampling kicks
-------------------------------

The first tran run at typical reported held peaks 20% below the buffer's peak, although the
waveforms showed the hold within about a millivolt of the pulse's top. buf takes a kick of
about 10 mV, lasting less than half a nanosecond, at every phi1 edge of the delay-line switches,
and a kick of about 6 mV that decays over several nanoseconds when the sample-and-hold switch
opens, because buf is then no longer loaded by the storage capacitor. The bench's maximum
caught those kicks. A 3 ns low-pass on buf removed the first but not the second, which comes
exactly at the hold. The capture benches now read the pulse from a reference front end (a
second shaper and buffer on the same step through their own 2 kOhm, following the channel's
clamp and setting, loaded by the same capacitance with no switch), and the channel's own
buf is no longer measured.

Baselines read during the clamps' release
-----------------------------------------

Events 300 ns apart start 30 ns after the previous rst, while the shaper still settles from the
clamps' release, so a baseline read in the 40 ns before each step sat up to 3 mV high and moved
every held amplitude by as much (pileup bench, 1.9% FS at typical). The held output is what the
readout sees, so every held level now counts from the baseline before the first event, which
follows a quiet time. The same run then gives 0.71% FS.

Arming current during the offset ramps
--------------------------------------

The logic re-armed under rst, so the trim bench's residual ramps, which run with rst held
high, would have included the 2.5 mV arming current. Arming is now gated by the clamp, so it
is off through calibration and while rst holds the clamps, and comes on at the edge that
releases them.

Offset ramp read late
---------------------

Each branch samples every other clock, so a decision sees a ramp's crossing 2 to 22 ns after
it happens. Read at the flip itself, an 8 mV ramp over 600 ns put about 0.16 mV of bias on the
residual. The offset is now read 12 ns before the flip. Ramps of 2 mV over 300 ns missed most
residuals of the first core, so the trim bench runs 6 mV over 300 ns, and each reading is good
to about 0.2 mV either way.

Buffer start-up through vbp
---------------------------

With a 4 um long current source, the buffer's gate area loaded vbp so much that the bias took
1.8 to 2.1 us to settle after a supply ramp, against the 500 ns row. The current source is now
1 um long with the same ratio to the vbp diode, and the slowest start-up is 441 ns at
slow_cold (startup bench).

OpenSTA stopped on the clock gate
---------------------------------

report_power in OpenSTA 3.1.0 crashed after set_case_analysis on the search clock gate's
cal_done pin. Without a case, OpenSTA clocks the stopped search flip-flops and reports about
253 uW. The power script disables the gate's phi2 arc instead, which stops the clock at that
gate as cal_done does in the bench.

Half-unit current does not centre the residual
----------------------------------------------

The plan added a half-unit current that is always on so that the search would end within half
an LSB. A constant current moves every threshold of the search by the same amount, so the
residual stays one-sided (0 to 1 LSB). The steering DAC already puts the zero half-way between
codes 63 and 64, which is what the half-unit was meant to do, and no extra current was added.
Centring the residual needs a half-LSB current that turns on only after the search, which the
core's ports do not provide yet. With the LSB at 0.40 to 0.55 mV (dac bench), the one-sided
residual stays below the 0.75 mV row.

Sampling switches dead at slow_cold
-----------------------------------

The first delay-line switches (NMOS 1u, PMOS 3u, PMOS bulk at vdd) were both near threshold at
a 0.55 V input with a 1.08 V supply, and held samples came out wrong by up to 9 mV at
slow_cold. Each sampling PMOS and its dummy now sit in an n-well tied to the input side, which
the buffer drives, so the body effect is gone. With 2.5u NMOS and PMOS the on resistance stays
below 8.9 kOhm from 0.40 to 0.92 V at slow_cold (under 1 ns on 100 fF), and the step left on a
held sample at switch-off lies between -0.43 and +0.95 mV over the three corners.

Latch stalled the transient
---------------------------

With reltol relaxed to 1e-3, the tran bench stopped with "timestep too small" at the moment the
sense amplifier's latch resolved a near-zero input after the hold (typical). A 1 TOhm shunt on
every node (rshunt) lets the latch leave its balance point, and the bench then runs through. The
shunt moves a 100 fF sample by less than a microvolt over a microsecond.

Whole-channel benches too slow
------------------------------

At reltol 1e-4 the tran bench took 12 CPU minutes at typical, against 3 minutes planned. Of the
267 transistors, 184 are in kit gates, and each clock edge costs 30 to 40 time
points. The options are now gear with reltol 1e-3, which halves the time points, and the trim
bench's ramps were shortened. A whole-channel bench still takes about 100 CPU seconds for each
microsecond simulated, so the plan's CPU budget is not met.

New sample read high against the old one
----------------------------------------

At typical the tran bench lost its 100 mV event at the long setting, and at slow_cold every
search ended on a wrong code (31). After the pulse's peak the buffer falls by only about 0.15 mV
a clock, but the comparator kept reporting a rise on both branch parities. The new sample's
switch-off step (-0.8 to +2.6 mV over level and corner) was still settling in the mirrors when the
latch fired, 1 ns after the switch opened, which left a bias b between the new and the old sample
of up to 1.4 mV (fast_hot). The trim cannot remove b, because it changes sign with the parity in
A-minus-B terms, and the search's three votes take two of one parity, so a large b set the code to
that parity's threshold. The mirrors are now 10u/0.25u (same W/L, twice as fast), and the latch
fires about 1.5 ns after clk through three kit delay gates. A block run with both inputs at one
level gives a bias b of magnitude below 0.17 mV at typical, 0.13 mV at slow_cold and 0.44 mV at
fast_hot, and the tran bench then holds every event at all three corners.

Sample-and-hold too slow at slow_cold
-------------------------------------

The first sample-and-hold's comment claimed 3.7 kOhm at slow_cold, but a block run found
8.25 kOhm near 0.55 V, 4.3 ns with the storage capacitor against the 2 ns plan. A version with
its PMOS in an n-well tied to hold (no body effect, 3.6 kOhm worst, 1.86 ns) was tried. Its held
step is about 1.5 mV smaller, and that exposed the late hold of full-scale events at the long
setting: the tran bench at typical then held its 500 mV long event 2.2% FS low, over the
function row, where the first cell's larger step had made up part of the loss. The first cell is
kept for now, and its slow tracking at slow_cold stays open (pending list). The late hold itself
comes from the comparator's residual and bias, and the fix belongs there. A well tied to the
input side was also tried and leaked hold through the drain junction once the input fell below
it after the hold (1.07 mV in 95 ns at fast_hot).

Latch delay gates over the power row
------------------------------------

The three kit delay gates that fire the latch 1.5 ns after clk (sg13g2_dlygate4sd3_1) draw about
10.6 uA together at 100 MHz, measured in a short deck at typical. The power bench rose from
141.1 uW (transistors 80.1 uW, logic 61.0 uW) to 155.5 uW (transistors 94.5 uW), over the
150 uW row. The logic's part had already been brought down from 94.4 uW by stopping the clocks of
the flip-flops that are idle between events. A delay with less switched capacitance is still to be
found, and the row stands on the pending list.

Latch delay gates over the power row, mended
--------------------------------------------

The three kit delay gates in front of the latch were replaced by one inverter of our own, whose
pull-down is a 0.15/5 um NMOS, followed by a kit inverter. A short deck with the two side by side
gave 1.07, 1.38 and 1.04 ns against the gates' 1.04, 1.40 and 0.90 ns (typical, slow_cold,
fast_hot), so the latch still fires after the mirrors settle. The power bench at typical dropped
from 155.5 uW to 138.3 uW (transistors 77.3 uW, logic 61.0 uW), with the buffers removed below.
The decision bench gives a clock-to-decision delay of 2.05 ns at typical with no wrong decision.

Trim bench read one parity and one edge
---------------------------------------

The trim bench took the last rising edge of the decision on each ramp, which is whichever parity
flipped last, and read it 12 ns before the edge. Its first ramp ran while the bias still settled.
The bench now writes the decision, the branch toggle and the input difference on a 0.2 ns grid,
and offset.py reads each clock's decision with the difference that branch A held when it was
sampled. Each parity gets its own threshold, their mean is the offset and half their difference
the new-against-old bias, and the residual is the worse parity at the worse level. With the first
DAC reference at typical and no mismatch, the three levels gave 1.01 and 0.21 mV, 1.14 and
0.61 mV, and 1.01 and 0.74 mV (parity A new, parity B new), so the bias between parities is 0.13
to 0.40 mV.

Whole-channel decks spent their time in kit gates
-------------------------------------------------

At typical the trim bench held 299 transistors and 259 accepted time points a clock. Three
changes cut it:

- The trim bench carries only the bias, the buffer and the new detector level (delay line, core,
  clock gating and logic), with the storage capacitor as the buffer's load. The shaper, the
  sample-and-hold and the readout stage stay out.
- A logic output reaches its block through the first kit gate of that block. The code, arming,
  toggle and setting buffers are gone, the core takes the toggle inverter's output as its arming
  side, and the sampling clocks come from NOR gates on the gated phi1, which saves the phi1
  inverter. pd, rst and sel_long enter the logic's bridge directly. The buffer takes the channel's
  inverted pd instead of an inverter of its own.
- The latch delay of our own devices replaces 24 transistors of kit delay gates.

The trim bench now holds 201 transistors (298 before, with the later boost of the DAC reference) and each whole-channel bench 232 (309 before), counted from the decks that signoff writes. The trim bench takes 196 accepted time points a clock
(1.2 us at typical, counted with ngspice's rusage), against the target of 130. Raising trtol from
7 to 14 left the count unchanged, because ngspice sets it to 1 for every deck that holds XSPICE
devices. Its xtrtol option kept 7 and gave 117 points a clock, but the trim bench at typical then
stopped with "timestep too small" at 1.55 us, so the option is not used. Most of the remaining points sit within 0.5 ns after the phi1
rise (46 a clock), where buf rings as the sampling switches close, and after the phi2 fall (37),
where the logic's outputs change.

Held samples coupled through the pair
-------------------------------------

A block bench of the delay line and the core on the real buffer (held bench) first read three
clocks after each level step and found up to 9.7 mV at slow_cold. The held branch moves by 11 to
12.5% of every change of the sampling branch and keeps that move. With the pair's tail held by a
large capacitor in a diagnostic run, the share fell to 0.6 to 2.6%, and with large capacitors on
the mirror diodes to 4.4 to 7.3%. Moving the switch wells to vdd, driving both gates with equal
delay, and adding 2 kOhm of rppd before each switch all left it unchanged. The path is therefore
the pair's gate capacitance to its tail and drains, which sits in the core. It is a gain error on
the difference between two samples, so it cannot change the sign of a decision. At settled levels
from the baseline to 300 mV the held difference stays within 0.013, 0.049 and 0.020 mV (typical,
slow_cold, fast_hot) on both parities, and the kicks that buf gives the held node at the switch
edges (up to 0.4 mV) are gone by 5.2 ns, before the latch fires. The delay line is unchanged.

Trim DAC reference too slow for the search
------------------------------------------

The unit sinks hang on vbu with about 820 um2 of L = 20 um gate, which the first cut fed from one
1 uA diode of 38 fingers. vbu slewed for about 400 ns and then closed in with a 400 ns time
constant, so the DAC's current was 15% of its final value when the search began. A single
L = 20 um finger's own C/gm is about 87 ns, so a larger bank of the same fingers cannot settle
within the bias wait at any current. The unit reference is now a bank of 0.65/5 um fingers, sized
by simulation to keep the LSB centred, and during the search a matching bank takes 15 uA more.
When the search ends, that bank is cut off at its gate node, so its charge stays off vbu. The
bias core now runs at 2 uA a branch with shorter PMOS diodes, because its slow approach at
slow_cold took 440 ns alone. Every current of the tree is within 2% by 399 ns and within 1% by
435 ns after pd falls (startup bench, slow_cold, schematic), and the bias wait of 50 clocks ends
about 85 ns later. The unit current steps by -2.8 to +2.6% when the boost ends (ten mismatch seeds
at typical, a short deck of the reference), which moves a trim of 15 LSB from mid-scale by about
0.2 mV. The bias draws 2.0 uA more.

Latch delay stalled the transient
---------------------------------

The first delay of our own had a 0.15/5 um pull-down. The linearity bench at typical and the
settings bench at fast_hot stopped with "timestep too small" (at 197 ns and 2.28 us), and a copy
of the deck ran through with the kit's delay gates back in place. A 0.3/7 um pull-down of the
same W/L gave 0.97, 1.21 and 0.98 ns (typical, slow_cold, fast_hot) and ran through both decks,
but the tran bench at slow_cold and two of 20 trim samples at typical still stopped. A deck of
the tran bench at slow_cold, saved to 748.5 ns, showed why: clk's rise coupled through the 7 um
gate lifted clk_slow to 1.73 V, held there by the PMOS drain's junction, and the delay node then
fell at about 0.15 V/ns through the kit inverter's threshold, while the latch resolved a zero
input. The delay is now an RC on an inverted clk (rhigh of 42 kOhm into a 20 fF cap_cmim), whose
node stays within the rails and crosses the next inverter's threshold at about 0.4 V/ns. The
tran bench at slow_cold then runs through (1.03% FS, signoff sim of 2026-12-23, schematic). The
decision delay is 1.85, 3.59 and 1.16 ns (typical, slow_cold, fast_hot, decision bench,
schematic), against 1.91 ns and about 3.1 to 3.4 ns before. The inverter that drives the RC draws
about 2.9 uW at 100 MHz.

The rhigh resistor spreads the delay by more than the starved inverter did. Its RC is 0.66 ns at
fast_hot, 1.11 ns at typical and 1.61 ns at slow_cold for 55 kOhm, so the 42 kOhm that keeps the
decision delay at slow_cold under 3.8 ns fires the latch after about 0.5 ns at fast_hot. The
parity bias at fast_hot grew to about 0.8 mV (trim bench, signoff run of 2026-12-23), and the trim
residual there to 1.6 to 1.9 mV. An rppd resistor of the same value spreads much less (40.8, 44.6
and 37.1 kOhm at typical, slow_cold and fast_hot, a short deck of the resistor alone), so a 96 um
rppd would give about 0.8 to 1.2 ns over the corners. It needs the latch's layout redrawn again
and is not taken yet.

Residual off by one LSB without mismatch
----------------------------------------

With the new unit reference and no mismatch, the trim bench reads the two parities at 0.74 and
0.21 mV (typical), -0.33 and -0.59 mV (slow_cold) and 1.01 and -0.06 mV (fast_hot) at the
baseline. The half-unit current was checked by steering it to the other side in a copy of the cell
at typical, which moved the mean offset from 0.47 to 0.61 mV, so its side is right and it does
centre by about half an LSB. The remaining mean of about one LSB is not explained yet, nor is
the bias of up to 0.53 mV between the parities at fast_hot.

The search centres one parity, not the mean. Each bit votes on three decisions (parities P, Q,
P), and a split vote is taken again on three more (Q, P, Q). A bit has eight clocks, so P and Q
are the same branches in every bit. When the two parities disagree, which is whenever the trial
lies between their thresholds, the second vote follows Q. The search therefore ends at Q's
threshold, and the other parity stands twice the parity bias away, about 2 LSB at typical. A
behavioural model of the search (uniform offsets, a bias of 0.85 LSB) gives a worst-parity residual
of up to 2.2 LSB with that rule, against 1.35 LSB for a search that centres the mean. Alternating
the tie-break from bit to bit gives a mean of 1.5 LSB and the same worst case. The trim bench
matches this: the residual is the worse parity at about twice the bias.

Three runs of the trim bench at typical without mismatch, 2026-12-23, schematic, show that the
thresholds themselves are read consistently:

- a falling baseline ramp gives 0.08 and -0.59 mV against 0.09 and -0.91 mV on the rising ramp at
  +40 mV in the same run, the same within the 0.33 mV read step, so the comparator has no
  measurable hysteresis;
- the resistor of the latch delay 70% longer gives -0.08 and -0.74 mV (bias 0.33 against 0.50
  mV). A later decision lowers the bias, which points at settling in the preamplifier's
  positive-feedback load, but the longer delay would put the decision delay at slow_cold over the
  core's 3.8 ns.

Meeting offset_trimmed needs both a search that centres the mean of the parities and a smaller
parity bias. Neither is done yet.

Drawn core decides wrongly after extraction
-------------------------------------------

The core is drawn by layout/core.py and passes DRC and LVS against the cells. On its extracted
netlist the decision bench makes wrong decisions at every corner. The first cause was the firing
node clk_slow, which ran beside clk for about 70 um, so clk lifted it to 1.76 V and the latch
never fired. The sense amplifier is now drawn as one block that is a mirror image about its axis,
and the extracted pairs differ by at most 0.4 fF. Shields cut the coupling from clk to clk_slow
from 3.7 to 1.0 fF and from oa to ob from 5.4 to 3.2 fF. The latch now fires about 2.4 ns after
clk at typical, but oa and ob carry about 15 fF each and do not split before clk falls, so dec
does not move. The next step is a compact firing cell with a short clk_slow and shorter oa and ob
wiring between the latch and its output inverters.

Two redraws followed, with the RC latch delay in place (core configuration, decision bench on the
extracted core, 2026-12-23):

- oa and ob on crossed tracks with Metal4 links at the axis, and the latch's cross-coupled devices
  widened against their wire (0.5 to 1.5 um NMOS, 1 to 2 um PMOS). The unequal coupling of rst into
  oa and ob had kicked ob about 6 mV more than oa, so the latch always chose oa. With the crossing,
  8 wrong decisions remained at typical, and oa and ob still carried 14 fF through a routing channel.
- A compact latch cell, drawn once and mirrored, with its neighbours joined by Metal1 bars. oa and
  ob fall to 5.3 fF, pa and pb to 2.1 fF and clk_slow to 2.7 fF. Runs with groups of extracted
  capacitors removed showed that the tp link between ma and mb caused the remaining errors at
  typical. With that link moved, typical makes no wrong decision (2.44 ns), but fast_hot makes 8
  and slow_cold decides 4.15 to 4.28 ns after clk, after the read.

Until the core decides at every corner, the channel's benches simulate the core's schematic.

A fourth attempt looked for the causes on the extracted netlist of the compact latch layout. Each
run below is the decision deck of signoff's run folder, or a short deck built from it, run with
ngspice by hand on 2026-12-24 with parts of the extracted netlist changed:

- The wiring halves the preamplifier's bandwidth. In an AC run with clk low, ma - mb falls by
  3 dB at 160 MHz on the schematic and at 85 MHz on the extracted core at typical (145 and 75 MHz
  at fast_hot), and da - db at 246 and 124 MHz. With every wire capacitor removed the extracted
  netlist gives 163 and 236 MHz, so the drawn devices add nothing. da and db carried 40 and 47 fF
  of wire, 11 fF of it from one to the other in the switch row's channel, and ma and mb 12.5 fF.
- So the latch fires on a preamplifier that still holds part of the last step. The new sample's
  switch-off step, read on its held node from 4.4 to 6.0 ns of the clock outside the clocks of the
  level steps, is +1.1 to +1.4 mV at fast_hot, -0.25 to +0.68 mV at typical and -0.13 to -0.75 mV
  at slow_cold. At fast_hot the latch fires 1.45 ns after it, when ma - mb has covered about
  half of it, and the step's sign follows the branch parity. Firing 0.38 or 0.68 ns later (a larger delay capacitor) left 7 and 5 of the
  8 wrong decisions at fast_hot.
- The latch itself is offset. With ma and mb driven from sources in 0.2 mV steps up and down, the
  extracted core flips at +0.78 mV of ma - mb at fast_hot and +0.48 to +0.62 mV at typical, the
  schematic at 0 within the step. Setting every pair of mirrored capacitors on oa, ob, pa, pb, ma
  and mb to their mean removes the offset; equal oa and ob capacitors alone move it to -0.7 mV.
  The pairs differ by about 0.02 fF (oa to tp 0.006 against ob to tp 0.025 fF, oa to rst 1.597
  against ob to rst 1.616 fF): oa crosses the axis on the track beside the NMOS row and ob on the
  track beside the PMOS row, which holds tp. A latch this sensitive needs both crossings to see the
  same neighbours.
- Three changes together remove the wrong decisions at fast_hot and typical on the extracted
  netlist: mirrored capacitors made equal, an rppd delay resistor (43.3, 47.5 and 39.5 kOhm at
  typical, slow_cold and fast_hot, against 42.4, 56.3 and 27.9 kOhm of the rhigh one) and latch
  input devices of 0.25 um length. Delays are 2.19 and 1.59 ns, but slow_cold still makes 15 wrong
  decisions, each read about 0.1 ns before dec moves. There the chain from clk to dec takes
  3.78 ns: 0.09 ns to clk_b, 1.02 ns for the RC, 0.45 ns through xfirei on the RC's slow edge,
  0.33 ns through the nand3 to rst, 1.05 ns until oa reaches 0.5 V (it starts from -0.15 V, pulled
  down by rst's fall) and 0.85 ns through the output latch. On the schematic core the rppd resistor
  and shorter input devices make no wrong decision at any corner and bring most slow_cold decisions
  from 3.55 to about 3.1 ns, but the clock after the 0.85 V step then resolves after its read, so
  the bench's next delay reads 99. Neither change is in the cells yet.

What changed in the layout: the channel router gives da, db, ma and mb a vss shield between them
and two track pitches to each shield, and the switch row sits between the unit array, turned over,
and the pair. da to db fell from 11.2 to 0.95 fF, da from 40.4 to 35.1 fF and db from 47.2 to
40.9 fF of wire, and the AC bandwidths at typical rose to 140 MHz (da - db) and 90 MHz (ma - mb).
The decisions did not change: 0, 8 and 28 wrong decisions at typical, fast_hot and slow_cold, and
2.35 ns at typical.

What is left to try: a crossing of oa and ob in which each has the other's neighbours, the rppd
delay resistor with a firing chain about 0.5 ns faster at slow_cold, and less wire on ma and mb
(5.8 fF of their 12.6 fF lies between them).

A fifth look, on 2026-12-24, ran the decision deck on the extracted netlist of the shielded
layout with every pair of mirrored capacitors set to its mean, latch input devices of 0.25 um and
an rppd delay resistor (w = 0.5 um, b = 7) of three lengths. Each run is a copy of the deck run by
hand at one corner:

.. list-table::
   :header-rows: 1

   * - rppd length
     - slow_cold, wrong and worst delay
     - fast_hot, wrong and worst delay
   * - 10 um
     - 15, after the read
     - 0, 1.59 ns (earlier run)
   * - 8 um
     - 2, one after the read
     - 0, 1.44 ns
   * - 7 um
     - 1, 3.54 ns
     - 1, 1.36 ns
   * - 6 um
     - 1, 3.44 ns
     - not run

No length serves both corners, because the resistor's corners go the wrong way for this circuit.
The preamplifier is slower at fast_hot than at typical (75 against 85 MHz) and the firing chain
is slowest at slow_cold, while rppd is 17% lower at fast_hot than at slow_cold. The slow_cold miss
that every length keeps is the first checked clock after the 200 mV level step. There ga - gb has
settled at -0.2 mV by 5.4 ns of the clock, but da - db still moves from -0.58 to +0.21 mV until
9 ns, and ma - mb, still +2.2 mV at 5.4 ns, crosses zero only at about 7.6 ns, after the latch
has fired. The pole on da and db sets that recovery, and da and db carry 35 and 41 fF of wire,
which joins the pair's drains, the trim DAC's steering switches and the core's ports. The next
step is in the core's floorplan (the steering switches and the ports beside the pair, so that the
mirror inputs carry little more than their own devices) or a mirror current that is larger in
proportion. Neither was tried.

Latch stalled the trim bench at a crossing
------------------------------------------

Under mismatch, five of the 60 trim samples of the signoff run of 2026-12-23 stopped with
"timestep too small" while the latch resolved a near-zero input, and so did the trim bench at ss,
1.08 V, 0 C with res and cap bcs (1.32 us). A copy of that deck ran through with reltol 1e-4 and
with a shunt of 10 or 100 GOhm on every node. The shunt is now 100 GOhm (rshunt), which moves a
held 100 fF sample by about 0.1 uV over 20 ns and the 0.5 pF storage capacitor by about 3 uV over
the 200 ns to readout.
The clean-clone CI run that followed still stopped in four whole-channel runs during the search
(0.75 to 1.07 us, typical and slow_cold). A copy of the linearity deck at typical then ran through
with gmin raised from 1e-12 to 1e-10 S (2.1 against 2.0 CPU minutes to 1.1 us), with reltol
1e-4 (4.3 minutes) and with the kit's delay gates back in the latch (2.9 minutes). gmin is now
1e-10 S, which leaks about 50 pA from a node at 0.5 V, 10 uV on a 100 fF sample over 20 ns.
The tran bench at slow_cold still stops at 0.75 us with either option, at exactly the same time,
so that stall is not the latch's balance alone. A copy of that deck to 0.8 us runs through with
the kit's delay gates back in the latch (2.5 CPU minutes) or with reltol 1e-4 (3.5 minutes), so
the slow edge on clk_slow, which the kit inverter after it sees, is the likely cause. Bringing the
gates back costs about 12.7 uW and the drawn core's match, and reltol 1e-4 doubles the CPU time,
so neither is taken yet.

With the RC latch delay and the wider latch devices, the clean-clone CI run of 2026-12-23 still
stopped twice, the power bench at typical at 1.497 us and one trim sample at fast_hot (seed 20) at
1.907 us. Both decks saved up to the stop show the latch resolving a near-zero input, with oa and
ob together at about 0.5 V. Raising itl4 to 100 left both stops at exactly the same time, and so
did gmin 1e-9 S in the power deck. Both decks ran through with abstol 1e-10 A, with vntol 1e-5 V
and with the trapezoidal method, the trim deck with the two options together, and the power deck
with reltol 5e-4 (25% more CPU). The options now add abstol 1e-10 and vntol 1e-5. The CPU time of
the two decks moved by a few percent at most, and both tolerances lie far below what reltol
already allows at the circuit's currents and levels. The held bench and the decision bench at
typical gave the same figures within 0.05 uV and 0.01 ns.

Centring current is a quarter LSB
---------------------------------

A code step moves one unit of the steering DAC from da to db, so the LSB of the difference is two
units. The centring current is half a unit on db alone, which is a quarter LSB, not the half that
the search's one-sided residual needs. The model's comparator, written term by term from the cell,
showed it. The earlier check that steered the current to the other side moved the mean by
0.14 mV, which fits a quarter LSB and was read wrongly then.

A whole unit (0.3 um by 20 um, with switches of a unit's width) was tried, with DRC and LVS clean
on the redrawn core. Without mismatch at typical the worst parity's residual moved from -0.74 to
-1.08 mV (trim bench, `signoff sim`, 2026-12-24), since that sample already ended below zero. In
the clean-clone CI run of 2026-12-24 on 29b6c7b the tran bench then lost its 100 mV event at the
long setting at slow_cold: trk never fell, so flag stayed low and the function row read 100. The
model shows why. The parity bias makes the new sample read high on both parities, so after the
search the easier parity needs a fall of about 0.18 mV in one clock before it decides, and a slow
pulse falls by less than that near its peak (a 40 mV short step by at most 0.169 mV a clock, and
steps below about 90 mV at the long setting likewise). The extra quarter LSB took away the margin
that the one-sided residual had given that parity. The half unit is back, so small and slow
events are still held only while the residual leaves one parity an easy fall. A robust hold would need
a parity bias that no longer favours the new sample, which is the same fault that keeps the offset
row open.

Decision input misses setup in the routed logic
-----------------------------------------------

The logic goes through the kit's stock OpenROAD flow (flow/logic_flow.sh), and each of the slow
and fast Liberty corners is timed in a session of its own with a 5% derate. Hold (0.121 ns) and
detailed routing (no violation) are met, but setup misses by 0.202 ns at the slow corner (flow
bench, `signoff sim` of 2026-12-24). Every failing path starts at dec_n. The SDC lets dec_n
settle 3.85 ns after clk rises (the core's 3.8 ns decision delay and one kit inverter), and the
logic reads it when clk falls 4 ns after rising. The input buffer, the XNOR with the branch
toggle, two more gates and the 0.21 ns setup then need about 0.2 ns more than the 0.59 ns of
clock-tree latency gives back. Leaving out the port buffers made it worse (-0.252 ns, because
dec_n then drives five gates), and mapping against a tighter target gave the same netlist. The
fix is in the logic: dec_n should reach a flip-flop through one gate, with the branch parity
applied after it, which moves every decision by one clock and so needs the search and the
event path checked again. Until then the row stands on the pending list.

Decision input misses setup, mended
-----------------------------------

Each flip-flop that takes the decision (votes, keep and decided in the search, armed, trk and
one_rising in peak detection) now has its next state worked out for both values of the decision
from signals that settle a clock earlier, and dec_n chooses between the two in a mux just in front
of the flip-flop. The branch toggle's XNOR is part of the precomputed states, so no decision moves
by a clock. The seven muxes are a small module of their own that synthesis keeps whole, because ABC
merges them back into the logic before them otherwise (flattened, dec_n met the XNOR with tog
again). The kit has no flip-flop with an asynchronous set, so trk is held inverted in a reset one,
and its mux is given the inverted states to leave no inverter behind it.

Two changes in the flow were needed as well:

- Only the inputs are buffered. The output buffer on tog took 0.12 ns of the 0.8 ns it has from the
  phi2 fall to the phi1 NOR.
- The input buffers start as buf_8. From the kit's default cell the resizer grew dec_n's buffer
  into a buf_16, which loads the channel's inverter more and left 0.027 ns, and while the outputs
  were still buffered it built a buf_2 and a buf_8 in series (-0.022 ns).

Every critical path in the routed netlist is now dec_n, its port buffer and one mux2 (0.26 ns from
the select at the slow corner). The flow bench (`signoff sim` of 2026-12-24 on fbdac7c) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - setup slack, slow corner (ns)
     - -0.202
     - 0.043
   * - setup slack, fast corner (ns)
     - 0.012
     - 0.120
   * - tog to the phi1 NOR, slow corner (ns)
     - -0.081
     - 0.064
   * - hold slack (ns)
     - 0.121
     - 0.123
   * - detailed-routing violations
     - 0
     - 0

The behaviour is unchanged. `make logic-equiv` proves with SymbiYosys that the logic and the logic
it replaces (main at 7efd1f5) give the same outputs and hold the same registers at every step, from
any common start and for every input sequence, with pd, rst and every asynchronous set and reset
included. k-induction closes within three steps in under a second. The proof runs on the solver's
own time step, and each flip-flop's output moves one step after its clock edge or asynchronous load,
because sar_clock and event_clock are gated by flip-flops that they clock. Since it asserts equal
registers, the proof also rejects a change that only moves state no output shows. The 201 checks of
`make test-logic` and the reset test pass.

The logic's power at the power bench's activity rose from 61.0 to 63.1 uW (typical Liberty), because
dec_n now switches seven mux selects and both next states are worked out. The power bench at typical
gives 147.3 uW against the 150 uW row (`signoff sim` of 2026-12-24, 145.3 uW in the CI run before).

Crossings
---------

Each block's shortest bench ran once on the schematic, with the RC latch delay and the wider latch
devices (`signoff sim` with the three crossing corners added to a copy of the configuration,
2026-12-24; the trim bench without mismatch, `--samples 0`). The core in these runs is its
schematic, as in every bench of the channel's configuration.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss, 1.08 V, 0 C, res/cap bcs
     - ff, 1.08 V, 85 C, res/cap bcs
     - ff, 1.32 V, 85 C, res/cap wcs
   * - shaper, peaking short / long (ns)
     - 81.4 / 161.8
     - 82.6 / 163.6
     - 120.8 / 241.2
   * - shaper, change between settings (%)
     - 0.13
     - -0.05
     - -0.54
   * - shaper, out clamp (ohm)
     - 134
     - 137
     - 111
   * - decision, wrong decisions
     - 0
     - 0
     - 0
   * - decision, delay (ns)
     - 3.01
     - 1.63
     - 1.62
   * - dac, LSB / range (mV)
     - 0.390 / 24.7
     - 0.556 / 35.3
     - 0.586 / 37.2
   * - held, held difference (mV)
     - 0.037
     - 0.003
     - 0.003
   * - startup, slowest 2% (ns)
     - 392
     - 356
     - 269
   * - noise, held rms (mV)
     - 0.299
     - 0.333
     - 0.318
   * - powerdown, supply current (uA)
     - 0.002
     - 0.51
     - 0.58
   * - trim, residual without mismatch (mV)
     - 0.58
     - 1.26
     - 1.26

Every bench ran through at every crossing; the trim bench at ss with bcs passives, which had
stopped under the former 1 TOhm shunt, now runs through. The residual misses the offset row at the
two ff crossings as it does at fast_hot, and it stands on the pending list with that row. Every
other figure meets the row it stands for, so no configuration of crossings was added. The shaper's
peaking times have no row of their own; with wcs passives they move to 121 and 241 ns.

Logic power from the routed netlist
-----------------------------------

The power bench first took the logic's power from the Yosys netlist, with ideal clocks and no
wire, which gave 61.0 uW and later 63.1 uW. The logic now comes from the stock flow's routed
netlist with its SPEF, run through the same activity simulation and OpenSTA, in a flow run of the
power script's own so that the flow bench never replaces the files under it. That gives 125.0 uW
with the stock clock tree (flow/logic_power.sh by hand, 2026-12-24), and the mean power misses the
row by a wide margin.

- The tree holds 18 buffers for 38 flip-flops, because the tool builds a root and two branches for
  each of the five clock nets (phi2, its register copy and the three gated clocks), with at most
  eight sinks a leaf. Clustering 40 sinks within 200 um left the same tree (123.2 uW, before the
  setup change of the logic).
- Clock buffers of buf_1 in place of buf_4 give 99.3 uW and keep setup and hold met (0.036 and
  0.112 ns). The flow now uses them.
- Of the 99.3 uW, the eight flip-flops clocked on every cycle (tog, clamp, the two rst
  synchroniser stages, trk, flag, armed and one_rising) draw 46 uW, the clock tree 30 uW and the
  rest of the gates 19 uW, of which 5.4 uW is one input buffer.

The power bench then reads 183.6 uW at typical (`signoff sim` of the power bench, 2026-12-24,
schematic with the logic from the routed netlist), against 150 uW. Meeting it needs fewer
flip-flops on the free-running clock (the rst synchroniser and the clamp could run on a clock
that stops while rst and the clamp are low), a lower-power flip-flop, or less current in the
detector's kit gates. None was tried yet.

Decision timing budget
----------------------

The comparison is only as good as the moment the latch fires. The new sample's switch opens
shortly after phi1 falls, and its held step p, with the switch edges' feedthrough, reaches the
latch through the pair, da and db, the mirrors and ma and mb. Whatever part of it is still
unsettled when the latch fires reads as a new-against-old bias that changes sign with the branch
parity, which no trim removes. The budget below was written before the core was drawn again, and
the drawing is held to its wire allowances.

We took the first of the two routes that the design review names: a fast preamplifier and a
latch that fires about 2 ns after the switch opens, with the read unchanged at phi2's fall. The
second route (firing on phi2's fall and reading a clock later) settles with more margin, but it
moves the logic's read edge, the branch toggle and the arming current off the firing edge, needs
the sample-and-hold to be held by a gate on the latch outputs, and adds a clock to the hold after
the peak, which the capture row cannot afford. On the first route the logic, the model's timing
and the hold are unchanged.

- The preamplifier has one diode load a side and no positive feedback. With the old gain-of-two
  load the ma - mb pole took about 1 ns at every corner (a block run of the delay line and the core
  with the latch held in reset, schematic); without it the pole is about 0.4 ns.
- The firing delay is an rppd RC, whose own spread is about 10%. The former rhigh resistor spread
  the other way (0.66 ns at fast_hot, 1.61 ns at slow_cold). With the kit gates around it, the wait
  from clk to the firing is 0.96, 1.39 and 0.76 ns at typical, slow_cold and fast_hot, so the gates,
  not the resistor, set its spread. The preamplifier's settling tail is about 0.4 ns at all three
  corners, so the long wait at slow_cold is margin for settling that the decision then pays for.
- The p row asks for at most 0.3 mV. With a 0.4 ns pole, a step of 1 mV is down to about 0.01 mV
  after 2 ns, so settling does not depend on p alone, but a small p keeps the margin after wire.

One clock, schematic, from `signoff sim` of the decision bench at each corner and from the block
run with the latch held in reset (both 2026-12-24, on the comparator of this section). Times are
from the start of the clock; the unsettled part is ma - mb at the firing instant less its settled
value, divided by the preamplifier's gain of 1.08 from the pair's input (a DC run).

.. list-table::
   :header-rows: 1

   * - Event, schematic
     - typical
     - slow_cold
     - fast_hot
     - What must hold
   * - sa falls (the switch opens about 0.1 ns later)
     - 4.71 ns
     - 4.80 ns
     - 4.67 ns
     -
   * - clk rises
     - 5.67 ns
     - 5.73 ns
     - 5.64 ns
     -
   * - latch fires
     - 6.63 ns
     - 7.12 ns
     - 6.40 ns
     - the step settled, about 3.3 time constants (1.3 ns) after the switch opens
   * - new sample's step still unsettled, at the pair's input
     - 0.02 mV
     - 0.02 mV
     - 0.01 mV
     - at most 0.05 mV
   * - dec valid, slowest decision of the staircase
     - 7.32 ns
     - 9.01 ns
     - 6.73 ns
     - 0.3 ns before the read
   * - read (clk falls)
     - 9.65 ns
     - 9.66 ns
     - 9.61 ns
     -
   * - spare
     - 2.3 ns
     - 0.65 ns
     - 2.9 ns
     - at least 0.3 ns

The output latch's load twins (section "Latch remembers its last decision") came after the table
and move the slowest slow_cold decision from 3.27 to 3.35 ns after clk on the schematic (decision
bench, 2026-12-24), so dec valid there moves to about 9.09 ns and the spare to about 0.57 ns; the
table's other rows were not run again.

For the extracted core the same table must hold, with at most 0.3 ns less spare at slow_cold. The
layout gets these allowances: at most about 10 fF of wire on da and on db, 5 fF on ma and on mb,
oa and ob (and pa and pb) with the same neighbours so that their capacitances match within
0.005 fF, and the steering switches and the core's ports beside the pair. With 10 fF more on da
the da pole grows from about 0.25 to 0.35 ns, and the settled part at firing stays below 0.05 mV at
every corner.

Power beside the budget: the detector (delay line, core, clock gating and the logic's kit gates)
draws 69.8 uW at typical, against 66.1 uW before the change (power bench, `signoff sim` of
2026-12-24, schematic). The larger firing capacitor and latch inputs account for the difference.
Of that, the pair's tail and its mirror copies carry 20 uA (24 uW) and the trim DAC with its copies
and its 2 uA unit reference about 10 uW (cell values); the rest is the clocked latch, its delay and
the switch drivers.

Comparator faults met on the way
--------------------------------

- With the cross-coupled load gone and the latch inputs at 2u/0.5u, ma sits at 0.46 V at
  slow_cold, the inputs are barely on (1.08 V supply), and the latch took 1.8 ns to regenerate,
  so dec came after 9.5 ns (24 wrong decisions at slow_cold, decision bench). The inputs are now
  3u/0.25u, with a 3 um tail switch, and the latch regenerates in 1.2 ns there.
- Inputs of 6u/0.25u regenerated fast enough, but at fast_hot their kickback onto ma and mb
  (about 20 mV) reversed the latch within 0.2 ns of firing, and 27 of the staircase's decisions
  came out wrong. A diode load of 4 um, which lowers ma, did the same with 3 um inputs (48 wrong).
  The inputs must stay small against the latch's own devices.
- The steering switches were sized at 0.25 um a unit, 34 um of drain on da and on db for about
  1.7 uA at most. They are now 2 um for the top bit down to 0.15 um, sized for their drain
  capacitance; the unit sinks are 20 um long and hardly see the drain voltage that follows.

Simulator tolerance hides a 0.05 mV threshold
----------------------------------------------

A long ramp of the input difference after the search (0.1 mV a decision of each parity, a copy of
the trim deck, typical, schematic) gave decisions that flipped back and forth over about 0.4 mV
near each threshold with the configuration's reltol of 1e-3. At fast_hot the same run stopped with
"timestep too small" while the latch resolved. With reltol 1e-4 each parity flipped once, at
-0.127 and -0.027 mV (a bias of 0.05 mV, typical and fast_hot alike), and the fast_hot run went
through, at about 2.2 times the CPU time. A relative tolerance of 1e-3 allows 0.5 mV on nodes near
0.5 V, ten times what the offset and bias rows read. The decision and trim decks therefore set
reltol 1e-4 for themselves. The rest of the benches read figures that are large against 0.5 mV and
keep the configuration's setting.

Search centres one parity, mended
---------------------------------

The search took three votes a bit and, on a split, three more on the same parity pattern, so it
ended at one parity's threshold and the other stood twice the bias away. Each bit now takes four
votes, two of each parity (steps 1 to 4). Step 0 still ignores the compare after a code change,
and step 7 ignores the compare on it, because using it would need a decision mux on every code
bit. Four unanimous votes decide. Two votes of one parity against two of the other are a tie, so
the trial lies within the parity bias of the mean. A tie holds the trial code, keeps the lower bits
clear and leaves the centring current off, through a new logic output (centre) on the core's
centre pin; half still ends the DAC's boost with cal_done. A noiseless search ties on every bit
once the bias exceeds half an LSB, which is why the bias has a row of its own. Any other split is
decided again on all six votes (steps 5 and 6): four or more keep the bit, two or fewer clear it,
and three is a tie. An event during the search spoils one sample, which flips two consecutive
compares of opposite parity the same way. That never looks like a tie, and six votes outvote it.
Only the vote counter and the first-parity flag read dec_n, so the decision muxes stay at seven,
and the search still takes 56 clocks.

The model records (doc/model_records.rst, `make record-trim` and `make record-fall`, 300 offset
draws at each corner's fitted parameters, 2026-12-24) give the worst parity's residual before and
after. At a bias of 0.1 mV the new rule leaves 298 to 300 of the 300 draws within 0.75 mV at every
corner, against 284 to 296 with the old rule; the worst draws come from the boost's end step on
large codes (dac_boost_step). At the biases measured on the old comparator (0.5 mV typical,
1.0 mV fast_hot) neither rule meets the row. Centring takes the fall margin of small slow events:
the 100 mV long event at slow_cold is lost in 15 to 17 of 300 draws at a bias of 0.17 mV, and in
none at 0.1 mV.

The flow's clock tree may now use buf_2 besides buf_1. With buf_1 alone the branch toggle missed
the phi1 NOR by 3 ps at the slow corner (setup -0.003 ns); with buf_2 setup is 0.030 ns and hold
0.124 ns (`make flow`, 2026-12-24), and the logic's power rises from 99.1 to 106.9 uW
(flow/logic_power.sh).

Latch remembers its last decision
---------------------------------

A block run at fast_hot in which each test decision of one parity follows a forced decision of
the other (delay line and core, schematic, reltol 1e-4, 2026-12-24) put A's threshold at 0.17 mV
after a 0 and at 0.41 mV after a 1, while ma - mb at the firing instant was the same for both. In
a ramp the two parities then flip about 0.24 mV apart.

Cause. Block runs of the sense amplifier alone (its ma and mb diodes fed by ideal 5 uA sources with
a staircase of imbalance in steps of about 0.0115 mV of ma - mb, 30 fF on each of ma and mb, every
four clocks a forced high, a test, a forced low and a test; schematic, reltol 1e-4, 2026-12-24; the
deck was a copy outside the project and is not kept) read the memory as the threshold after a 1
minus the threshold after a 0: 0.184 mV at fast_hot (+0.086 and -0.098 mV about the mean) and
0.092 mV at typical. reltol 1e-6 read the same, so it is not the simulator's. With an ideal output
stage in place of the kit gates the memory was within 0.01 mV, so it sits in the output latch. Of
the two NAND inputs that oa_n and ob_n drive, the one that dec holds armed switches while oa and
ob rise together through the inverters' threshold, and the other does not, so the side that last
won sees a different load in the first nanosecond of the regeneration.

Variants in the same block run at fast_hot:

- two isolating inverters a side between the latch and the output latch: at most 0.012 mV;
- a nand2 (or a nand3) as each side's first gate in place of the inverter: 0.13 (0.10) mV;
- an inverter of our own skewed away from the latch's crossing: 0.067 mV;
- load twins: each first inverter also drives a copy of the other side's NAND, so oa_n and ob_n each
  carry one armed and one idle input whatever dec holds: at most 0.023 mV at fast_hot and 0.02 mV
  at typical.

The isolating inverters put one decision past clk's fall at slow_cold on the schematic (decision
bench, `signoff sim signoff/core.toml decision --corner slow_cold --schematic`, 2026-12-24: slowest
3.36 ns and delay 99, the row missed), against 3.27 ns and no wrong decision for the cell before.
The load twins gave 3.35 ns and no wrong decision at slow_cold on the schematic, so the cell now
has the twins (xmirra, xmirrb; their outputs drive nothing). At fast_hot the trim bench (`signoff
sim signoff/morpeak.toml trim --corner fast_hot --samples 20 -j 6`, 2026-12-24, schematic core,
the search's reads in 0.05 mV steps, one parity after the other) then read a parity bias within
0.1 mV in 17 of the 19 samples with a value (sample 9's offset lies beyond the trim range), against
0.025 to 0.275 mV, 9 of 15 within 0.1 mV, for the cell before. At the +40 mV and +200 mV reads
every sample was within 0.075 mV. The two over 0.1 mV (sample 13, 0.175 mV, whose offset of
+25.6 mV or more also lies beyond the trim range, and sample 18, 0.2 mV) and the largest of the
others came at the baseline read, the first after the search, with the sign of the untrimmed
offset and a size that grows with it (-0.1 mV at -23.2 mV, +0.2 mV at +20 mV); the offset itself
moved by up to 0.4 mV between the baseline read and the next. That is the trim DAC's unit current
still settling after the boost ends with the search (dac_boost_step), read as a bias because the
bench read one parity after the other; the bench now interleaves them (section "Trim bench reads
each parity by a search").

With the parities interleaved in 0.025 mV steps (`signoff sim signoff/morpeak.toml trim --corner
fast_hot --samples 18 -j 6`, 2026-12-24, schematic core with the twins, the same seeds) the parity
bias is 0.0125 to 0.05 mV in 16 of the 18 samples, sample 18 reads 0.025 mV instead of 0.2 mV, and
13 of the 18 residuals lie within 0.75 mV. Sample 9 still prints 99, its thresholds beyond the
trim's range. Sample 13, whose offset is also beyond the range (residual 4.19 mV), reads 0.2 mV
at the baseline read and 0 and 0.0125 mV at the later two: its two parities' thresholds stay
0.4 mV apart, each steady, through the whole first read and agree at the next. The cause is not
found; it is the only sample at that read with a bias over 0.05 mV.

The twins cost the extracted core at slow_cold: the decision bench there (`make pex
CORNER=slow_cold`, 2026-12-24) read 22 wrong decisions with the twins drawn beside the inverters
and 24 with them drawn outermost, against 14 for the drawing before. The twins' inputs add about
one gate input to each of oa_n and ob_n, and the slow_cold decision near the threshold already came
after the read (design review D14). Near the threshold the block run at slow_cold read a decision
3.9 ns after clk, and decisions within about 0.1 to 0.17 mV of the threshold came after the read
and held the previous decision: that lateness, not the latch's memory, is what biases slow_cold,
and it needs the faster firing chain of the timing budget (section above) on the extracted core.

Pile-up run stopped on the new latch
------------------------------------

With the comparator of the timing budget, the pile-up bench at typical stopped with "timestep too
small" at 2.097 us (`signoff sim`, 2026-12-24, schematic), 7 ns into a clock, while the latch
resolved a near-zero input between events. The preamplifier now gives the latch about 1.1 times
the input difference instead of 2.7 times, so such inputs meet a slower regeneration more often. The
same deck ran through with reltol 5e-4 (11.4 min on the loaded machine) and with the trapezoidal
method (7.6 min), and both read a pile-up error of 0.25% FS, as the last CI run did. The pile-up
deck now sets reltol 5e-4 of its own. The tran, linearity, settings and power benches ran through
at every corner under the configuration's setting.

Core drawn for the budget
-------------------------

The core's drawing follows the new cells. The steering switches lie directly above the pair, side
A's left of the pair's centre strip and side B's mirrored to its right, with their drains facing
the pair and their gates and sinks facing the unit array. da and db each run on one Metal3 track
over their own half, so they carry 8.8 and 8.2 fF of wire, against 32 and 31 fF when the switches
sat in one row below the pair and da and db reached them through Metal4 trunks; ma and mb carry
4.5 fF each. The script is still the former one with its channel router (1,150 lines), adapted; a
short floorplan script has not been written yet.

The extracted core then made 3, 23 and 6 wrong decisions at typical, slow_cold and fast_hot
(decision bench on the extracted core, `signoff sim` of 2026-12-24). Two faults were found:

- rst ran across the axis between the crossings of oa and ob, and its riser between theirs, so it
  took 1.6 fF of each. rst falls just as the latch fires and pushed both outputs down at the start
  of every decision. With no wire on rst, a scratch copy of the extracted netlist decided 0.6 ns
  sooner at slow_cold. rst now serves each side from its own track half and Metal4 riser, which
  takes its coupling to 0.74 fF a side and the slowest slow_cold decision from 4.05 to 3.80 ns
  (first 24 clocks, from the waveforms).
- Equal totals on oa and ob are not enough. rst had 0.0075 fF more of oa than of ob, which started
  every decision with oa about 0.6 mV low. A first redraw with the rst level on one side made it
  0.024 fF (7 and 15 wrong at typical and fast_hot). The level is now mirrored, rst's track on
  side B runs 0.45 um further and oa's 0.2 um past its drain, so rst's coupling to oa and ob
  matches within 0.0013 fF and the start offset is about 0.1 mV.

Now the extracted core makes no wrong decision at typical and fast_hot (1.88 and 1.28 ns), and at
slow_cold 14 decisions still come after the read. A scratch copy of the extracted netlist without
the 1.5 fF between oa and ob decides 0.2 ns sooner, and one with an rst gate of twice the width
only 0.03 ns sooner. The channel's benches therefore still simulate the core's schematic.

Trim bench reads each parity by a search
----------------------------------------

The ramps read each parity only in 0.33 mV steps (every bias and offset of the first 60 samples
was a multiple of 0.1667 mV), and a slower ramp would have cost about 7 us more a sample. The
bench now runs a successive approximation of its own, in a second d_cosim instance
(benches/trim_search.sv). It reads dec and the branch toggle at each phi2 fall and sets each
delay-line input through an ideal source in series with the buffer's output.

- The first cut changed each branch's level just before that branch sampled and counted both
  decisions of every step. The held branch keeps 11 to 12.5% of every change on the sampling
  branch through the pair, so the old sample of each counted decision carried part of the other
  parity's trial history. It read offsets of 1.875 and 0.375 mV where the ramps read 1.26 and
  0.26 mV, and a bias of 0.75 to 1.35 mV. A decision now counts only when its new branch samples
  the same level as two clocks earlier, and the old branch carries the trial. In a trimmed read one
  branch holds the common point while the other carries eight trials of one parity, two clocks a
  trial, over 6.4 mV either way; then the branches swap. What is left of the coupling is about
  1.4% of the carrying branch's last step.
- A branch's input changes right after the decision that last reads its held sample, because a
  change during the hold reaches that sample through the switch's well (0.84% of the step).
- The trimmed reads start from cal_done. The untrimmed read runs in the bias wait, to 1.6 mV.
- A threshold beyond the range is printed one step past the edge with an error line. Two parities
  held at one edge would give a bias of zero, so a read with an edge prints a parity bias of 99 mV,
  which fails the row.
- Two d_cosim instances with the same `irreversible` value crash ngspice 45, so the search's
  instance uses irreversible=2. The two Verilator libraries share class names, so the search's
  library is linked again with only its entry point exported.
- The trimmed reads first ran eight trials a parity in 0.05 mV steps, so a parity bias (half the
  difference of two thresholds) was read in 0.025 mV steps, not finer than a fifth of its 0.1 mV
  row. They now run nine trials in 0.025 mV steps (0.0125 mV of bias) over the same 6.4 mV.
- The trimmed reads also ran one parity after the other, so an offset that still moved after the
  search read as a parity bias (section "Latch remembers its last decision"). They now interleave
  the parities, three clocks a trial: the branch that is new next takes the common point, the
  other carries the trial, and the new branch samples the common point again. The carrying change
  is now the whole trial rather than the bisection's step, and the new branch hands about 12% of
  its own 12% share back to the carried trial, so a threshold reads about 1.4% larger than it is
  (0.01 mV at the 0.75 mV row, on the safe side). A read takes 54 clocks instead of 34, and the
  deck runs to 2.84 us instead of 2.24 us. The unit tests hold a case in which the offset moves by
  0.4 mV through a read: interleaved, it reads no bias; read one parity after the other, as
  before, it read 0.0875 mV.

The deck sets reltol 1e-4 (section on the simulator's tolerance), at about 450 CPU seconds a sample
on the loaded machine. A first set of runs with mismatch read trimmed offsets of -2 to -6 mV that
drifted by about 3 mV over the first microsecond after cal_done. Those runs had the trim DAC with
its boost switch floating (the inverter on half was missing), so the unit current was still rising
through and after the search; they are not figures of the channel.

Untrimmed offset beyond the trim range
--------------------------------------

The first 20-seed trim run on the comparator of the timing budget (`signoff sim
signoff/morpeak.toml trim --corner fast_hot --samples 20 -j 8`, 2026-12-24, schematic core, seeds
1 to 20) read untrimmed offsets of -25.6 to +25.6 mV in the 16 samples that finished before the
machine stopped (samples 17 to 20 and the nominal run were lost with it). Three of the 16 lie at
the edge of the untrimmed read (±25.6 mV), so their offsets are larger still, and the sample sigma
of the 16 is at least 18 mV. The clean-clone CI run on 6e63e21, before this comparator, read
sigma 4.9, 6.3 and 5.3 mV at typical, slow_cold and fast_hot, and the architecture's offset budget
plans 2.4 mV. The two seeds a corner read before had offsets of a few mV and were not
representative.

The trim then fails where the offset passes its range. Nine of the 16 samples end within 0.75 mV
(residuals 0.075 to 0.725 mV). Sample 12 (+23.2 mV) ends at code 0 with 1.225 mV, sample 13
(+25.6 mV or more) with 3.225 mV, sample 9 (-25.6 mV or less) beyond the bench's read (6.4 mV, and
its parity bias prints 99 mV), and four others end at 0.775 to 0.825 mV. The parity bias reads
0.025 to 0.275 mV in the 15 samples with a value, nine of them within 0.1 mV.

Cause, worked by hand from the kit's mismatch sections (delvto sigma 3.9 mV·um for NMOS and
2.2 mV·um for PMOS over the root of the gate area; length, width and mobility spread left out):
the route of the timing budget traded the preamplifier's gain for its speed. The load of two
3u/0.75u diodes with a cross-coupled pair (gain about 2.7 from the pair's input) became two
2u/0.25u diodes (gain about 1.1), the latch's inputs went from 2u/0.5u to 3u/0.25u, and the
delay line's mirrors from 10u/0.25u to 7.2u/0.18u. Referred to the pair's input, the diodes now
give about 7 mV, the latch's 0.13 um cross-coupled devices about 9 mV, its inputs about 3 mV and
the mirrors and the pair about 2 mV, about 12 mV together, against about 5 mV before. The
measured spread is larger again, which the left-out length spread of the short devices (2 nm on
0.13 um) can account for. No trim of 64 LSB at 0.35 to 0.65 mV covers it: the range reaches 22 to
37 mV at the input, and every sample of the 20 seeds must fall inside it.

Fix, not made yet: the preamplifier's gain back to about 3 within the budget's pole (tau at most
1.1 ns; the gain-bandwidth is gm of the pair over the capacitance on ma and mb, so the 0.4 ns pole
leaves room for about 2.7 times the gain), with diodes of larger area (longer and narrower, which
also lowers their gm), latch devices of larger area where the slow_cold decision allows it, and
the core drawn again for those devices. The model records of the trim (doc/model_records.rst)
draw offsets of 4.90 mV sigma, the figure before this comparator, and must be run again on the
measured sigma once the comparator is mended.

Trim DAC steps when its boost ends
----------------------------------

The unit current steps when the boost ends with the search (pending row dac_boost_step). A short
DC deck of trim_dac alone, with a 1 uA source into a 4 um NMOS diode for vbn, da and db held at
0.6 V, every code bit high, and half swept from 0 to 1.2 V, read the current into db with the
boost on and off (typical, the kit's mismatch libraries, seeds 1 to 20, ngspice with reltol 1e-4,
2026-12-25; the deck was written for this study and is not kept in the project). The step, in %
of the unit current:

.. list-table::
   :header-rows: 1

   * - Reference and boost devices
     - mean
     - sigma
     - range
   * - as drawn
     - +0.03
     - 1.41
     - -2.47 to +3.16
   * - PMOS copies xrefd, xrefc and xboostc four times the area (1/4 um a finger)
     - -0.25
     - 1.17
     - -2.16 to +2.65
   * - those, and the NMOS diodes xunitd and xboostd four times the area (L = 10 um)
     - -0.55
     - 0.74
     - -1.88 to +1.10
   * - as drawn, mismatch off in xrefc, xboostc, xunitd and xboostd only
     - -0.15
     - 0.02
     - -0.19 to -0.11

The step is therefore the mismatch of the 1 uA reference path (the PMOS copy xrefc and the NMOS
diode xunitd) against the boost bank's average, in about equal parts, and the switches play no
part (a run with 8/0.5 um switches moved only the mean). Area alone cannot close it: the trim row
allows about 0.1 mV of step at a trim 32 LSB from mid-scale, a sigma of about 0.25%, which needs
some 30 times the area of both reference devices and of the boost bank with them. The route left
is to end the boost before the search rather than after it, and to make the reference itself
settle within the bias wait: a unit diode of four times the current and width has four times
the gm for about 1.5 times the capacitance on vbu (hand estimate from the gate areas), so vbu's
time constant would fall by about 2.7 and a step at the bias wait's end could settle before the
search's first decision; the startup bench must show it. That costs 3 uA (3.6 uW) on a power row
that is already missed, and the sinks must be made weaker by the same factor to keep the trim LSB within 0.35 to
0.65 mV on the DAC bench. Not made yet.

Trimmed offset moves with the input level
-----------------------------------------

The clean-clone CI run on 7108ed6 (trim bench, 20 seeds a corner, schematic core) reads each
sample's threshold at the baseline, +40 mV and +200 mV after the search. The baseline and +40 mV
reads agree within 0.1 mV in 50 of the 59 samples with a value (the others, up to 0.53 mV, are
mostly samples beyond the trim's range), but at +200 mV the threshold moves in the direction of
the untrimmed offset in 54 of the 59, by a median of 1.8% of that offset in the 47 samples of
5 mV or more (-0.4 to 9%), and by up to 0.75 mV. The search centres the baseline, so a sample
of 7 to 17 mV untrimmed can end beyond the 0.75 mV row at +200 mV alone: 0.76 mV at typical (sample 3, -7.2 mV), and 0.91
and 1.16 mV at slow_cold (samples 7 and 19, -16.8 and +15.2 mV).

Cause, from runs of the DAC bench's deck with the common level moved from the buffer's baseline
(0.542 V) to 0.735 V, the level of the +200 mV read (2026-12-25, not kept in the project; the
deck as CI wrote it, vcm changed, an operating point added): the trim's step at the input falls
from 0.470 to 0.450 mV at typical (-4.2%), 0.387 to 0.369 mV at slow_cold (-4.8%) and 0.583 to
0.563 mV at fast_hot (-3.4%), because the tail's current rises with its drain. The tail node sits
at 0.29, 0.23 and 0.39 V at the baseline (typical, slow_cold, fast_hot) and 0.17 V higher at
0.735 V, and the 10u/4u tail's current rises by 4.8%, 5.6% and 3.8% with it. The pair is in weak
inversion, so its gm follows the tail, while the trim's current is fixed by vbn. The balance
point of the pair, mirrors and DAC at mid-scale, with six mismatch seeds at typical (the same
deck with the kit's mismatch libraries), moved by at most 0.06 mV of -5.4 to +5.3 mV between the
two levels: the input-referred offset of the pair, its load diodes and the mirrors stays the same,
while the correction shrinks by about 4%. The latch's own offset, a current that does not come
from the tail, shrinks at the input as the correction does. A median of 1.8% of the untrimmed
offset at +200 mV therefore fits a spread of which about half lies before the latch and half in
it.

Two routes are open: a smaller untrimmed offset (design review D16), which scales this error down
with it, and a tail whose current does not follow its drain, or a correction that follows the
tail's own current (a trim DAC referred to the pair's tail rather than to vbn). The tail has
0.23 V at slow_cold, too little for a cascode below the pair's weak-inversion gates at the
buffer's baseline.

Trim bench over the CI's time
-----------------------------

The clean-clone CI run on 7108ed6 took 130.5 minutes, over the two hours that CI allows. Read from
that run's folders (each run's deck and log times, under the load of eight runs at once): the trim
bench's 63 runs (20 samples and the nominal run at each corner) took 45 569 of the 52 230 seconds
of the spec group's ngspice runs, about 700 s each; the group itself took 7000 s, the faults 592 s
and the core's configuration about 4 minutes. The model bench, one serial job of 11.5 minutes,
started after the last trim runs and ended the group alone. ngspice's rusage on one trim run puts
362 of 391 s in loading the matrix, that is in evaluating the PSP models of its 201 transistors, at
about 3.3 iterations a time point.

Counted over the 20 clocks from 1.2 us of typical sample 1 (xtrtol 3, below), a clock takes 303
time points: 65 from 0.5 to 1.0 ns (phi1 rises, the sampling switches close and buf rings), 44
from 4.5 to 5.0 ns (phi1 falls and the new sample's switch opens), 41 from 5.5 to 6.0 ns (phi2
rises), 47 from 6.5 to 7.5 ns (the latch fires and regenerates) and 54 from 9.5 to 10 ns (phi2
falls and the logic's outputs change); elsewhere about 4.5 a nanosecond, held by the 0.2 ns step
limit. A 2 ns step limit saved under 1%.

Tolerances, from copies of CI's decks run with ngspice alone (2026-12-25, not kept in the project),
four to six at a time, typical sample 1; thresholds as offsets of parity A / B at the baseline, +40 mV and
+200 mV reads, in mV:

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU s
     - Accepted points
     - Thresholds
   * - reltol 1e-4, XSPICE's trtol of 1 (as CI ran)
     - 549
     - 120 680
     - 0.3125/0.2375, 0.2375/0.2375, 0.3875/0.3625
   * - the same, step limit 2 ns
     - 545
     - 117 881
     - 0.2625/0.2375, 0.2375/0.2375, 0.3625/0.3875
   * - reltol 3e-4
     - 391
     - 84 489
     - 0.3125/0.2375, 0.2625/0.2375, 0.3875/0.3875
   * - xtrtol 3
     - 426
     - 84 668
     - 0.2625/0.2125, 0.2625/0.2375, 0.3625/0.3875
   * - xtrtol 7
     - 337
     - 64 696
     - 0.2125/0.2125, 0.2125/0.2125, 0.3625/0.3875
   * - reltol 3e-4, xtrtol 3
     - 306
     - 59 230
     - 0.2625/0.2125, 0.2125/0.2125, 0.3875/0.3875
   * - reltol 3e-4, xtrtol 7
     - 234
     - 45 750
     - 0.8375/-0.1125, -0.4625/0.9375, -0.0125/0.8125: a parity bias of 0.70 mV that is not there
   * - reltol 5e-4, xtrtol 7
     - 189
     - 39 641
     - bias 0.29 mV, as wrong

Two runs at the same tolerance and a different step limit already differ by 0.05 mV, so a read
carries that much of the simulator. On slow_cold sample 9, which CI read with a parity bias of
0.175 mV, xtrtol 1, 2 and 3 and the 2 ns limit read the baseline at -0.0125 mV on both parities,
while xtrtol 7 read -0.2125 mV and reltol 3e-4 with xtrtol 2 -0.41 and -0.31 mV.

Those slow_cold runs also showed a fault of the bench's read (design review D19). The read took
each decision from dec at 9.4 ns of its clock, but the search module takes dec at the phi2 fall,
about 0.25 ns later, as the logic does. A decision within about 0.01 mV of its threshold resolves
late at slow_cold (dec high at 9.0 ns, low at 9.4 ns in one trial of sample 9), so the two could
see different decisions. Read again from CI's decision tables at 9.6 ns, the six samples whose
reads had a bracket wider than 0.025 mV or contradicting decisions fell to two, and sample 2
printed its residual (0.0375 mV). The search module now also outputs the decision as it took it
(seen), and the read takes that, so the read and the search see the same decisions.

Changes, each measured on copies of CI's decks with the read taken from seen:

- The +40 mV and +200 mV reads take seven trials a parity over 1.6 mV either side of that parity's
  threshold in the read before, still in 0.025 mV steps; the baseline read keeps nine over 6.4 mV.
  The threshold has moved by at most 0.75 mV between the levels in the runs so far. The deck ends
  at 2.6 us instead of 2.84 us. A lifted threshold beyond its range is printed one step past the
  edge with an error line, as before (unit tests).
- The deck sets xtrtol=3. Seven at a time, one sample a corner:

  .. list-table::
     :header-rows: 1

     * - Sample
       - xtrtol 1
       - xtrtol 3
       - xtrtol 5
     * - typical 1
       - 0.3125/0.2375, 0.3375/0.2625, 0.3875/0.3875 (516 s)
       - 0.3125/0.2125, 0.3375/0.2375, 0.3875/0.3875 (384 s)
       - 0.2625/0.2125, 0.2875/0.2375, 0.3375/0.3625 (333 s)
     * - fast_hot 4
       - -0.0125/-0.0125, 0.0625/0.0625, -0.1375/-0.1625 (530 s)
       - -0.0125/-0.0125, 0.0625/0.0125, -0.1875/-0.1625 (385 s)
       - -0.0375/-0.0625, 0.0125/-0.1125, -0.2625/-0.2125 (336 s)
     * - slow_cold 9
       - -0.0125/-0.0125, 0.0875/-0.0125, -0.3125/-0.2875 (510 s)
       - -0.0125/-0.0125, 0.1375/0.0875, -0.2375/-0.3125 (396 s)
       - -0.0125/-0.0125, 0.0875/0.0875, -0.3125/-0.2875 (311 s, three at a time)

  xtrtol 3 stays within 0.05 mV of xtrtol 1 at typical and fast_hot and within 0.1 mV at
  slow_cold, where xtrtol 4 and 5 read the same +40 mV threshold of parity B 0.1 mV from xtrtol 1
  too; xtrtol 5 moves fast_hot by up to 0.175 mV. The residual and the parity bias therefore carry
  about 0.05 mV of the simulator, up to 0.1 mV at slow_cold.
- The core's configuration runs beside the channel's in `make test`, so its three decision runs
  no longer hold the channel's start.
- The runs start in the order of the rows that use them, not of the bench list: with the model
  bench and the flow moved to the top of the list, the CI run on 4b063da still started the tran,
  linearity and settings runs first. The model bench, whose row comes late, still starts after
  most trim runs; the list is back in its old order.

The trim run takes about 0.67 of its CPU time before (0.915 from the shorter deck, 1/1.35 from
xtrtol).

CI read slow_cold sample 9 with a parity bias of 0.175 mV, from its +200 mV read (parity A
+0.0125 mV, B -0.3375 mV); the new bench reads 0.0125 to 0.05 mV at every tolerance above. That
read of parity A gave +0.0125 mV from the old wide search at xtrtol 1, 2 and 3 and with the 2 ns
limit, read at 9.4 or 9.6 ns, but -0.24 to -0.31 mV from the narrow one, at 9.4 ns too: on that
sample the threshold depends on the trials before it by about 0.3 mV. The cause is not found; the
wide search's trials reach 3.2 mV from the common point, the narrow one's stay within 1.6 mV of
the read before.

The clean-clone CI run on 4b063da took 87.7 minutes wall and 598 CPU minutes (user and system)
on 8 cores: its spec group 4756 s (7000 s on 7108ed6), its faults 474 s, each trim run about
470 s on the loaded cores. The model bench again started after most trim runs.

Small long-setting events lost to the trim's residual
-----------------------------------------------------

A whole-channel run at slow_cold with the kit's mismatch models and the extracted core, not
repeated here, lost the 100 mV step at the long setting in one of three samples: through the whole
rise every decision of one parity read falling, so the logic never armed. The benches missed it because the function,
linearity and settings benches run without mismatch, and the trim bench runs mismatch without
events. The residual bench now shows it on the schematic without mismatch. After the trim it
drives branch A of the delay line at buf plus a DC residual and branch B at buf, and changes the
residual under each rst. Each 100 mV long-setting event then runs with one residual, and the row
residual_event holds the worst held peak against the buffered peak (a missed flag counts 100).

Residual bench, slow_cold, schematic core (`signoff sim` of 2026-12-25, 13.5 CPU minutes), full
scale 203.7 mV:

.. list-table::
   :header-rows: 1

   * - Residual (mV)
     - Held against the peak (% FS)
   * - +0.75
     - -0.21
   * - -0.75
     - +0.11
   * - +1.2
     - -1.04
   * - -1.2
     - -0.58
   * - +5.2 and -5.2
     - never flagged

Cause: the logic arms on two consecutive rising decisions with the arming current on (10 units,
about 1.9 mV at slow_cold). Consecutive decisions fall on opposite branch parities, which see the
residual with opposite signs. A 100 mV step at the long setting peaks 40.8 mV above its baseline
251 ns after the step at slow_cold (residual bench), so it rises by at most about 4.4 mV in a
clock (peak times e over the peaking time). The comparator sees about 89% of that (held_coupling),
so a residual of more than about 1.5 mV keeps one parity from ever reading a rise. Once armed, the parity that sees
the residual against the rise reads the first fall as soon as the rise in a clock drops below the
residual, before the peak, and the held error grows with the square of the residual. The trim
bench reads 0.79 to 1.19 mV at +200 mV on samples within the trim's range, and up to 5.2 mV at
slow_cold on a sample beyond it (clean-clone CI run on 4b063da). The residuals of 0.75, 1.2 and
5.2 mV in the bench stand for the specification's limit, the largest read within the range and the
largest read at slow_cold.

Attempts, each on a copy of the project, residual bench at slow_cold on the schematic unless
named otherwise (2026-12-25, not kept):

- A hold bias, 3 unit currents (about 0.58 mV at slow_cold) steered to the new sample from arming
  to the hold, so that the parity that sees the residual against the rise reads its first fall
  later. With the arming current at 10 units the residual events of ±1.2 and ±1.6 mV were held
  within -1.08 to +0.57% FS, but ±2.0 mV never armed.
- The same hold bias with the arming current cut to 7 units. ±2.0 mV armed and were held 2.28
  and 1.61% FS low. With no residual or ±0.3 mV, however, the 100 mV event was never flagged at
  slow_cold, and the tran bench at fast_hot lost both of its 100 mV events (function row 100).
  After its peak a small event falls by less than the bias in a clock before the readout, as
  the model's record of the slow event found for the parity bias (design review D8). The arming
  current is off from arming to the hold, so the first attempt's bias fails the same way.
- A larger preamplifier gain, so that the untrimmed offset falls within the trim's range: a 3 uA
  bleed of three tail fingers on each of ma and mb takes part of the current from the load
  diodes. The gain from the delay line's inputs to ma - mb rose from 1.09 to 1.59 (operating
  point at slow_cold, no mismatch). The untrimmed read of the trim bench's 20 seeds at slow_cold,
  on a trim deck stopped at 700 ns, spread 12.5 mV (standard deviation) with every sample within
  21.6 mV, against 14.0 mV with two samples at the read's 25.6 mV edge for the present circuit on
  the same deck. The added devices change the kit's mismatch draws, so the two runs are not the
  same samples. The whole trim deck on the same copy at slow_cold (20 seeds) then read the worst
  parity's +40 mV threshold within 0.86 mV in every sample, under the margin of about 1.5 mV.
  Over the three reads, though, only 11 of 20 samples stayed within 0.75 mV (up to 1.71 mV at
  +200 mV, where the level dependence of design review D18 grows with the larger trims now within
  range), and the parity bias reached 0.225 mV. This was not carried further here: the other
  corners, the parity bias with an ma - mb pole about 1.5 times slower, the decision timing and
  the drawn sense block would all have to follow, so the row's figure is unchanged.

No arming or hold rule can keep the event at 5.2 mV, because one parity must read a rise and the
rise in a clock stays below the residual. From the arming margin and the square law through the
1.04% FS held at 1.2 mV, a residual of more than about 1.5 mV at the event's level costs small
events at the long setting. Only a trim that leaves less, with the untrimmed offset
within the trim's range (design review D16), keeps the event in every sample, and the bleed is the
next step on that route. The row stays pending at 100 with the residual bench's figures above.
