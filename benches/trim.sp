morpeak start-up trim and the residual comparator offset

.include ../cells/channel.spice
.include channel_tb.inc

* A threshold read to 0.025 mV on nodes near 0.5 V needs a tighter tolerance than the sign-off
* default. At reltol=1e-3 the decisions near a threshold flip back and forth over about 0.4 mV, and
* the latch's resolution can stop the run at fast_hot with too small a timestep. ngspice sets the
* truncation tolerance to 1 in a deck with XSPICE devices. xtrtol=3 runs 1.35 times faster and read
* the thresholds of one sample a corner within 0.05 mV of those at 1 at typical and fast_hot and
* within 0.1 mV at slow_cold, where 4 and 5 also moved one by 0.1 mV; 5 moved some by up to
* 0.175 mV at fast_hot (design notes, "Trim bench over the CI's time").
.option reltol=1e-4 xtrtol=3

vvdd vdd 0 {vdd}
vvss vss 0 0

* CHANNEL WITHOUT SHAPER
* The shaper is clamped through calibration, so the buffer's input is held at ground here. The
* storage capacitor stands in for the tracking sample-and-hold on buf.
xbias pd vbp vbn vdd vss bias
xbuffer vss buf vbp pd_b vdd vss buffer
xstore buf vss cap_cmim w=18.2u l=18.2u
xw_buf buf vss cparasitic c=40f
xdet ina inb vbn trk_l clamp_l sel_sh_l flag cal_done phi1 phi2 rst sel_long pd pd_b vdd vss detector

vpd pd_s 0 pwl(0 {vdd} 20n {vdd} 25n 0)
vsel sel_s 0 0
vrst rst_s 0 pwl(0 0 1000n 0 1005n {vdd})

* THRESHOLD SEARCH
* A successive approximation of our own sets the two delay-line inputs apart from the buffer's
* baseline, one word for each branch in steps of 0.025 mV, and lifts both by 40 or 200 mV for the
* last two reads. It reads each decision with the branch toggle, so both parities are searched.
* A decision counts only where its new branch samples the same level as on its previous clock, and
* the old branch carries the trial. The untrimmed read runs at mid-scale code in the bias wait,
* with five trials a parity over 25.6 mV either way (1.6 mV steps), both parities on each trial.
* The three trimmed reads start from cal_done, the parities interleaved three clocks a trial, so that
* an offset still moving after the search reaches both alike. The baseline read takes nine trials a
* parity over 6.4 mV either way (0.025 mV steps); the +40 mV and +200 mV reads take seven, over
* 1.6 mV either side of each parity's threshold in the read before. The held branch keeps about 12%
* of each change and hands 12% of that back, so a threshold reads about 1.4% larger than it is (the
* range about 6.3 mV). rst is raised before the search ends, so the arming current stays off
* through the reads.
.param lsb=0.025m lift2=40m lift3=200m

asearch_in [phi2 pd xdet.dec xdet.tog_l cal_done] [d_phi2 d_pd d_dec d_tog d_done] to_search
.model to_search adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=10p fall_delay=10p
asearch [d_phi2 d_pd d_dec d_tog d_done] [d_seen d_vote d_read1 d_read0 d_a11 d_a10 d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] trim_search
* ngspice 45 overwrites the first of two d_cosim instances that share a place in cm_irreversible()
* and then crashes, so this one takes the place after the logic's.
.model trim_search d_cosim simulation="$ROOT/build/trim/trim_search.so" delay=100p irreversible=2
asearch_out [d_seen d_vote d_read1 d_read0 d_a11 d_a10 d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] [seen vote read1 read0 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] from_search
.model from_search dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* Every bridge output but seen, which is only saved, meets only these ideal sources, which read it
* as a fraction of vdd.
bcm cm buf v={lift2/vdd}*v(read1)*(1 - v(read0)/{vdd}) + {lift3/vdd}*v(read1)*v(read0)/{vdd}
bina ina cm v={lsb/vdd}*(1*v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 32*v(a5) + 64*v(a6) + 128*v(a7) + 256*v(a8) + 512*v(a9) + 1024*v(a10) - 2048*v(a11))
binb inb cm v={lsb/vdd}*(1*v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) - 2048*v(b11))

* MEASUREMENTS
* offset.py reads the toggle, the search's marks and both held levels on a 0.2 ns grid, and each
* decision as the search module took it at the phi2 fall (seen), the logic's read edge, so that a
* decision which resolves late is read as the logic reads it. It works each threshold out from the
* trials again.
.control
set num_threads=1
save v(vdd) v(seen) v(xdet.tog_l) v(vote) v(read1) v(read0) v(ina) v(inb) v(cm) v(xdet.code5_l) v(cal_done)
tran 0.2n 2600n
meas tran supply_v avg v(vdd) from=10n to=20n
meas tran search_code5 when v(xdet.code5_l)=0.6 rise=1
meas tran search_done when v(cal_done)=0.6 rise=1
linearize v(vdd) v(seen) v(xdet.tog_l) v(vote) v(read1) v(read0) v(ina) v(inb) v(cm)
let decision = v(seen)
let toggle = v(xdet.tog_l)
let trial = v(vote)
let reading = (2*v(read1) + v(read0)) / v(vdd)
let level_a = v(ina) - v(cm)
let level_b = v(inb) - v(cm)
set wr_singlescale
set wr_vecnames
wrdata decisions.txt decision toggle trial reading level_a level_b
.endc
.end
