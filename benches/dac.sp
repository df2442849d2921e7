morpeak trim DAC step and range, code forced from the bench

.include ../cells/delay_line.spice
.include ../cells/gm_pair.spice
.include ../cells/sense_amp.spice
.include ../cells/trim_dac.spice
.include ../cells/core.spice

* SUPPLY AND BIAS
* A 1 uA source into the vbn reference diode stands for the bias cell, so the DAC is seen alone.
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd vbn 1u
xbiasn vbn vbn vss vss sg13_lv_nmos w=1u l=4u

* INPUTS
* The switches track, so ga and gb follow ina and inb at the baseline level.
vcm cm 0 0.55
vdiff diff 0 0
ea ina_s cm diff 0 0.5
eb inb_s cm diff 0 -0.5
ra ina_s ina 2k
rb inb_s inb 2k

* CONTROLS
vhigh high 0 {vdd}
vlow low 0 0
ec6 c6_s 0 high 0 0
ec5 c5_s 0 high 0 0
ec4 c4_s 0 high 0 0
ec3 c3_s 0 high 0 0
ec2 c2_s 0 high 0 0
ec1 c1_s 0 high 0 0
ec0 c0_s 0 high 0 0
xbsa sa high vdd vss sg13g2_buf_1
xbsb sb high vdd vss sg13g2_buf_1
xbclk clk low vdd vss sg13g2_buf_1
xbarm arm low vdd vss sg13g2_buf_1
xbside side low vdd vss sg13g2_buf_1
xbhalf low_h low vdd vss sg13g2_buf_1
xbpd pd low vdd vss sg13g2_buf_1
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
xcore ga gb da db ma mb clk code6 code5 code4 code3 code2 code1 code0 arm side low_h low_h vbn dec pd vdd vss core

.control
set num_threads=1
save vpa#branch vpb#branch

* CODE 0
dc vdiff -0.1 0.1 0.0005
let balance = vpa#branch - vpb#branch
meas dc v0 when balance=0
set keep_v0 = $&v0

* CODE 63
alter ec5 gain=1
alter ec4 gain=1
alter ec3 gain=1
alter ec2 gain=1
alter ec1 gain=1
alter ec0 gain=1
dc vdiff -0.1 0.1 0.0005
let balance = vpa#branch - vpb#branch
meas dc v63 when balance=0
set keep_v63 = $&v63

* CODE 127
alter ec6 gain=1
dc vdiff -0.1 0.1 0.0005
let balance = vpa#branch - vpb#branch
meas dc v127 when balance=0
set keep_v127 = $&v127

* CODE 64
alter ec5 gain=0
alter ec4 gain=0
alter ec3 gain=0
alter ec2 gain=0
alter ec1 gain=0
alter ec0 gain=0
dc vdiff -0.1 0.1 0.0005
let balance = vpa#branch - vpb#branch
meas dc v64 when balance=0
set keep_v64 = $&v64

* FIGURES
let zero = ($keep_v63 + $keep_v64) / 2
let lsb_mv = 1000 * ($keep_v127 - $keep_v0) / 127
let upper = $keep_v127 - zero
let lower = zero - $keep_v0
let range_mv = 1000 * lower
if upper < lower
  let range_mv = 1000 * upper
end
let mid_step_mv = 1000 * ($keep_v64 - $keep_v63)
let zero_mv = 1000 * zero
print zero_mv
print mid_step_mv
print lsb_mv
print range_mv
.endc

.end
