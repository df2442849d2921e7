morpeak mean supply power at 3.3 Mevents/s

.include ../cells/channel.spice
.include channel_tb.inc

vvdd vdd 0 {vdd}
vvss vss 0 0

* CHANNEL, ONE SUPPLY BRANCH A BLOCK
* The blocks are wired as in the channel, each through its own 0 V source from vdd.
rin in_s in 2k
vbias_i vdd vdd_bias 0
vshaper_i vdd vdd_shaper 0
vbuffer_i vdd vdd_buffer 0
vsample_i vdd vdd_sample 0
vdetect_i vdd vdd_detect 0
xbias pd vbp vbn vdd_bias vss bias
xshaper in sh clamp_a sel_sh_l vdd_shaper vss shaper
xbuffer sh buf vbp pd_b vdd_buffer vss buffer
xsh buf hold trk_a vdd_sample vss sample_hold
xdetect buf buf vbn trk_l clamp_l sel_sh_l flag cal_done phi1 phi2 rst sel_long pd pd_b vdd_detect vss detector
xtrk trk_a trk_l vdd_sample vss sg13g2_buf_1
xclamp clamp_a clamp_l vdd_shaper vss sg13g2_buf_2
xw_sh sh vss cparasitic c=10f
xw_buf buf vss cparasitic c=30f
xw_hold hold vss cparasitic c=10f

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
.meas tran idd_bias avg i(vbias_i) from={t1} to={t5}
.meas tran idd_shaper avg i(vshaper_i) from={t1} to={t5}
.meas tran idd_buffer avg i(vbuffer_i) from={t1} to={t5}
.meas tran idd_sample avg i(vsample_i) from={t1} to={t5}
.meas tran idd_detect avg i(vdetect_i) from={t1} to={t5}
.meas tran bias_uw param='idd_bias*vdd*1e6'
.meas tran shaper_uw param='idd_shaper*vdd*1e6'
.meas tran buffer_uw param='idd_buffer*vdd*1e6'
.meas tran sample_hold_uw param='idd_sample*vdd*1e6'
.meas tran detector_uw param='idd_detect*vdd*1e6'

.control
set num_threads=1
save v(buf) v(hold) v(flag) v(cal_done) i(vvdd) i(vbias_i) i(vshaper_i) i(vbuffer_i) i(vsample_i) i(vdetect_i)
.endc
.end
