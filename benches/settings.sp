morpeak held-peak change between the two settings

.include ../cells/channel.spice
.include channel_tb.inc
.include reference.inc

vvdd vdd 0 {vdd}
vvss vss 0 0

rin in_s in 2k
xch in hold flag cal_done phi1 phi2 rst sel_long pd buf buf buf vdd vss channel_split

* EVENTS
* sel_long rises after the first event's rst has ended, so the second event must still
* see the short setting. The logic applies it under the second event's rst.
.param vb=0.3
.param t1=1300n t2=1600n t3=1900n
.param a1=0.3 a2=0.3 a3=0.3
.param rs=200n rl=400n

vpd pd_s 0 pwl(0 {vdd} 20n {vdd} 25n 0)
vsel sel_s 0 pwl(0 0 {t1+rs+80n} 0 {t1+rs+85n} {vdd})
vin in_s 0 pwl(0 {vb}
+ {t1} {vb} {t1+5n} {vb+a1} {t1+rs+30n} {vb+a1} {t1+rs+35n} {vb}
+ {t2} {vb} {t2+5n} {vb+a2} {t2+rs+30n} {vb+a2} {t2+rs+35n} {vb}
+ {t3} {vb} {t3+5n} {vb+a3} {t3+rl+30n} {vb+a3} {t3+rl+35n} {vb})
vrst rst_s 0 pwl(0 0
+ {t1+rs+10n} 0 {t1+rs+15n} {vdd} {t1+rs+70n} {vdd} {t1+rs+75n} 0
+ {t2+rs+10n} 0 {t2+rs+15n} {vdd} {t2+rs+70n} {vdd} {t2+rs+75n} 0
+ {t3+rl+10n} 0 {t3+rl+15n} {vdd} {t3+rl+70n} {vdd} {t3+rl+75n} 0)

.tran 0.2n {t3+rl+80n}

* MEASUREMENTS
.meas tran supply_v avg v(vdd) from=10n to=20n
.meas tran pre_flag max v(flag) from=30n to={t1-2n}
.meas tran ev1_bufbase avg v(buf_ref) from={t1-40n} to={t1-2n}
.meas tran ev1_bufpk max v(buf_ref) from={t1} to={t1+rs-5n}
.meas tran ev1_holdbase avg v(hold) from={t1-40n} to={t1-2n}
.meas tran ev1_hold find v(hold) at={t1+rs}
.meas tran ev1_flag find v(flag) at={t1+rs}
.meas tran ev1_flagpre max v(flag) from={t1-40n} to={t1}
.meas tran ev2_bufbase avg v(buf_ref) from={t2-40n} to={t2-2n}
.meas tran ev2_bufpk max v(buf_ref) from={t2} to={t2+rs-5n}
.meas tran ev2_holdbase avg v(hold) from={t2-40n} to={t2-2n}
.meas tran ev2_hold find v(hold) at={t2+rs}
.meas tran ev2_flag find v(flag) at={t2+rs}
.meas tran ev2_flagpre max v(flag) from={t2-40n} to={t2}
.meas tran ev3_bufbase avg v(buf_ref) from={t3-40n} to={t3-2n}
.meas tran ev3_bufpk max v(buf_ref) from={t3} to={t3+rl-5n}
.meas tran ev3_holdbase avg v(hold) from={t3-40n} to={t3-2n}
.meas tran ev3_hold find v(hold) at={t3+rl}
.meas tran ev3_flag find v(flag) at={t3+rl}
.meas tran ev3_flagpre max v(flag) from={t3-40n} to={t3}
.meas tran ev1_step param='a1'
.meas tran ev1_group param='1'
.meas tran ev2_step param='a2'
.meas tran ev2_group param='3'
.meas tran ev3_step param='a3'
.meas tran ev3_group param='2'

.control
set num_threads=1
save v(buf_ref) v(hold) v(flag) v(cal_done)
.endc
.end
