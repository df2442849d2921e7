morpeak model fit, decisions of the delay line and core on a sweep of sample differences

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd_s 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpd pd_s pd_l 1k
xpdbuf pd pd_l vdd vss sg13g2_buf_1

* SWEEP
* The level moves between 6 and 7 ns of every clock while both branches hold, by a step that falls from
* 1.8 mV to -1.8 mV over 50 clocks, so that the level rises to a peak and falls as a pulse does around
* its own, and each new sample differs from the one it replaces by about twice the step. The sweep runs
* at the baseline from clock 50 to 100, while the channel's trim search would run and the bias still
* settles, because the untrimmed offset is what that search meets. sh carries the shaper's 2 pF C2.
vin in_s 0 pwl(0n 0.000m 496n 0.000m 497n 1.800m 506n 1.800m 507n 3.527m 516n 3.527m 517n 5.180m 
+ 526n 5.180m 527n 6.759m 536n 6.759m 537n 8.265m 546n 8.265m 547n 9.698m 556n 9.698m 557n 11.057m 
+ 566n 11.057m 567n 12.343m 576n 12.343m 577n 13.555m 586n 13.555m 587n 14.694m 596n 14.694m 
+ 597n 15.759m 606n 15.759m 607n 16.751m 616n 16.751m 617n 17.669m 626n 17.669m 627n 18.514m 
+ 636n 18.514m 637n 19.286m 646n 19.286m 647n 19.984m 656n 19.984m 657n 20.608m 666n 20.608m 
+ 667n 21.159m 676n 21.159m 677n 21.637m 686n 21.637m 687n 22.041m 696n 22.041m 697n 22.371m 
+ 706n 22.371m 707n 22.629m 716n 22.629m 717n 22.812m 726n 22.812m 727n 22.922m 736n 22.922m 
+ 737n 22.959m 746n 22.959m 747n 22.922m 756n 22.922m 757n 22.812m 766n 22.812m 767n 22.629m 
+ 776n 22.629m 777n 22.371m 786n 22.371m 787n 22.041m 796n 22.041m 797n 21.637m 806n 21.637m 
+ 807n 21.159m 816n 21.159m 817n 20.608m 826n 20.608m 827n 19.984m 836n 19.984m 837n 19.286m 
+ 846n 19.286m 847n 18.514m 856n 18.514m 857n 17.669m 866n 17.669m 867n 16.751m 876n 16.751m 
+ 877n 15.759m 886n 15.759m 887n 14.694m 896n 14.694m 897n 13.555m 906n 13.555m 907n 12.343m 
+ 916n 12.343m 917n 11.057m 926n 11.057m 927n 9.698m 936n 9.698m 937n 8.265m 946n 8.265m 947n 6.759m 
+ 956n 6.759m 957n 5.180m 966n 5.180m 967n 3.527m 976n 3.527m 977n 1.800m 986n 1.800m 987n -0.000m)
rin in_s sh 2k
xcsh sh vss cap_cmim w=36.5u l=36.5u

* FRONT END
xbias pd vbp vbn vdd vss bias
xbuffer sh buf vbp pd_b vdd vss buffer
xw_buf buf vss cparasitic c=30f

* REFERENCE BUFFER
* A second buffer on the same sh carries the wire load and no switch, so its output is the level
* that each branch should hold, without the kicks that the switches give buf.
xref_buffer sh buf_ref vbp pd_b vdd vss buffer
xref_wire buf_ref vss cparasitic c=30f

* CLOCKS
vphi1 phi1_s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 3.9n 10n)
rphi1 phi1_s phi1 500
vphi2 phi2_s 0 pulse(0 {vdd} 5.5n 0.1n 0.1n 3.9n 10n)
rphi2 phi2_s phi2 500

* BRANCH TOGGLE
* tog leaves the channel's logic through its bridges and the cosimulation's output delay after clk falls,
* and reaches the sampling gates as phi1 rises, so a flop with that delay between the same bridges makes it.
aclock [clk] [d_clk] to_logic
aclock_n d_clk d_clk_n logic_inverter
atog d_tog_n d_clk_n null null d_tog d_tog_n logic_flop
aout [d_tog] [tog_l] from_logic
.model logic_inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
.model logic_flop d_dff clk_delay={logic_delay} rise_delay=1e-12 fall_delay=1e-12 ic=0

* CLOCK GATING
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

* CODE 1000000, ARMING AND CENTRING OFF
vhigh high 0 {vdd}
vlow low 0 0
xc6 code6 high vdd vss sg13g2_buf_1
xc0 code_lo low vdd vss sg13g2_buf_1

* DEVICE UNDER TEST
xdelay buf buf ga gb da db ma mb sa sb vdd vss delay_line
xcore ga gb da db ma mb clk code6 code_lo code_lo code_lo code_lo code_lo code_lo code_lo tog_n code_lo code_lo vbn dec pd vdd vss core

* Both switches stay open while pd is high, so the held nodes get a start point.
.nodeset v(ga)=0 v(gb)=0

.control
set num_threads=1
save v(buf_ref) v(phi2) v(tog_l) v(dec)
tran 0.05n 1000n
let sweep_start = 500n
let sweep_stop = 1000n
print sweep_start sweep_stop
linearize v(buf_ref) v(phi2) v(tog_l) v(dec)
let level = v(buf_ref)
let phi2 = v(phi2)
let toggle = v(tog_l)
let decision = v(dec)
set wr_singlescale
set wr_vecnames
wrdata decisions.txt level phi2 toggle decision
.endc
.end
