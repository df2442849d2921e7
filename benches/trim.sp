morpeak start-up trim and the residual comparator offset

.include ../cells/channel.spice
.include channel_tb.inc

vvdd vdd 0 {vdd}
vvss vss 0 0

* CHANNEL WITHOUT SHAPER
* The shaper is clamped through calibration, so the buffer's input is held at ground here. The
* storage capacitor stands in for the tracking sample-and-hold on buf.
xbias pd vbp vbn vdd vss bias
xbuffer vss buf vbp pd_b vdd vss buffer
xstore buf vss cap_cmim w=18.2u l=18.2u
xw_buf buf vss cparasitic c=40f
xdet ina cm vbn trk_l clamp_l sel_sh_l flag cal_done phi1 phi2 rst sel_long pd pd_b vdd vss detector

* OFFSET STIMULUS
* Series sources lift both delay-line inputs above the buffer's own baseline and drive them apart.
* The first ramp runs while the code still sits at mid-scale, from the bias's 2% point at slow_cold
* to just before the search's first vote. Each branch samples only six times in it, and it spans
* the whole trim range, so each untrimmed offset is read to about 4.3 mV either way, which adds
* about 6 mV^2 to the variance over the seeds. The other three ramps run after the search, at the
* baseline and 40 and 200 mV above it. rst is raised before the search ends, so the arming current
* stays off through the ramps.
.param span0=30m span=2.5m
.param r0a=390n r0b=530n
.param r1a=1150n r1b=1450n r2a=1480n r2b=1780n r3a=1810n r3b=2110n
.param lift2=40m lift3=200m

vcm cm buf pwl(0 0 {r2a-25n} 0 {r2a-20n} {lift2} {r3a-25n} {lift2} {r3a-20n} {lift3})
vdiff ina cm pwl(0 0 {r0a-30n} 0 {r0a-20n} {-span0} {r0a} {-span0} {r0b} {span0} {r0b+5n} 0
+ {r1a-20n} 0 {r1a} {-span} {r1b} {span} {r1b+5n} {-span}
+ {r2a} {-span} {r2b} {span} {r2b+5n} {-span}
+ {r3a} {-span} {r3b} {span})
vpd pd_s 0 pwl(0 {vdd} 20n {vdd} 25n 0)
vsel sel_s 0 0
vrst rst_s 0 pwl(0 0 1000n 0 1005n {vdd})

* MEASUREMENTS
.csparam r0a={r0a} r0b={r0b} r1a={r1a} r1b={r1b} r2a={r2a} r2b={r2b} r3a={r3a} r3b={r3b}

* Each decision is read by offset.py together with the branch toggle and the input difference,
* on a 0.2 ns grid, so that both branch parities are read apart.
.control
set num_threads=1
save v(vdd) v(xdet.dec) v(xdet.tog_l) v(ina) v(cm) v(xdet.code5_l) v(cal_done)
tran 0.2n 2115n
meas tran supply_v avg v(vdd) from=10n to=20n
meas tran search_code5 when v(xdet.code5_l)=0.6 rise=1
meas tran search_done when v(cal_done)=0.6 rise=1
let ramp0_start = r0a
let ramp0_stop = r0b
let ramp1_start = r1a
let ramp1_stop = r1b
let ramp2_start = r2a
let ramp2_stop = r2b
let ramp3_start = r3a
let ramp3_stop = r3b
print ramp0_start ramp0_stop ramp1_start ramp1_stop ramp2_start ramp2_stop ramp3_start ramp3_stop
linearize v(xdet.dec) v(xdet.tog_l) v(ina) v(cm)
let decision = v(xdet.dec)
let toggle = v(xdet.tog_l)
let difference = v(ina) - v(cm)
set wr_singlescale
set wr_vecnames
wrdata decisions.txt decision toggle difference
.endc
.end
