morpeak start-up trim and the residual comparator offset

.include ../cells/channel.spice
.include channel_tb.inc

vvdd vdd 0 {vdd}
vvss vss 0 0

rin in_s in 2k
xch in hold flag cal_done phi1 phi2 rst sel_long pd buf ina cm vdd vss channel_split

* OFFSET STIMULUS
* Series sources lift both delay-line inputs above the buffer's own baseline and drive
* them apart. The first ramp runs while the trim code still sits at mid-scale, before
* the search; the other three run after it, at the baseline and 40 and 200 mV above.
* rst is raised before the search ends, so the clamps stay on and the arming current
* stays off through the ramps.
.param span0=20m span=3m
.param r0a=60n r0b=460n
.param r1a=1150n r1b=1450n r2a=1480n r2b=1780n r3a=1810n r3b=2110n
.param lift2=40m lift3=200m

vcm cm buf pwl(0 0 {r2a-25n} 0 {r2a-20n} {lift2} {r3a-25n} {lift2} {r3a-20n} {lift3})
vdiff ina cm pwl(0 0 {r0a-10n} 0 {r0a} {-span0} {r0b} {span0} {r0b+10n} 0
+ {r1a-20n} 0 {r1a} {-span} {r1b} {span} {r1b+5n} {-span}
+ {r2a} {-span} {r2b} {span} {r2b+5n} {-span}
+ {r3a} {-span} {r3b} {span})
vpd pd_s 0 pwl(0 {vdd} 20n {vdd} 25n 0)
vsel sel_s 0 0
vrst rst_s 0 pwl(0 0 1000n 0 1005n {vdd})
vin in_s 0 0.3
vhalf half 0 {vdd/2}

.tran 0.2n {r3b+5n}

* MEASUREMENTS
.meas tran flip0 when v(xch.dec)=v(half) rise=last from={r0a} to={r0b}
.meas tran flip1 when v(xch.dec)=v(half) rise=last from={r1a} to={r1b}
.meas tran flip2 when v(xch.dec)=v(half) rise=last from={r2a} to={r2b}
.meas tran flip3 when v(xch.dec)=v(half) rise=last from={r3a} to={r3b}
.meas tran search_code5 when v(xch.code5_a)=v(half) rise=1
.meas tran search_done when v(cal_done)=v(half) rise=1
.meas tran ramp0_start param='r0a'
.meas tran ramp0_stop param='r0b'
.meas tran ramp0_span param='span0'
.meas tran ramp1_start param='r1a'
.meas tran ramp1_stop param='r1b'
.meas tran ramp1_span param='span'
.meas tran ramp2_start param='r2a'
.meas tran ramp2_stop param='r2b'
.meas tran ramp2_span param='span'
.meas tran ramp3_start param='r3a'
.meas tran ramp3_stop param='r3b'
.meas tran ramp3_span param='span'

.control
set num_threads=1
save v(xch.dec) v(half) v(xch.code5_a) v(cal_done)
.endc
.end
