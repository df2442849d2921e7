.subckt sense_amp ma mb clk dec pd_n vdd vss

* PREAMPLIFIER LOAD
* One diode a side and no positive feedback, so ma - mb has a single fast pole (about 0.4 ns) and the new
* sample's switch-off step has settled well before the latch fires. The loads never let ma or mb swing, so
* the mirror copies stay saturated and no decision kicks da or db.
xda ma ma vss vss sg13_lv_nmos w=2u l=0.25u $ short, so its gate adds little to ma; holds ma near 0.4 V, gain of about 1.1 from the pair's input
xdb mb mb vss vss sg13_lv_nmos w=2u l=0.25u $ matched to xda

* LATCH
* The latch fires an RC delay after clk rises, about 2 ns after the new sample's switch opens (timing budget in
* the design notes). The resistor is rppd, which spreads about 10%; an rhigh one spread against the circuit.
* Only the rising edge is delayed, and clk alone resets the latch. The RC sits on an inverted clk, so its edge
* crosses the next inverter's threshold with no node above vdd.
xfireb clk_b clk vdd vss sg13g2_inv_1
xfirer clk_b clk_slow vss rppd w=0.5u l=40u $ about 20 kOhm; with the gates, clk to firing takes 0.76 to 1.39 ns over the corners
xfirec clk_slow vss cap_cmim w=5.1u l=5.1u $ 40 fF, far above the wire and gate load of clk_slow; RC of 0.82 ns at typical
xfirei clk_late clk_slow vdd vss sg13g2_inv_1
xrstg rst clk_late clk pd_n vdd vss sg13g2_nand3_1
xtail tp rst vdd vdd sg13_lv_pmos w=3u l=0.13u $ clocked tail, switch only; wide enough not to starve the inputs at slow_cold
xia pa ma tp vdd sg13_lv_pmos w=3u l=0.25u $ PMOS inputs suit the 0.4 V input level; short for current at slow_cold, where 2u/0.5u took 1.8 ns to regenerate; wider (6 um) lets the kickback on ma flip fast_hot decisions
xib pb mb tp vdd sg13_lv_pmos w=3u l=0.25u $ matched to xia
xlpa oa ob pa vdd sg13_lv_pmos w=2u l=0.13u $ minimum length for fast regeneration, wide against the wire load of oa and ob
xlpb ob oa pb vdd sg13_lv_pmos w=2u l=0.13u $ matched to xlpa
xlna oa ob vss vss sg13_lv_nmos w=1.5u l=0.13u $ minimum length for fast regeneration, wide against the wire load of oa and ob
xlnb ob oa vss vss sg13_lv_nmos w=1.5u l=0.13u $ matched to xlna
xrpa pa rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset, small to load pa lightly
xrpb pb rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xrpa
xroa oa rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset, small to load oa lightly
xrob ob rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xroa

* OUTPUT LATCH
* A higher ma starves xia, so ob rises when side A carries more current.
xsense_a oa_n oa vdd vss sg13g2_inv_1
xsense_b ob_n ob vdd vss sg13g2_inv_1
xset dec ob_n dec_n vdd vss sg13g2_nand2_1
xclear dec_n oa_n pd_n dec vdd vss sg13g2_nand3_1
* LOAD TWINS
* The NAND input that dec has armed loads its inverter differently from the other one, and while oa and ob rise
* together through the inverters' threshold that difference reached the latch: at fast_hot its threshold moved
* 0.18 mV of ma - mb with the last decision. Each inverter now also drives a copy of the other side's NAND, so
* oa_n and ob_n carry one armed and one idle input whatever dec holds (at most 0.023 mV in the same block run,
* design notes).
* Their outputs drive nothing. Two isolating inverters a side did as well in the block run, but put one decision
* past clk's fall at slow_cold on the schematic; the twins add about 0.08 ns there (3.35 ns).
xmirra dum_a oa_n dec_n vdd vss sg13g2_nand2_1 $ twin of xset, on oa_n
xmirrb dum_b ob_n pd_n dec vdd vss sg13g2_nand3_1 $ twin of xclear, on ob_n

.ends sense_amp
