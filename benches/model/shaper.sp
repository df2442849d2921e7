morpeak model fit, step response of shaper and buffer at both settings, loaded as in the channel

vdd vdd 0 {vdd}
vss vss 0 0

* INPUT
* 500 mV step with a 5 ns edge from the 0.3 V baseline, through the charge amplifier's 2 kOhm, once the
* delay-line branches have settled on buf
vin in_s 0 pwl(0 0.3 500n 0.3 505n 0.8)

* CONTROLS
vhigh high 0 {vdd}
xbselhi sel_hi high vdd vss sg13g2_buf_1
xbsello sel_lo vss vdd vss sg13g2_buf_1
xbrst rst_off vss vdd vss sg13g2_buf_2
xbtrk trk high vdd vss sg13g2_buf_1
xbpd pd vss vdd vss sg13g2_buf_1
xpdinv pd_b pd vdd vss sg13g2_inv_1

* CLOCKS
vphi1 phi1_s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 3.9n 10n)
rphi1 phi1_s phi1 500
vphi2 phi2_s 0 pulse(0 {vdd} 5.5n 0.1n 0.1n 3.9n 10n)
rphi2 phi2_s phi2 500
xphi1n phi1_n pd_b phi1 vdd vss sg13g2_nand2_1
xphi2n phi2_n pd_b phi2 vdd vss sg13g2_nand2_1
xphi2g clk phi2_n vdd vss sg13g2_inv_2
xw_clk clk vss cparasitic c=10f

* BRANCH TOGGLE
* tog leaves the channel's logic through its bridges and the cosimulation's output delay after clk falls,
* so a flop with that delay between the same bridges makes it.
aclock [clk] [d_clk] to_logic
aclock_n d_clk d_clk_n logic_inverter
atog d_tog_n d_clk_n null null d_tog d_tog_n logic_flop
aout [d_tog] [tog_l] from_logic
.model logic_inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
.model logic_flop d_dff clk_delay={logic_delay} rise_delay=1e-12 fall_delay=1e-12 ic=1

* FRONT END, ONE A SETTING
* buf drives the tracking sample-and-hold and the clocked delay line, whose switch edges and charge
* sharing shape it as in the channel.
.subckt front in_s sh buf sel phi1_n tog_l rst trk pd pd_b vdd vss
rin in_s in 2k
xbias pd vbp vbn vdd vss bias
xshaper in sh rst sel vdd vss shaper
xbuffer sh buf vbp pd_b vdd vss buffer
xsh buf hold trk vdd vss sample_hold
xmux vdd hold vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xdelay buf buf ga gb da db vss vss sa sb vdd vss delay_line
xpair ga gb da db vbn vss gm_pair
xtogn tog_n tog_l vdd vss sg13g2_inv_1
xsa sa phi1_n tog_n vdd vss sg13g2_nor2_1
xsb sb phi1_n tog_l vdd vss sg13g2_nor2_1
xw_sh sh vss cparasitic c=10f
xw_buf buf vss cparasitic c=30f
xw_hold hold vss cparasitic c=10f
xw_sa sa vss cparasitic c=5f
xw_sb sb vss cparasitic c=5f
.ends front

xshort in_s sh_short buf_short sel_lo phi1_n tog_l rst_off trk pd pd_b vdd vss front
xlong in_s sh_long buf_long sel_hi phi1_n tog_l rst_off trk pd pd_b vdd vss front

.control
set num_threads=1
save v(in_s) v(xshort.xshaper.cr) v(sh_short) v(buf_short) v(xlong.xshaper.cr) v(sh_long) v(buf_long)
tran 0.1n 1000n
linearize v(in_s) v(xshort.xshaper.cr) v(sh_short) v(buf_short) v(xlong.xshaper.cr) v(sh_long) v(buf_long)
let input = v(in_s)
let cr_short = v(xshort.xshaper.cr)
let sh_short = v(sh_short)
let buf_short = v(buf_short)
let cr_long = v(xlong.xshaper.cr)
let sh_long = v(sh_long)
let buf_long = v(buf_long)
set wr_singlescale
set wr_vecnames
wrdata shaper.txt input cr_short sh_short buf_short cr_long sh_long buf_long
.endc
.end
