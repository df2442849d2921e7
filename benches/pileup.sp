morpeak five events 300 ns apart against an isolated one

.include ../cells/channel.spice
.include channel_tb.inc
.include reference.inc

vvdd vdd 0 {vdd}
vvss vss 0 0

rin in_s in 2k
xch in hold flag cal_done phi1 phi2 rst sel_long pd buf buf buf vdd vss channel_split

* EVENTS
* A full-scale event, an isolated 300 mV event after a quiet gap, then five 300 mV
* events 300 ns apart at the short setting.
.param vb=0.3
.param t1=1300n t2=2000n t3=2600n t4=2900n t5=3200n t6=3500n t7=3800n
.param a1=0.5 a2=0.3 a3=0.3 a4=0.3 a5=0.3 a6=0.3 a7=0.3
.param rs=200n rl=400n

vpd pd_s 0 pwl(0 {vdd} 20n {vdd} 25n 0)
vsel sel_s 0 0
vin in_s 0 pwl(0 {vb}
+ {t1} {vb} {t1+5n} {vb+a1} {t1+rs+30n} {vb+a1} {t1+rs+35n} {vb}
+ {t2} {vb} {t2+5n} {vb+a2} {t2+rs+30n} {vb+a2} {t2+rs+35n} {vb}
+ {t3} {vb} {t3+5n} {vb+a3} {t3+rs+30n} {vb+a3} {t3+rs+35n} {vb}
+ {t4} {vb} {t4+5n} {vb+a4} {t4+rs+30n} {vb+a4} {t4+rs+35n} {vb}
+ {t5} {vb} {t5+5n} {vb+a5} {t5+rs+30n} {vb+a5} {t5+rs+35n} {vb}
+ {t6} {vb} {t6+5n} {vb+a6} {t6+rs+30n} {vb+a6} {t6+rs+35n} {vb}
+ {t7} {vb} {t7+5n} {vb+a7} {t7+rs+30n} {vb+a7} {t7+rs+35n} {vb})
vrst rst_s 0 pwl(0 0
+ {t1+rs+10n} 0 {t1+rs+15n} {vdd} {t1+rs+70n} {vdd} {t1+rs+75n} 0
+ {t2+rs+10n} 0 {t2+rs+15n} {vdd} {t2+rs+70n} {vdd} {t2+rs+75n} 0
+ {t3+rs+10n} 0 {t3+rs+15n} {vdd} {t3+rs+70n} {vdd} {t3+rs+75n} 0
+ {t4+rs+10n} 0 {t4+rs+15n} {vdd} {t4+rs+70n} {vdd} {t4+rs+75n} 0
+ {t5+rs+10n} 0 {t5+rs+15n} {vdd} {t5+rs+70n} {vdd} {t5+rs+75n} 0
+ {t6+rs+10n} 0 {t6+rs+15n} {vdd} {t6+rs+70n} {vdd} {t6+rs+75n} 0
+ {t7+rs+10n} 0 {t7+rs+15n} {vdd} {t7+rs+70n} {vdd} {t7+rs+75n} 0)

.tran 0.2n {t7+rs+80n}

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
.meas tran ev3_bufpk max v(buf_ref) from={t3} to={t3+rs-5n}
.meas tran ev3_holdbase avg v(hold) from={t3-40n} to={t3-2n}
.meas tran ev3_hold find v(hold) at={t3+rs}
.meas tran ev3_flag find v(flag) at={t3+rs}
.meas tran ev3_flagpre max v(flag) from={t3-40n} to={t3}
.meas tran ev4_bufbase avg v(buf_ref) from={t4-40n} to={t4-2n}
.meas tran ev4_bufpk max v(buf_ref) from={t4} to={t4+rs-5n}
.meas tran ev4_holdbase avg v(hold) from={t4-40n} to={t4-2n}
.meas tran ev4_hold find v(hold) at={t4+rs}
.meas tran ev4_flag find v(flag) at={t4+rs}
.meas tran ev4_flagpre max v(flag) from={t4-40n} to={t4}
.meas tran ev5_bufbase avg v(buf_ref) from={t5-40n} to={t5-2n}
.meas tran ev5_bufpk max v(buf_ref) from={t5} to={t5+rs-5n}
.meas tran ev5_holdbase avg v(hold) from={t5-40n} to={t5-2n}
.meas tran ev5_hold find v(hold) at={t5+rs}
.meas tran ev5_flag find v(flag) at={t5+rs}
.meas tran ev5_flagpre max v(flag) from={t5-40n} to={t5}
.meas tran ev6_bufbase avg v(buf_ref) from={t6-40n} to={t6-2n}
.meas tran ev6_bufpk max v(buf_ref) from={t6} to={t6+rs-5n}
.meas tran ev6_holdbase avg v(hold) from={t6-40n} to={t6-2n}
.meas tran ev6_hold find v(hold) at={t6+rs}
.meas tran ev6_flag find v(flag) at={t6+rs}
.meas tran ev6_flagpre max v(flag) from={t6-40n} to={t6}
.meas tran ev7_bufbase avg v(buf_ref) from={t7-40n} to={t7-2n}
.meas tran ev7_bufpk max v(buf_ref) from={t7} to={t7+rs-5n}
.meas tran ev7_holdbase avg v(hold) from={t7-40n} to={t7-2n}
.meas tran ev7_hold find v(hold) at={t7+rs}
.meas tran ev7_flag find v(flag) at={t7+rs}
.meas tran ev7_flagpre max v(flag) from={t7-40n} to={t7}
.meas tran ev1_step param='a1'
.meas tran ev1_group param='1'
.meas tran ev2_step param='a2'
.meas tran ev2_group param='1'
.meas tran ev3_step param='a3'
.meas tran ev3_group param='1'
.meas tran ev4_step param='a4'
.meas tran ev4_group param='1'
.meas tran ev5_step param='a5'
.meas tran ev5_group param='1'
.meas tran ev6_step param='a6'
.meas tran ev6_group param='1'
.meas tran ev7_step param='a7'
.meas tran ev7_group param='1'

* The typical run stopped with "timestep too small" at 2.097 us under the configuration's reltol, while the
* latch resolved a near-zero input between events; 5e-4 runs through and reads the same error.
.option reltol=5e-4

.control
set num_threads=1
save v(buf_ref) v(hold) v(flag) v(cal_done)
.endc
.end
