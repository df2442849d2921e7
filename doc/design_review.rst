Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases by hand and reported only faults they could show. The table keeps each failing case,
the fix taken into the plan and the run that covers it. The rows marked as open are listed in
``signoff/pending`` until their run exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - In power-down with both clocks at 100 MHz, the kit's clock-gate cells draw about 1.3 uA a
       phase through their clock pins, 2.7 uA against the 1 uA limit.
     - high
     - Each phase is blocked by a static kit NAND with pd on the input next to the output. Nothing
       else sits on the raw clock pins.
     - powerdown bench, clocks running, current averaged over 1 us (row powerdown_current)
   * - R2
     - Common-source transconductors change g_m by 2 to 4.5 times over an event, so a trim made at
       the baseline leaves most of the offset at the peak.
     - high
     - The two transconductors are the halves of one differential pair on a fixed tail. The DAC unit
       and the arming current are fixed fractions of that tail.
     - trim bench, residual at the baseline, +40 mV and +200 mV, worst printed (row offset_trimmed)
   * - R3
     - Detection lag costs 0.4 to 0.6% FS of INL at fast_hot once the peak's curvature
       (tau_c = 1.6 times the peaking time), the free event phase and the alternating residual are
       counted, against 0.1% budgeted.
     - high
     - 0.6% FS budgeted for detection and 0.4% for the rest, hold within one clock of the decision,
       residual within half an LSB.
     - linearity bench with steps at two clock phases (row inl). The model run over every phase is
       not built yet.
   * - R4
     - The rppd body capacitance (about 0.2 pF at each end of a 227 kOhm segment) moves peaking to
       115 ns and makes the two settings differ by 1.6 to 2.8%.
     - medium
     - The shaper is sized with the kit's rppd model, the 2 kOhm source and the 5 ns edge.
     - settings bench at every corner (row setting_change), shaper deck printing peaking and gain
   * - R5
     - An arming threshold of 8 LSB (4 to 5.2 mV) misses a 100 mV step at the long setting at
       slow_cold, which rises only about 4.5 mV in 10 ns.
     - high
     - A separate arming current worth about 2.5 mV, steered to the old sample's side, and two
       consecutive rising decisions.
     - tran bench captures 100 mV events at the long setting (rows function_typical, function)
   * - R6
     - d_cosim draws no supply current, so the logic's 22 to 29 uA was missing from the power figure.
     - medium
     - 25 uA budgeted for the logic. The power bench adds the logic's Liberty power at the bench's
       activity.
     - power bench prints the transistor and logic parts and their sum (row power)
   * - R7
     - Opening the R2 segment switch outside reset leaves about -5 mV on out for microseconds, so
       an event in that time is held 3 to 5% low.
     - medium
     - The logic applies sel_long to the shaper only while the clamps are on.
     - settings bench raises sel_long outside rst before an event (row setting_change, and the
       printed early_change_pct)
   * - R8
     - At slow_cold the flag comes near 171 ns, after a 170 ns readout strobe, and all five
       pile-up events share one phase.
     - medium
     - Readout at 200 ns, rst from 210 to 270 ns, input back to baseline at 230 ns.
     - pileup and tran benches at slow_cold with that timing (rows pileup, function)
   * - R9
     - pd falls asynchronously, so the first gated clock edge can fall inside the flip-flops'
       recovery window.
     - medium
     - Asynchronous reset with pd, released through two flip-flops on the gated clock.
     - logic testbench releases pd at offsets across a clock edge. The locked logic and reset rows
       are not built yet.
   * - R10
     - A plain MSB-first search leaves a one-sided residual of 0 to 1 LSB, up to 0.65 mV.
     - medium
     - The planned half-unit current that is always on was found not to help, because a constant
       current moves every threshold of the search alike (design notes). The steering DAC puts
       the zero half-way between codes 63 and 64, and the residual stays within one LSB (0.40 to
       0.55 mV at the three corners), below the 0.75 mV row. A half-LSB current switched on
       after the search would centre it and needs a core port that does not exist yet.
     - trim bench prints the signed residual beside its magnitude (row offset_trimmed)
   * - R11
     - A 500 mV step during the search moves buf by up to 3.6 mV through the clamps, and a binary
       search cannot undo a wrong bit.
     - low
     - Out clamp below 500 ohm, and a bit whose three votes split is decided again.
     - tran bench sends a 500 mV step during the search and checks the later captures
   * - H1
     - The pair's drains sit at vdd minus the mirror diode's V_SG (about 0.55 V at slow_cold) while
       its gates reach 0.88 V, so the pair leaves saturation at full scale.
     - medium
     - Mirror diodes sized for a low V_SG.
     - linearity and tran benches at slow_cold
   * - S1
     - Second review. The held peak depends on the event's phase to the clock and on the branch
       parity. At fast_hot the hold can come 10 to 23 ns after the peak, 0.2 to 1.5% FS low,
       while the function row allows 2% and benches with 300 and 600 ns periods repeat one phase.
     - medium
     - A row of our own holds the capture error to the specification's 1% FS over four event
       phases and both parities.
     - linearity bench, ten events 302.5 ns apart (row capture_phases)
   * - S2
     - Second review. A supply ramp with pd held low never resets the logic, so the search may
       not run or may run on an unsettled bias.
     - medium
     - Port rule: pd stays high until vdd is within its range. The channel has no power-on reset.
     - tran bench starts from a supply ramp with pd high and releases pd after the ramp
       (rows function_typical, function)
   * - F1
     - Review of the first cut. The trim DAC's unit current reaches 15% of its final value 500 ns
       after pd falls and 98% after 2.3 us, because 820 um2 of L = 20 um gate hang on one 1 uA
       diode. The search that starts at 525 ns keeps bits that the settled DAC overshoots.
     - high
     - The unit reference is a short diode bank, driven with 15 uA more during the search by a
       matching bank that is cut off at its gate when the search ends. The bias core runs at
       2 uA a branch. Every current of the tree is within 2% by 399 ns and within 1% by 435 ns
       at slow_cold, and the bias wait of 50 clocks ends about 85 ns after that.
     - startup bench watching tail, buffer and DAC sink current at every corner and the three
       crossings (row startup); dac bench (rows trim_lsb, trim_range)
   * - F2
     - Review of the first cut. The held samples move each other: after the search the held
       difference departs from the input difference by up to 0.85 mV, with level and parity.
     - high
     - At settled levels from the baseline to 300 mV the held difference is within 0.013, 0.049
       and 0.020 mV (typical, slow_cold, fast_hot). Each new sample still moves the held one by
       11 to 12.5% of its own change through the pair's gate capacitance to its tail and drains, a
       gain error on the difference that cannot change a decision's sign. The switch wells, gate
       skew and a series rppd change nothing, so the delay line is unchanged, and a smaller pair
       or larger hold capacitors would need their own review.
     - held bench (row held_difference, 0.15 mV, every corner; held_coupling_pct printed)
   * - F3
     - Review of the first cut. The trim bench reads one parity, and its untrimmed offset is read
       while the bias settles.
     - medium
     - Decision, toggle and input difference are written on a 0.2 ns grid, and each parity gets its
       own threshold at each level. The residual is the worse parity at the worse level. The
       untrimmed ramp runs from 390 to 530 ns over the whole trim range, before the first vote.
       The half-unit current, switched on by cal_done to the side of the next code up, is in
       the core.
     - trim bench (rows offset_trimmed, offset_untrimmed), offset.py tests
   * - F4
     - Review of the first cut. About 260 accepted time points a clock and 299 transistors in the
       trim bench, most of both in kit gates. CI took 67 minutes on 8 cores.
     - medium
     - The trim bench carries no shaper, storage or readout stage, logic outputs pass one kit gate,
       and the latch delay uses two own devices and one kit inverter. The trim bench now holds 197
       transistors and 196 accepted points a clock. The point target of 130 is not met.
     - transistor and point counts of each bench in the design notes; CI wall time
   * - F5
     - Review of the first cut. Mean power 155.5 uW at typical, 12.7 uW of it in the latch's three
       kit delay gates.
     - medium
     - The latch delay is one inverter with a 0.3/7 um pull-down and a kit inverter, later an RC on
       the inverted clock (F6). Mean power is 144.4 uW with the RC delay and the bias core's extra
       current.
     - power bench, each block through its own supply branch (row power)
   * - L1
     - Layout. The first drawn core makes wrong decisions on its extracted netlist. The firing node
       ran beside clk for 70 um, and the latch's crossing nets differed by 2 to 4 fF.
     - high
     - The latch is a compact mirrored cell (oa and ob 5.3 fF), the latch delay an RC beside its
       inverter, the tp link is off ma and mb, and da, db, ma and mb run between vss shields. typical
       decides correctly; fast_hot and slow_cold do not yet. The remaining causes are the wire on
       the preamplifier's nodes, which halves its bandwidth, a latch offset of +0.78 mV from 0.02 fF
       differences between the oa and ob crossings, and a firing chain about 0.5 ns too slow at
       slow_cold (design notes).
     - core configuration, decision bench on the extracted core (rows decision_delay,
       decision_errors)
   * - F6
     - The tran bench at slow_cold and two of 20 trim samples at typical stop with "timestep too
       small". clk's rise lifts the starved delay node to 1.7 V through the 7 um gate, and the node
       then falls at 0.15 V/ns through the next inverter's threshold.
     - high
     - The latch delay is an RC on the inverted clock (rhigh and cap_cmim). The rhigh spread fires
       the latch after about 0.5 ns at fast_hot, where the trim residual grew; an rppd resistor is
       the next step.
     - tran bench at slow_cold (row function), trim bench over 20 seeds (offset rows)
   * - F7
     - The logic's power came from its synthesised netlist, with ideal clocks and no wire. Taken
       from the routed netlist with its wire capacitance, it is 99.3 uW against 63.1 uW, and the
       mean power 183.6 uW against 150 uW.
     - high
     - Open. The stock clock tree uses buf_1 (125.0 uW with the stock buf_4). The eight flip-flops
       clocked on every cycle draw 46 uW and the tree 30 uW, so the logic needs fewer flip-flops
       on the free-running clock before the row can be met (design notes).
     - power bench, logic from the routed netlist (row power)
   * - F8
     - The model's comparator, written term by term from the trim DAC, shows that the centring
       current is a quarter LSB, not the half LSB that centres the search's residual.
     - medium
     - A whole unit was tried and lost the slow 100 mV event at slow_cold, because the parity bias
       favours the new sample and the residual had left one parity an easy fall. The half unit
       stays, and the offset row stays open with that attempt (design notes).
     - clean-clone CI run of 2026-12-24 on 29b6c7b (rows function and offset_trimmed); the model's
       records of capture and trim
   * - D1
     - The search centres one parity, not the mean. A split vote was taken again on the same parity
       pattern, so at fast_hot the mean of the parities ended 0.26 to 1.09 mV high and the residual
       1.26 to 1.92 mV over 20 seeds.
     - high
     - Every bit votes on two decisions of each parity, and a split that is not a clean parity tie
       is decided again on six (design notes).
     - logic bench, tie and spoiled-sample cases (row logic_bench); model record of the residual
       over 300 draws at each corner's parameters; trim bench (rows offset_trimmed, parity_bias)
   * - D2
     - The new sample reads high. The latch fired 0.5 ns after an rhigh RC at fast_hot, before the
       new sample's switch-off step had settled through the mirrors; the parity bias was 0.83 to
       1.0 mV there.
     - high
     - The decision's timing budget: a single-pole preamplifier (about 0.4 ns) and a latch fired
       by an rppd RC about 2 ns after the switch opens, which follows the constant-gm bias. A long
       ramp without mismatch reads a bias of 0.00, 0.15 and 0.10 mV at typical, slow_cold and
       fast_hot, in 0.1 mV steps (design notes).
     - trim bench (row parity_bias); held bench (row held_step); decision bench
   * - D3
     - The drawn core decides late and offset. da and db carried 35 and 41 fF of wire and 34 um of
       switch drain; the chain from clk to dec took 3.78 ns at slow_cold; 29 and 8 wrong decisions
       at slow_cold and fast_hot.
     - high
     - Open in part. The switches are sized for their drain capacitance and sit mirrored above the
       pair, so da and db carry 8.8 and 8.2 fF of wire, and oa and ob match within 0.001 fF. The
       latch's own nets (rst 10.8 fF, oa and ob 5.3 fF) still slow the slow_cold chain past the
       read, and the sense block is to be drawn again (design notes).
     - core configuration, decision bench on the extracted core (rows decision_errors,
       decision_delay)
   * - D4
     - The logic's power was budgeted on ideal clocks. Routed, it draws 99.3 uW against the plan's
       30 uW, and the channel 183.6 uW against 150 uW.
     - high
     - Open. The budget is revised (D9); the logic's change of clocks is work of its own.
     - power bench with the logic split (row power)
   * - D5
     - The trim bench reads each parity in 0.33 mV steps, against a 0.75 mV row and a 0.1 mV bias
       row.
     - medium
     - The bench runs a successive approximation of its own on the input difference, both parities
       interleaved, read to 0.05 mV (design notes).
     - trim bench (rows offset_trimmed, parity_bias)
   * - D6
     - Less wire alone cannot close the timing table. Without wire the extracted ma - mb pole was
       about 1.1 ns, and settling 1.4 mV to 0.05 mV took 3.6 ns.
     - high
     - The first route, with a faster pole than the review asked for: no positive feedback in the
       load, mirrors of half the gate area and narrow switches give about 0.4 ns on the schematic,
       so a held step of 1 mV settles to 0.01 mV by the firing. The route was reviewed before the
       core was drawn again (row D11 and after).
     - decision bench on the extracted core; held bench (row held_step)
   * - D7
     - Equal parity votes do not centre by themselves. A noiseless trial within the bias of the mean
       ties, and either tie rule ends within the bias of one parity.
     - high
     - A tie holds the trial code and keeps the centring current off; the bias has its own row of
       0.1 mV. The boost's end step (dac_boost_step) is still open.
     - model record of the residual over 300 draws a corner; trim bench
   * - D8
     - Centring takes the fall margin of small slow events. The 100 mV long event falls by about
       0.14 mV a clock at slow_cold.
     - high
     - Checked on the model: 15 to 17 of 300 draws lose the event at a bias of 0.17 mV, none at
       0.1 mV. No steered current after arming is added while the bias stays at or below 0.1 mV.
     - model record of the 100 mV long event at slow_cold over 300 draws (`make record-fall`);
       tran bench at every corner (row function)
   * - D9
     - The power budget's split was wrong. The detector's currents come to about 35 uW and the
       routed logic to about 40 uW at best.
     - medium
     - Budget revised in the architecture (detector currents 35, gates 25, logic 40 uW).
     - power bench with the logic split (row power)
   * - D10
     - A slower ramp for a finer read would cost about 10 CPU hours over 60 samples.
     - medium
     - The successive approximation of D5.
     - trim bench, CPU time a sample (closing figures of the CI run)

One reviewer who had no part in the choice read the decision's timing route and its budget against
the cells and the block runs behind it, and ran short decks of its own (schematic, reltol 1e-4).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D11
     - The comparator remembers its last decision. At fast_hot, with each test decision preceded by
       a forced one, A's threshold is 0.169 mV after a 0 and 0.414 mV after a 1, while ma - mb at
       the firing instant is the same for both, so the memory sits in the latch or its output stage.
       The parities of a ramp then flip at 0.167 and 0.405 mV, a bias of about 0.12 mV.
     - high
     - Load twins: each of the latch's first inverters also drives an idle copy of the other
       side's NAND, so its load no longer depends on what dec holds. In block runs of the sense
       amplifier alone the memory fell from 0.184 to at most 0.023 mV at fast_hot and from 0.092 to
       0.02 mV at typical (design notes); isolating inverters did as well but were slower at
       slow_cold. The twins cost the extracted core at slow_cold (22 wrong decisions against 14),
       where the late decisions of D14 remain.
     - trim bench (row parity_bias) at every corner over 20 seeds; the block runs' deck was not
       kept, so the decision-bench case with each test decision after a forced 1 and a forced 0 is
       not in the project
   * - D12
     - The parity bias had no row, so D11 passed unseen.
     - medium
     - The row parity_bias (trim.parity_bias_mv, at most 0.1 mV, every sample and corner) is in the
       channel's configuration with the trim bench's search read.
     - trim bench (row parity_bias)
   * - D13
     - The held step p is 0.58, 1.07 and 0.58 mV against its 0.3 mV row, and with the budget's wire
       allowances at slow_cold 0.045 to 0.048 mV of the step is still unsettled at the firing, the
       whole 0.05 mV.
     - medium
     - Open. Five dummy sizings were tried (design notes); no pair of dummies brings all three
       corners within 0.3 mV. The extracted core is held to the allowances and its settling at the
       firing is to be signed on the extracted netlist.
     - held bench (row held_step); the block run with the latch held in reset, on the extracted core
   * - D14
     - Decisions on inputs within about 0.02 mV of a threshold come 3.72 to 3.79 ns after clk at
       slow_cold, 0.17 ns before clk falls, and the staircase of the decision bench times only steps
       of 0.5 mV or more.
     - medium
     - Open. Near-zero decisions must be timed, or the read moved; a late dec holds the previous
       decision, which biases the search toward the last vote.
     - a decision-bench ramp through the threshold in 0.01 mV steps, timed against clk's fall at
       slow_cold, extracted
   * - D15
     - The budget table said the wait tracks the constant-gm bias within 10% and put the read at
       9.5 ns. The wait spreads +45% and -21% through its kit gates, and clk falls at 9.61 to
       9.66 ns.
     - low
     - The table and the cell's comments now give the measured spread and read. The decision bench
       still biases the tail from an ideal 1 uA source, so no run includes the bias cell's spread.
     - the decision timing budget in the design notes

Found after the core was drawn again, by the first 20-seed trim run on the comparator of the timing
budget (fast_hot, schematic core).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D16
     - The route of D6 was not checked against the offset budget. With a preamplifier gain of
       about 1.1 the diodes and the latch's short devices are hardly divided down, and the untrimmed
       offset spreads at least 18 mV sigma at fast_hot (16 seeds) against the 2.4 mV planned. Three
       of 16 samples pass the trim's range, and seven of 16 end beyond 0.75 mV.
     - high
     - Open. The preamplifier's gain back to about 3 within the 1.1 ns pole, loads and latch devices
       of larger area, and the core drawn again (design notes).
     - trim bench, 20 seeds a corner (rows offset_trimmed, parity_bias; offset_untrimmed reported)
   * - D17
     - The trim bench read one parity after the other, so an offset that still moves after the
       search read as a parity bias: at fast_hot the baseline read, the first after the search,
       gave up to 0.2 mV with the sign of the untrimmed offset, while the +40 mV and +200 mV reads
       gave at most 0.075 mV. The bias was also read only in 0.05 mV steps against its 0.1 mV row.
     - medium
     - The trimmed reads interleave the parities, three clocks a trial, nine trials a parity in
       0.025 mV steps. The settling itself, the trim DAC's step when the boost ends, stays open
       (dac_boost_step).
     - unit tests of the trim bench's read (an offset moving by 0.4 mV through a read reads no
       bias); trim bench, 20 seeds a corner (row parity_bias)
   * - D18
     - The search centres the threshold at the baseline only. In the clean-clone CI run on 7108ed6
       the +200 mV read lies further out, in the direction of the untrimmed offset, by a median
       of 1.8% of that offset (up to 0.75 mV), so with the untrimmed spread of 14 to 17 mV sigma
       samples of 7 to 17 mV miss the 0.75 mV row at that level alone.
     - high
     - Open. Cause: the tail's current rises by 3.8 to 5.6% as its drain rises with the level, so
       the pair's gm rises and the trim's correction, fixed by vbn, shrinks by 3.4 to 4.8% at the
       input (DAC bench's deck at two levels, design notes). A smaller untrimmed offset (D16)
       scales it down; a tail that holds its current, or a DAC referred to the tail, removes it.
     - trim bench, 20 seeds a corner (row offset_trimmed, reads at the baseline, +40 mV and +200 mV)
   * - D19
     - The trim bench's read took each decision from dec at 9.4 ns of its clock, while its search
       module, like the logic, takes dec at the phi2 fall, about 0.25 ns later. At slow_cold a
       decision close to its threshold resolves between the two, so the read and the search saw
       different decisions: slow_cold sample 2 printed no residual (a low decision 0.025 mV above a
       high one) and five other samples read a bracket of 0.05 or 0.1 mV, in the clean-clone CI
       run on 7108ed6.
     - high
     - The search module outputs the decision as it took it, and the read takes that (design notes,
       "Trim bench over the CI's time").
     - unit tests of the trim bench's read (decisions read at the wrong edge fail them); trim bench,
       20 seeds a corner (rows offset_trimmed, parity_bias)
   * - D20
     - The clean-clone CI run on 7108ed6 took 130.5 minutes, over CI's two hours: the trim bench's
       63 runs took 87% of the spec's simulation time, and the model bench's serial run of about
       11 minutes started last.
     - high
     - The lifted reads cover 1.6 mV around the read before, the trim deck sets xtrtol, and the
       core's configuration runs beside the channel's (design notes, "Trim bench over the CI's
       time"). The model bench's serial run still starts late.
     - CI wall time on a clean clone (closing note); pending row cpu_budget
   * - D21
     - A residual beyond about 1.5 mV at the event's level loses the 100 mV long-setting step at
       slow_cold or holds it early. The trim leaves up to 5.2 mV.
     - high
     - Open, needs D16.
     - residual bench, row residual_event
