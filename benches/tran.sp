morpeak whole channel from power-up, both settings

.include ../cells/channel.spice
.include channel_tb.inc
.include reference.inc

* SUPPLY RAMP
* The supply comes up with pd held high, as the channel's port rule asks.
vvdd vdd 0 pwl(0 0 200n {vdd})
vvss vss 0 0

rin in_s in 2k
xch in hold flag cal_done phi1 phi2 rst sel_long pd buf buf buf vdd vss channel_split

* EVENTS
* A 500 mV step lands during the trim search, then three events at the short setting
* and two at the long one. sel_long rises while the third event's rst holds the clamps.
.param vb=0.3
.param tc=900n
.param t1=1600n t2=1900n t3=2200n t4=2500n t5=3100n
.param a1=0.5 a2=0.1 a3=0.3 a4=0.5 a5=0.1
.param rs=200n rl=400n

vpd pd_s 0 pwl(0 0 200n {vdd} 300n {vdd} 305n 0)
vsel sel_s 0 pwl(0 0 {t3+215n} 0 {t3+220n} {vdd})
vin in_s 0 pwl(0 {vb}
+ {tc} {vb} {tc+5n} {vb+0.5} {tc+250n} {vb+0.5} {tc+255n} {vb}
+ {t1} {vb} {t1+5n} {vb+a1} {t1+rs+30n} {vb+a1} {t1+rs+35n} {vb}
+ {t2} {vb} {t2+5n} {vb+a2} {t2+rs+30n} {vb+a2} {t2+rs+35n} {vb}
+ {t3} {vb} {t3+5n} {vb+a3} {t3+rs+30n} {vb+a3} {t3+rs+35n} {vb}
+ {t4} {vb} {t4+5n} {vb+a4} {t4+rl+30n} {vb+a4} {t4+rl+35n} {vb}
+ {t5} {vb} {t5+5n} {vb+a5} {t5+rl+30n} {vb+a5} {t5+rl+35n} {vb})
vrst rst_s 0 pwl(0 0
+ {t1+rs+10n} 0 {t1+rs+15n} {vdd} {t1+rs+70n} {vdd} {t1+rs+75n} 0
+ {t2+rs+10n} 0 {t2+rs+15n} {vdd} {t2+rs+70n} {vdd} {t2+rs+75n} 0
+ {t3+rs+10n} 0 {t3+rs+15n} {vdd} {t3+rs+70n} {vdd} {t3+rs+75n} 0
+ {t4+rl+10n} 0 {t4+rl+15n} {vdd} {t4+rl+70n} {vdd} {t4+rl+75n} 0
+ {t5+rl+10n} 0 {t5+rl+15n} {vdd} {t5+rl+70n} {vdd} {t5+rl+75n} 0)

.tran 0.2n {t5+rl+80n}

* MEASUREMENTS
.meas tran supply_v avg v(vdd) from=250n to=300n
.meas tran pre_flag max v(flag) from=310n to={t1-2n}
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
.meas tran ev3_bufpk max v(buf_ref) from={t3} to={t3+rs-5n}
.meas tran ev3_holdbase avg v(hold) from={t3-40n} to={t3-2n}
.meas tran ev3_hold find v(hold) at={t3+rs}
.meas tran ev3_flag find v(flag) at={t3+rs}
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
.meas tran ev1_step param='a1'
.meas tran ev1_group param='1'
.meas tran ev2_step param='a2'
.meas tran ev2_group param='1'
.meas tran ev3_step param='a3'
.meas tran ev3_group param='1'
.meas tran ev4_step param='a4'
.meas tran ev4_group param='2'
.meas tran ev5_step param='a5'
.meas tran ev5_group param='2'

.control
set num_threads=1
save v(buf_ref) v(hold) v(flag) v(cal_done)
.endc
.end
