morpeak small long-setting events against a residual comparator offset

.include ../cells/channel.spice
.include channel_tb.inc
.include reference.inc

vvdd vdd 0 {vdd}
vvss vss 0 0

rin in_s in 2k
xch in hold flag cal_done phi1 phi2 rst sel_long pd buf ina buf vdd vss channel_split

* RESIDUAL OFFSET
* Branch A samples buf plus a residual that stands for what the trim leaves at the event's level:
* the specification's 0.75 mV, the largest +200 mV read of a sample within the trim range (1.19 mV)
* and the largest read at slow_cold, of a sample beyond the range (5.2 mV), each of both signs (trim
* bench, clean-clone CI run on 4b063da). It changes only under rst, while the clamps are on.
bofs ina buf v=v(ofs)
.param o2=0.75m o3=-0.75m o4=1.2m o5=-1.2m o6=5.2m o7=-5.2m

* EVENTS
* sel_long is high from the start, so the logic takes the long setting over under the trim's clamp.
* The 500 mV event sets full scale without any residual.
.param vb=0.3
.param t1=1300n t2=1900n t3=2500n t4=3100n t5=3700n t6=4300n t7=4900n
.param a1=0.5 a2=0.1 a3=0.1 a4=0.1 a5=0.1 a6=0.1 a7=0.1
.param rl=400n sw=40n

vpd pd_s 0 pwl(0 {vdd} 20n {vdd} 25n 0)
vsel sel_s 0 {vdd}
vin in_s 0 pwl(0 {vb}
+ {t1} {vb} {t1+5n} {vb+a1} {t1+rl+30n} {vb+a1} {t1+rl+35n} {vb}
+ {t2} {vb} {t2+5n} {vb+a2} {t2+rl+30n} {vb+a2} {t2+rl+35n} {vb}
+ {t3} {vb} {t3+5n} {vb+a3} {t3+rl+30n} {vb+a3} {t3+rl+35n} {vb}
+ {t4} {vb} {t4+5n} {vb+a4} {t4+rl+30n} {vb+a4} {t4+rl+35n} {vb}
+ {t5} {vb} {t5+5n} {vb+a5} {t5+rl+30n} {vb+a5} {t5+rl+35n} {vb}
+ {t6} {vb} {t6+5n} {vb+a6} {t6+rl+30n} {vb+a6} {t6+rl+35n} {vb}
+ {t7} {vb} {t7+5n} {vb+a7} {t7+rl+30n} {vb+a7} {t7+rl+35n} {vb})
vrst rst_s 0 pwl(0 0
+ {t1+rl+10n} 0 {t1+rl+15n} {vdd} {t1+rl+70n} {vdd} {t1+rl+75n} 0
+ {t2+rl+10n} 0 {t2+rl+15n} {vdd} {t2+rl+70n} {vdd} {t2+rl+75n} 0
+ {t3+rl+10n} 0 {t3+rl+15n} {vdd} {t3+rl+70n} {vdd} {t3+rl+75n} 0
+ {t4+rl+10n} 0 {t4+rl+15n} {vdd} {t4+rl+70n} {vdd} {t4+rl+75n} 0
+ {t5+rl+10n} 0 {t5+rl+15n} {vdd} {t5+rl+70n} {vdd} {t5+rl+75n} 0
+ {t6+rl+10n} 0 {t6+rl+15n} {vdd} {t6+rl+70n} {vdd} {t6+rl+75n} 0
+ {t7+rl+10n} 0 {t7+rl+15n} {vdd} {t7+rl+70n} {vdd} {t7+rl+75n} 0)
vofs ofs 0 pwl(0 0
+ {t1+rl+sw} 0 {t1+rl+sw+5n} {o2} {t2+rl+sw} {o2} {t2+rl+sw+5n} {o3}
+ {t3+rl+sw} {o3} {t3+rl+sw+5n} {o4} {t4+rl+sw} {o4} {t4+rl+sw+5n} {o5}
+ {t5+rl+sw} {o5} {t5+rl+sw+5n} {o6} {t6+rl+sw} {o6} {t6+rl+sw+5n} {o7})

.tran 0.2n {t7+rl+80n}

* MEASUREMENTS
.meas tran supply_v avg v(vdd) from=10n to=20n
.meas tran pre_flag max v(flag) from=30n to={t1-2n}
.meas tran ev1_bufbase avg v(buf_ref) from={t1-40n} to={t1-2n}
.meas tran ev1_bufpk max v(buf_ref) from={t1} to={t1+rl-5n}
.meas tran ev1_holdbase avg v(hold) from={t1-40n} to={t1-2n}
.meas tran ev1_hold find v(hold) at={t1+rl}
.meas tran ev1_flag find v(flag) at={t1+rl}
.meas tran ev1_flagpre max v(flag) from={t1-40n} to={t1}
.meas tran ev2_bufbase avg v(buf_ref) from={t2-40n} to={t2-2n}
.meas tran ev2_bufpk max v(buf_ref) from={t2} to={t2+rl-5n}
.meas tran ev2_holdbase avg v(hold) from={t2-40n} to={t2-2n}
.meas tran ev2_hold find v(hold) at={t2+rl}
.meas tran ev2_flag find v(flag) at={t2+rl}
.meas tran ev2_flagpre max v(flag) from={t2-40n} to={t2}
.meas tran ev3_bufbase avg v(buf_ref) from={t3-40n} to={t3-2n}
.meas tran ev3_bufpk max v(buf_ref) from={t3} to={t3+rl-5n}
.meas tran ev3_holdbase avg v(hold) from={t3-40n} to={t3-2n}
.meas tran ev3_hold find v(hold) at={t3+rl}
.meas tran ev3_flag find v(flag) at={t3+rl}
.meas tran ev3_flagpre max v(flag) from={t3-40n} to={t3}
.meas tran ev4_bufbase avg v(buf_ref) from={t4-40n} to={t4-2n}
.meas tran ev4_bufpk max v(buf_ref) from={t4} to={t4+rl-5n}
.meas tran ev4_holdbase avg v(hold) from={t4-40n} to={t4-2n}
.meas tran ev4_hold find v(hold) at={t4+rl}
.meas tran ev4_flag find v(flag) at={t4+rl}
.meas tran ev4_flagpre max v(flag) from={t4-40n} to={t4}
.meas tran ev5_bufbase avg v(buf_ref) from={t5-40n} to={t5-2n}
.meas tran ev5_bufpk max v(buf_ref) from={t5} to={t5+rl-5n}
.meas tran ev5_holdbase avg v(hold) from={t5-40n} to={t5-2n}
.meas tran ev5_hold find v(hold) at={t5+rl}
.meas tran ev5_flag find v(flag) at={t5+rl}
.meas tran ev5_flagpre max v(flag) from={t5-40n} to={t5}
.meas tran ev6_bufbase avg v(buf_ref) from={t6-40n} to={t6-2n}
.meas tran ev6_bufpk max v(buf_ref) from={t6} to={t6+rl-5n}
.meas tran ev6_holdbase avg v(hold) from={t6-40n} to={t6-2n}
.meas tran ev6_hold find v(hold) at={t6+rl}
.meas tran ev6_flag find v(flag) at={t6+rl}
.meas tran ev6_flagpre max v(flag) from={t6-40n} to={t6}
.meas tran ev7_bufbase avg v(buf_ref) from={t7-40n} to={t7-2n}
.meas tran ev7_bufpk max v(buf_ref) from={t7} to={t7+rl-5n}
.meas tran ev7_holdbase avg v(hold) from={t7-40n} to={t7-2n}
.meas tran ev7_hold find v(hold) at={t7+rl}
.meas tran ev7_flag find v(flag) at={t7+rl}
.meas tran ev7_flagpre max v(flag) from={t7-40n} to={t7}
.meas tran ev1_step param='a1'
.meas tran ev1_group param='2'
.meas tran ev2_step param='a2'
.meas tran ev2_group param='2'
.meas tran ev3_step param='a3'
.meas tran ev3_group param='2'
.meas tran ev4_step param='a4'
.meas tran ev4_group param='2'
.meas tran ev5_step param='a5'
.meas tran ev5_group param='2'
.meas tran ev6_step param='a6'
.meas tran ev6_group param='2'
.meas tran ev7_step param='a7'
.meas tran ev7_group param='2'

.control
set num_threads=1
save v(buf_ref) v(hold) v(flag) v(cal_done)
.endc
.end
