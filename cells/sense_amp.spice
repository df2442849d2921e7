.subckt sense_amp ma mb clk dec pd_n vdd vss

* PREAMPLIFIER LOAD
* The loads never let ma or mb swing, so the mirror copies stay saturated and no decision kicks da or db.
xda ma ma vss vss sg13_lv_nmos w=3u l=0.75u $ diode load, holds ma near 0.3 V
xdb mb mb vss vss sg13_lv_nmos w=3u l=0.75u $ matched to xda
xxa ma mb vss vss sg13_lv_nmos w=1.5u l=0.75u $ half the diode, gain of two with settling near 1 ns
xxb mb ma vss vss sg13_lv_nmos w=1.5u l=0.75u $ matched to xxa

* LATCH
* The latch fires an RC delay after clk rises, so the mirrors have settled after the new sample's switch-off step.
* Only the rising edge is delayed, and clk alone resets the latch.
* The RC sits on an inverted clk, so its edge crosses the next inverter's threshold at 0.4 V/ns or faster, with no
* node above vdd. A starved inverter with a 7 um pull-down gave a similar delay, but clk's kick through its gate lifted
* the delay node to 1.7 V, and the slow edge that followed stopped whole-channel transients.
xfireb clk_b clk vdd vss sg13g2_inv_1
xfirer clk_b clk_slow vss rhigh w=0.5u l=13u $ 42 kOhm at typical, 56 kOhm at slow_cold; with xfirec an RC of 0.5 to 1.2 ns over the corners
xfirec clk_slow vss cap_cmim w=3.6u l=3.6u $ 20 fF, four times the wire and gate load of clk_slow, and 2.9 uW at 100 MHz
xfirei clk_late clk_slow vdd vss sg13g2_inv_1
xrstg rst clk_late clk pd_n vdd vss sg13g2_nand3_1
xtail tp rst vdd vdd sg13_lv_pmos w=2u l=0.13u $ clocked tail, switch only
xia pa ma tp vdd sg13_lv_pmos w=2u l=0.5u $ PMOS inputs suit the 0.3 V input level; 1 um2 for matching
xib pb mb tp vdd sg13_lv_pmos w=2u l=0.5u $ matched to xia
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

.ends sense_amp
