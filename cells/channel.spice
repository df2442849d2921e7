* morpeak channel
.subckt channel in hold flag cal_done phi1 phi2 rst sel_long pd vdd vss
xsplit in hold flag cal_done phi1 phi2 rst sel_long pd buf buf buf vdd vss channel_split
.ends channel

* The offset benches drive the two delay-line inputs apart, so this level brings them out.
.subckt channel_split in hold flag cal_done phi1 phi2 rst sel_long pd buf ina inb vdd vss

* ANALOG PATH
xbias pd vbp vbn vdd vss bias
xshaper in sh clamp_a sel_sh_a vdd vss shaper
xbuffer sh buf vbp pd_b vdd vss buffer
xsh buf hold trk_a vdd vss sample_hold
xdetect ina inb vbn trk_l clamp_l sel_sh_a flag cal_done phi1 phi2 rst sel_long pd pd_b vdd vss detector

* WIRE LOADS
xw_sh sh vss cparasitic c=10f
xw_buf buf vss cparasitic c=30f
xw_hold hold vss cparasitic c=10f

* SWITCH DRIVERS
* trk and the clamps reach transistor gates directly, so they keep a kit buffer each.
xtrk trk_a trk_l vdd vss sg13g2_buf_1
xclamp clamp_a clamp_l vdd vss sg13g2_buf_2
.ends channel_split

* Delay line, comparator core, clock gating and logic: all that the start-up trim needs.
.subckt detector ina inb vbn trk_l clamp_l sel_sh_l flag cal_done phi1 phi2 rst sel_long pd pd_b vdd vss

xdelay ina inb ga gb da db ma mb sa sb vdd vss delay_line
xcore ga gb da db ma mb clk code6_l code5_l code4_l code3_l code2_l code1_l code0_l
+ arm_l tog_n cal_done centre vbn dec pd vdd vss core

* WIRE LOADS
xw_clk clk vss cparasitic c=10f
xw_sa sa vss cparasitic c=5f
xw_sb sb vss cparasitic c=5f

* CLOCK GATING
* pd sits on the input next to the output of each NAND, so no inner node toggles in power-down.
xpdinv pd_b pd vdd vss sg13g2_inv_1
xphi1n phi1_n pd_b phi1 vdd vss sg13g2_nand2_1
xphi2n phi2_n pd_b phi2 vdd vss sg13g2_nand2_1
xphi2g clk phi2_n vdd vss sg13g2_inv_2
xtogn tog_n tog_l vdd vss sg13g2_inv_1
xsa sa phi1_n tog_n vdd vss sg13g2_nor2_1
xsb sb phi1_n tog_l vdd vss sg13g2_nor2_1

* LOGIC INPUTS
xdecn dec_n dec vdd vss sg13g2_inv_1
ain [clk pd dec_n rst sel_long] [d_phi2 d_pd d_dec_n d_rst d_sel] to_logic
.model to_logic adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=10p fall_delay=10p

* LOGIC
alogic [d_phi2 d_pd d_dec_n d_rst d_sel]
+ [d_trk d_clamp d_sel_sh d_tog d_arm d_side d_flag d_done d_centre d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6]
+ morpeak_logic
.model morpeak_logic d_cosim simulation="$ROOT/build/logic/morpeak_cosim.so"

* LOGIC OUTPUTS
* The bridges drive only kit gate inputs, in this level or in the block they control.
* The logic's arm_side is the inverse of tog, which the toggle inverter already gives the core.
aout [d_trk d_clamp d_sel_sh d_tog d_arm d_flag d_done d_centre d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6]
+ [trk_l clamp_l sel_sh_l tog_l arm_l flag_l done_l centre_l code0_l code1_l code2_l code3_l code4_l code5_l code6_l]
+ from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
xflag flag flag_l vdd vss sg13g2_buf_1
xdone cal_done done_l vdd vss sg13g2_buf_1
xcentre centre centre_l vdd vss sg13g2_buf_1
.ends detector
