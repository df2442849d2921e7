morpeak bias start-up after power-down release and after a supply ramp

.include ../cells/bias.spice
.include ../cells/buffer.spice
.include ../cells/trim_dac.spice

vvss vss 0 0

* POWER-DOWN RELEASE
* Supply steady, pd falls at 100 ns with a 1 ns edge through 1 kOhm.
vvdd_pd vdd_pd 0 {vdd}
vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_s pd 1k
xbias_pd pd vbp_pd vbn_pd vdd_pd vss bias
vtail_pd vdd_pd tail_pd 0
xtail_pd tail_pd vbn_pd vss vss sg13_lv_nmos w=10u l=4u ng=10
vbuf_pd vdd_pd vdd_buf_pd 0
xbuffer_pd vss buf_pd vbp_pd pd_n_pd vdd_buf_pd vss buffer
xw_buf_pd buf_pd vss cparasitic c=30f

* The DAC sits at code 1000000 with half low, as during the search, so its unit reference is boosted.
* da and db are held 0.4 V below the supply, where the pair's mirror diodes keep them.
xpdinv_pd pd_n_pd pd vdd_pd vss sg13g2_inv_1
xdac_pd da_pd db_pd vdd_pd vss vss vss vss vss vss vss vss vss vss vbn_pd pd pd_n_pd vdd_pd vss trim_dac
vda_pd da_pd 0 {vdd - 0.4}
vdb_pd db_pd 0 {vdd - 0.4}

* SUPPLY RAMP
* Supply ramps from 0 over 100 to 600 ns with pd low.
vvdd_ramp vdd_ramp 0 pwl(0 0 100n 0 600n {vdd})
xbias_ramp vss vbp_ramp vbn_ramp vdd_ramp vss bias
vtail_ramp vdd_ramp tail_ramp 0
xtail_ramp tail_ramp vbn_ramp vss vss sg13_lv_nmos w=10u l=4u ng=10
vbuf_ramp vdd_ramp vdd_buf_ramp 0
xbuffer_ramp vss buf_ramp vbp_ramp vdd_ramp vdd_buf_ramp vss buffer
xw_buf_ramp buf_ramp vss cparasitic c=30f

* da and db follow the supply 0.4 V below it.
xpdinv_ramp pd_n_ramp vss vdd_ramp vss sg13g2_inv_1
xdac_ramp da_ramp db_ramp vdd_ramp vss vss vss vss vss vss vss vss vss vss vbn_ramp vss pd_n_ramp vdd_ramp vss trim_dac
bda_ramp da_ramp 0 v = max(v(vdd_ramp) - 0.4, 0)
bdb_ramp db_ramp 0 v = max(v(vdd_ramp) - 0.4, 0)

.control
set num_threads=1
save i(vtail_pd) i(vbuf_pd) i(vda_pd) i(vdb_pd) i(vtail_ramp) i(vbuf_ramp) i(bda_ramp) i(bdb_ramp)
tran 0.5n 4u 0 0.5n

* CURRENTS
let tail_pd = i(vtail_pd)
let buffer_pd = i(vbuf_pd)
let dac_pd = -i(vda_pd) - i(vdb_pd)
let tail_ramp = i(vtail_ramp)
let buffer_ramp = i(vbuf_ramp)
let dac_ramp = -i(bda_ramp) - i(bdb_ramp)

* FINAL VALUES
* Each current's mean over the last 200 ns is its final value.
let final = time ge 3.8u
let tail_pd_end = mean(tail_pd * final) / mean(final)
let buffer_pd_end = mean(buffer_pd * final) / mean(final)
let dac_pd_end = mean(dac_pd * final) / mean(final)
let tail_ramp_end = mean(tail_ramp * final) / mean(final)
let buffer_ramp_end = mean(buffer_ramp * final) / mean(final)
let dac_ramp_end = mean(dac_ramp * final) / mean(final)

* LAST TIME OUTSIDE 2%
let tail_pd_ns = vecmax((abs(tail_pd - tail_pd_end) gt 0.02 * abs(tail_pd_end)) * time) * 1e9 - 100
let buffer_pd_ns = vecmax((abs(buffer_pd - buffer_pd_end) gt 0.02 * abs(buffer_pd_end)) * time) * 1e9 - 100
let dac_pd_ns = vecmax((abs(dac_pd - dac_pd_end) gt 0.02 * abs(dac_pd_end)) * time) * 1e9 - 100
let tail_ramp_ns = vecmax((abs(tail_ramp - tail_ramp_end) gt 0.02 * abs(tail_ramp_end)) * time) * 1e9 - 600
let buffer_ramp_ns = vecmax((abs(buffer_ramp - buffer_ramp_end) gt 0.02 * abs(buffer_ramp_end)) * time) * 1e9 - 600
let dac_ramp_ns = vecmax((abs(dac_ramp - dac_ramp_end) gt 0.02 * abs(dac_ramp_end)) * time) * 1e9 - 600

* LAST TIME OUTSIDE 1% AFTER RELEASE
let tail_1pct_ns = vecmax((abs(tail_pd - tail_pd_end) gt 0.01 * abs(tail_pd_end)) * time) * 1e9 - 100
let buffer_1pct_ns = vecmax((abs(buffer_pd - buffer_pd_end) gt 0.01 * abs(buffer_pd_end)) * time) * 1e9 - 100
let dac_1pct_ns = vecmax((abs(dac_pd - dac_pd_end) gt 0.01 * abs(dac_pd_end)) * time) * 1e9 - 100

* SLOWEST
let settle_tail_ns = max(tail_pd_ns, tail_ramp_ns)
let settle_buffer_ns = max(buffer_pd_ns, buffer_ramp_ns)
let settle_dac_ns = max(dac_pd_ns, dac_ramp_ns)
let settle_pd_ns = max(max(tail_pd_ns, buffer_pd_ns), dac_pd_ns)
let settle_ramp_ns = max(max(tail_ramp_ns, buffer_ramp_ns), dac_ramp_ns)
let settle_ns = max(settle_pd_ns, settle_ramp_ns)
let settle_1pct_ns = max(max(tail_1pct_ns, buffer_1pct_ns), dac_1pct_ns)
let tail_ua = tail_pd_end * 1e6
let buffer_ua = buffer_pd_end * 1e6
let dac_ua = dac_pd_end * 1e6
print settle_pd_ns settle_ramp_ns settle_ns settle_tail_ns settle_buffer_ns settle_dac_ns settle_1pct_ns
print tail_pd_ns tail_ramp_ns buffer_pd_ns buffer_ramp_ns dac_pd_ns dac_ramp_ns tail_1pct_ns buffer_1pct_ns dac_1pct_ns
print tail_ua buffer_ua dac_ua
.endc
.end
