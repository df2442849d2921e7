.subckt sense_amp ma mb clk dec pd_n vdd vss

* PREAMPLIFIER LOAD
* The loads never let ma or mb swing, so the mirror copies stay saturated and no decision kicks da or db.
xda ma ma vss vss sg13_lv_nmos w=3u l=0.75u $ diode load, holds ma near 0.3 V
xdb mb mb vss vss sg13_lv_nmos w=3u l=0.75u $ matched to xda
xxa ma mb vss vss sg13_lv_nmos w=1.5u l=0.75u $ half the diode, gain of two with settling near 1 ns
xxb mb ma vss vss sg13_lv_nmos w=1.5u l=0.75u $ matched to xxa

* LATCH
* The latch fires 1.0 to 1.2 ns after clk rises, so the mirrors have settled after the new sample's switch-off step.
* Only the rising edge is delayed, and clk alone resets the latch.
* A long, narrow pull-down slows the rising edge alone, as three kit delay gates did, for a tenth of their current.
xfirep clk_slow clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ fast reset of the delay node
xfiren clk_slow clk vss vss sg13_lv_nmos w=0.3u l=7u $ L sets the delay, 1.0 to 1.2 ns over the corners; 0.15 um wide stalled the transient
xfirei clk_late clk_slow vdd vss sg13g2_inv_1
xrstg rst clk_late clk pd_n vdd vss sg13g2_nand3_1
xtail tp rst vdd vdd sg13_lv_pmos w=2u l=0.13u $ clocked tail, switch only
xia pa ma tp vdd sg13_lv_pmos w=2u l=0.5u $ PMOS inputs suit the 0.3 V input level; 1 um2 for matching
xib pb mb tp vdd sg13_lv_pmos w=2u l=0.5u $ matched to xia
xlpa oa ob pa vdd sg13_lv_pmos w=1u l=0.13u $ minimum length for fast regeneration
xlpb ob oa pb vdd sg13_lv_pmos w=1u l=0.13u $ matched to xlpa
xlna oa ob vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum length for fast regeneration
xlnb ob oa vss vss sg13_lv_nmos w=0.5u l=0.13u $ matched to xlna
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
