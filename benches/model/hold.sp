morpeak model fit, sample-and-hold on the buffer at three levels, beside the clocked delay line

vdd vdd 0 {vdd}
vss vss 0 0
xpdbuf pd vss vdd vss sg13g2_buf_1

* LEVELS
* sh carries the shaper's 2 pF C2. Each level is held twice for 100 ns, once while branch A samples and
* once while B does, and buf moves by 0.1 V twice while the sample-and-hold tracks.
vin in_s 0 pwl(0 0 540n 0 541n 0.1 940n 0.1 941n 0.2)
rin in_s sh 2k
xcsh sh vss cap_cmim w=36.5u l=36.5u

* FRONT END
xbias pd vbp vbn vdd vss bias
xbuffer sh buf vbp pd_b vdd vss buffer
xsh buf hold trk vdd vss sample_hold
xmux vdd hold vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xw_sh sh vss cparasitic c=10f
xw_buf buf vss cparasitic c=30f
xw_hold hold vss cparasitic c=10f

* DELAY LINE
* Both branches sample buf as in the channel, so the hold sees their switch edges.
xdelay buf buf ga gb da db vss vss sa sb vdd vss delay_line
xpair ga gb da db vbn vss gm_pair

* CLOCKS
vphi1 phi1_s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 3.9n 10n)
rphi1 phi1_s phi1 500
vphi2 phi2_s 0 pulse(0 {vdd} 5.5n 0.1n 0.1n 3.9n 10n)
rphi2 phi2_s phi2 500
xpdinv pd_b pd vdd vss sg13g2_inv_1
xphi1n phi1_n pd_b phi1 vdd vss sg13g2_nand2_1
xphi2n phi2_n pd_b phi2 vdd vss sg13g2_nand2_1
xphi2g clk phi2_n vdd vss sg13g2_inv_2
xtogn tog_n tog_l vdd vss sg13g2_inv_1
xsa sa phi1_n tog_n vdd vss sg13g2_nor2_1
xsb sb phi1_n tog_l vdd vss sg13g2_nor2_1
xw_clk clk vss cparasitic c=10f
xw_sa sa vss cparasitic c=5f
xw_sb sb vss cparasitic c=5f

* TOGGLE AND TRACK STROBE
* tog and trk leave the channel's logic through its bridges and the cosimulation's output delay after clk
* falls, so flops with that delay between the same bridges make them here. trk follows the request at
* the next fall of clk and reaches the switch through a kit buffer, as in the channel.
vrequest request 0 pwl(0 {vdd} 207n {vdd} 207.1n 0 307n 0 307.1n {vdd} 417n {vdd} 417.1n 0 517n 0 517.1n {vdd}
+ 607n {vdd} 607.1n 0 707n 0 707.1n {vdd} 817n {vdd} 817.1n 0 917n 0 917.1n {vdd}
+ 1007n {vdd} 1007.1n 0 1107n 0 1107.1n {vdd} 1217n {vdd} 1217.1n 0 1317n 0 1317.1n {vdd})
aclock [clk request] [d_clk d_request] to_logic
aclock_n d_clk d_clk_n logic_inverter
atog d_tog_n d_clk_n null null d_tog d_tog_n logic_flop
atrk d_request d_clk_n null null d_trk d_trk_n logic_flop
aout [d_tog d_trk] [tog_l trk_l] from_logic
.model logic_inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
.model logic_flop d_dff clk_delay={logic_delay} rise_delay=1e-12 fall_delay=1e-12 ic=1
xtrk trk trk_l vdd vss sg13g2_buf_1

* Both delay-line switches are open at the operating point, so the held nodes get a start point.
.nodeset v(ga)=0.54 v(gb)=0.54

.control
set num_threads=1
save v(buf) v(hold) v(trk)
tran 0.05n 1330n
linearize v(buf) v(hold) v(trk)
let buf = v(buf)
let hold = v(hold)
let trk = v(trk)
set wr_singlescale
set wr_vecnames
wrdata hold.txt buf hold trk
.endc
.end
