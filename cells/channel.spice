* morpeak channel
.subckt channel in hold flag cal_done phi1 phi2 rst sel_long pd vdd vss
xsplit in hold flag cal_done phi1 phi2 rst sel_long pd buf buf buf vdd vss channel_split
.ends channel

* The offset benches drive the two delay-line inputs apart, so this level brings them out.
.subckt channel_split in hold flag cal_done phi1 phi2 rst sel_long pd buf ina inb vdd vss

* ANALOG PATH
xbias pd vbp vbn vdd vss bias
xshaper in sh clamp_a sel_sh_a vdd vss shaper
xbuffer sh buf vbp pd vdd vss buffer
xsh buf hold trk_a vdd vss sample_hold
xdelay ina inb ga gb da db ma mb sa sb vdd vss delay_line
xcore ga gb da db ma mb clk code6_a code5_a code4_a code3_a code2_a code1_a code0_a
+ arm_a side_a cal_done vbn dec pd vdd vss core

* WIRE LOADS
xw_sh sh vss cparasitic c=10f
xw_buf buf vss cparasitic c=30f
xw_hold hold vss cparasitic c=10f
xw_clk clk vss cparasitic c=10f
xw_sa sa vss cparasitic c=5f
xw_sb sb vss cparasitic c=5f

* CLOCK GATING
* pd sits on the input next to the output of each NAND, so no inner node toggles in power-down.
xpdinv pd_b pd vdd vss sg13g2_inv_1
xphi1n phi1_n pd_b phi1 vdd vss sg13g2_nand2_1
xphi2n phi2_n pd_b phi2 vdd vss sg13g2_nand2_1
xphi1g phi1_g phi1_n vdd vss sg13g2_inv_1
xphi2g clk phi2_n vdd vss sg13g2_inv_2
xtogn tog_n tog_a vdd vss sg13g2_inv_1
xsa sa phi1_g tog_a vdd vss sg13g2_and2_1
xsb sb phi1_g tog_n vdd vss sg13g2_and2_1

* LOGIC INPUTS
xdecn dec_n dec vdd vss sg13g2_inv_1
xpdbuf pd_l pd vdd vss sg13g2_buf_1
xrstbuf rst_l rst vdd vss sg13g2_buf_1
xselbuf sel_l sel_long vdd vss sg13g2_buf_1
ain [clk pd_l dec_n rst_l sel_l] [d_phi2 d_pd d_dec_n d_rst d_sel] to_logic
.model to_logic adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=10p fall_delay=10p

* LOGIC
alogic [d_phi2 d_pd d_dec_n d_rst d_sel]
+ [d_trk d_clamp d_sel_sh d_tog d_arm d_side d_flag d_done d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6]
+ morpeak_logic
.model morpeak_logic d_cosim simulation="$ROOT/build/logic/morpeak_cosim.so"

* LOGIC OUTPUTS
* The bridges only drive kit gate inputs; the gates drive the analog blocks.
aout [d_trk d_clamp d_sel_sh d_tog d_arm d_side d_flag d_done d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6]
+ [trk_l clamp_l sel_sh_l tog_l arm_l side_l flag_l done_l code0_l code1_l code2_l code3_l code4_l code5_l code6_l]
+ from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
xtrk trk_a trk_l vdd vss sg13g2_buf_1
xclamp clamp_a clamp_l vdd vss sg13g2_buf_2
xselsh sel_sh_a sel_sh_l vdd vss sg13g2_buf_1
xtog tog_a tog_l vdd vss sg13g2_buf_1
xarm arm_a arm_l vdd vss sg13g2_buf_1
xside side_a side_l vdd vss sg13g2_buf_1
xflag flag flag_l vdd vss sg13g2_buf_1
xdone cal_done done_l vdd vss sg13g2_buf_1
xcode0 code0_a code0_l vdd vss sg13g2_buf_1
xcode1 code1_a code1_l vdd vss sg13g2_buf_1
xcode2 code2_a code2_l vdd vss sg13g2_buf_1
xcode3 code3_a code3_l vdd vss sg13g2_buf_1
xcode4 code4_a code4_l vdd vss sg13g2_buf_1
xcode5 code5_a code5_l vdd vss sg13g2_buf_1
xcode6 code6_a code6_l vdd vss sg13g2_buf_1
.ends channel_split
