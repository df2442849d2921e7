morpeak supply current in power-down with the clocks running

.include ../cells/channel.spice
.include channel_tb.inc

vvdd vdd 0 {vdd}
vvss vss 0 0

rin in_s in 2k
xch in hold flag cal_done phi1 phi2 rst sel_long pd buf buf buf vdd vss channel_split

* STIMULUS
vpd pd_s 0 {vdd}
vsel sel_s 0 0
vrst rst_s 0 0
vin in_s 0 0.3

.tran 0.2n 2.2u

* MEASUREMENTS
* Averaged over 1 us once the start-up transient has died away.
.meas tran idd avg i(vvdd) from=1.2u to=2.2u
.meas tran idd_ua param='-idd*1e6'

.control
set num_threads=1
save i(vvdd)
.endc
.end
