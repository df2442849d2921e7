morpeak model fit, trim DAC, centring and arming currents and sampled noise at the pair's input

vdd vdd 0 {vdd}
vss vss 0 0

* FRONT END
* The buffer rests at its baseline, and series sources drive the two delay-line inputs apart around it.
xbias vss vbp vbn vdd vss bias
xbuffer vss buf vbp vdd vdd vss buffer
xw_buf buf vss cparasitic c=130f
vdiff diff 0 dc 0 ac 1
ea ina_s buf diff 0 0.5
eb inb_s buf diff 0 -0.5
ra ina_s ina 2k
rb inb_s inb 2k

* CONTROLS
* The switches track, so ga and gb follow ina and inb.
vhigh high 0 {vdd}
ec6 c6_s 0 high 0 0
ec5 c5_s 0 high 0 0
ec4 c4_s 0 high 0 0
ec3 c3_s 0 high 0 0
ec2 c2_s 0 high 0 0
ec1 c1_s 0 high 0 0
ec0 c0_s 0 high 0 0
earm arm_s 0 high 0 0
eside side_s 0 high 0 0
ehalf half_s 0 high 0 0
xbsa sa high vdd vss sg13g2_buf_1
xbsb sb high vdd vss sg13g2_buf_1
xbclk clk vss vdd vss sg13g2_buf_1
xbpd pd vss vdd vss sg13g2_buf_1
xbarm arm arm_s vdd vss sg13g2_buf_1
xbside side side_s vdd vss sg13g2_buf_1
xbhalf half half_s vdd vss sg13g2_buf_1
xb6 code6 c6_s vdd vss sg13g2_buf_1
xb5 code5 c5_s vdd vss sg13g2_buf_1
xb4 code4 c4_s vdd vss sg13g2_buf_1
xb3 code3 c3_s vdd vss sg13g2_buf_1
xb2 code2 c2_s vdd vss sg13g2_buf_1
xb1 code1 c1_s vdd vss sg13g2_buf_1
xb0 code0 c0_s vdd vss sg13g2_buf_1

* DEVICE UNDER TEST
* The probes read the two mirrored currents that the sense amplifier compares.
xdelay ina inb ga gb da db ma_l mb_l sa sb vdd vss delay_line
vpa ma_l ma 0
vpb mb_l mb 0
xcore ga gb da db ma mb clk code6 code5 code4 code3 code2 code1 code0 arm side half half vbn dec pd vdd vss core

.control
set num_threads=1

* SAMPLED NOISE
* With both switches on, the noise integrated on the two hold capacitors is their kT/C. ngspice has no
* periodic noise analysis, so the latch's own noise during the compare is left out of this estimate.
noise v(ga, gb) vdiff dec 20 1k 100G
let noise_diff_v = noise2.onoise_total
print noise_diff_v

save vpa#branch vpb#branch

* CODE 0
dc vdiff -0.1 0.1 0.0005
let balance = vpa#branch - vpb#branch
meas dc zero_code0 when balance=0

* CODE 127
alter ec6 gain=1
alter ec5 gain=1
alter ec4 gain=1
alter ec3 gain=1
alter ec2 gain=1
alter ec1 gain=1
alter ec0 gain=1
dc vdiff -0.1 0.1 0.0005
let balance = vpa#branch - vpb#branch
meas dc zero_code127 when balance=0

* CODE 64
alter ec5 gain=0
alter ec4 gain=0
alter ec3 gain=0
alter ec2 gain=0
alter ec1 gain=0
alter ec0 gain=0
dc vdiff -0.1 0.1 0.0005
let balance = vpa#branch - vpb#branch
meas dc zero_code64 when balance=0

* CENTRING CURRENT
alter ehalf gain=1
dc vdiff -0.1 0.1 0.0005
let balance = vpa#branch - vpb#branch
meas dc zero_centre when balance=0

* ARMING CURRENT, EACH SIDE
alter earm gain=1
alter eside gain=1
dc vdiff -0.1 0.1 0.0005
let balance = vpa#branch - vpb#branch
meas dc zero_arm_a when balance=0
alter eside gain=0
dc vdiff -0.1 0.1 0.0005
let balance = vpa#branch - vpb#branch
meas dc zero_arm_b when balance=0

.endc
.end
