morpeak mean supply power at 3.3 Mevents/s

.include ../cells/channel.spice
.include channel_tb.inc

vvdd vdd 0 {vdd}
vvss vss 0 0

rin in_s in 2k
xch in hold flag cal_done phi1 phi2 rst sel_long pd buf buf buf vdd vss channel_split

* EVENTS
* 300 mV events every 303 ns at the short setting after the trim search.
.param vb=0.3
.param t1=1300n t2=1603n t3=1906n t4=2209n t5=2512n
.param a1=0.3 a2=0.3 a3=0.3 a4=0.3 a5=0.3
.param rs=200n rl=400n

vpd pd_s 0 pwl(0 {vdd} 20n {vdd} 25n 0)
vsel sel_s 0 0
vin in_s 0 pwl(0 {vb}
+ {t1} {vb} {t1+5n} {vb+a1} {t1+rs+30n} {vb+a1} {t1+rs+35n} {vb}
+ {t2} {vb} {t2+5n} {vb+a2} {t2+rs+30n} {vb+a2} {t2+rs+35n} {vb}
+ {t3} {vb} {t3+5n} {vb+a3} {t3+rs+30n} {vb+a3} {t3+rs+35n} {vb}
+ {t4} {vb} {t4+5n} {vb+a4} {t4+rs+30n} {vb+a4} {t4+rs+35n} {vb}
+ {t5} {vb} {t5+5n} {vb+a5} {t5+rs+30n} {vb+a5} {t5+rs+35n} {vb})
vrst rst_s 0 pwl(0 0
+ {t1+rs+10n} 0 {t1+rs+15n} {vdd} {t1+rs+70n} {vdd} {t1+rs+75n} 0
+ {t2+rs+10n} 0 {t2+rs+15n} {vdd} {t2+rs+70n} {vdd} {t2+rs+75n} 0
+ {t3+rs+10n} 0 {t3+rs+15n} {vdd} {t3+rs+70n} {vdd} {t3+rs+75n} 0
+ {t4+rs+10n} 0 {t4+rs+15n} {vdd} {t4+rs+70n} {vdd} {t4+rs+75n} 0
+ {t5+rs+10n} 0 {t5+rs+15n} {vdd} {t5+rs+70n} {vdd} {t5+rs+75n} 0)

.tran 0.2n {t5+rs+80n}

* MEASUREMENTS
.meas tran supply_v avg v(vdd) from=10n to=20n
.meas tran idd avg i(vvdd) from={t1} to={t5}
.meas tran transistor_uw param='-idd*vdd*1e6'

.control
set num_threads=1
save v(buf) v(hold) v(flag) v(cal_done) i(vvdd)
.endc
.end
