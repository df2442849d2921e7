morpeak bias start-up after power-down release and after a supply ramp

.include ../cells/bias.spice
.include ../cells/buffer.spice

vvss vss 0 0

* POWER-DOWN RELEASE
* Supply steady, pd falls at 100 ns with a 1 ns edge through 1 kOhm.
vvdd_pd vdd_pd 0 {vdd}
vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_s pd 1k
xbias_pd pd vbp_pd vbn_pd vdd_pd vss bias
vtail_pd vdd_pd tail_pd 0
xtail_pd tail_pd vbn_pd vss vss sg13_lv_nmos w=10u l=4u ng=10
xdac_pd vdd_pd vbn_pd vss vss sg13_lv_nmos w=1u l=4u ng=1
vbuf_pd vdd_pd vdd_buf_pd 0
xpdn_pd pd_n_pd pd vdd_pd vss sg13g2_inv_1
xbuffer_pd vss buf_pd vbp_pd pd_n_pd vdd_buf_pd vss buffer
xw_buf_pd buf_pd vss cparasitic c=30f

* SUPPLY RAMP
* Supply ramps from 0 over 100 to 600 ns with pd low.
vvdd_ramp vdd_ramp 0 pwl(0 0 100n 0 600n {vdd})
xbias_ramp vss vbp_ramp vbn_ramp vdd_ramp vss bias
vtail_ramp vdd_ramp tail_ramp 0
xtail_ramp tail_ramp vbn_ramp vss vss sg13_lv_nmos w=10u l=4u ng=10
xdac_ramp vdd_ramp vbn_ramp vss vss sg13_lv_nmos w=1u l=4u ng=1
vbuf_ramp vdd_ramp vdd_buf_ramp 0
xbuffer_ramp vss buf_ramp vbp_ramp vdd_ramp vdd_buf_ramp vss buffer
xw_buf_ramp buf_ramp vss cparasitic c=30f

.control
set num_threads=1
save i(vtail_pd) i(vbuf_pd) i(vtail_ramp) i(vbuf_ramp)
tran 0.5n 2.2u 0 0.5n

* SETTLING
* Settled from the last time a mirror's current lies outside 2% of its mean over the final 200 ns.
* Both the tail copy on vbn and the buffer copy on vbp are watched, and the slower one counts.
let final = time ge 2.0u
let tail_pd_end = mean(i(vtail_pd) * final) / mean(final)
let buf_pd_end = mean(i(vbuf_pd) * final) / mean(final)
let tail_ramp_end = mean(i(vtail_ramp) * final) / mean(final)
let buf_ramp_end = mean(i(vbuf_ramp) * final) / mean(final)
let out_tail_pd = abs(i(vtail_pd) - tail_pd_end) gt 0.02 * abs(tail_pd_end)
let out_buf_pd = abs(i(vbuf_pd) - buf_pd_end) gt 0.02 * abs(buf_pd_end)
let out_tail_ramp = abs(i(vtail_ramp) - tail_ramp_end) gt 0.02 * abs(tail_ramp_end)
let out_buf_ramp = abs(i(vbuf_ramp) - buf_ramp_end) gt 0.02 * abs(buf_ramp_end)
let pd_tail = vecmax(out_tail_pd * time) - 100n
let pd_buf = vecmax(out_buf_pd * time) - 100n
let ramp_tail = vecmax(out_tail_ramp * time) - 600n
let ramp_buf = vecmax(out_buf_ramp * time) - 600n
let settle_pd_ns = (pd_tail + pd_buf + abs(pd_tail - pd_buf)) / 2 * 1e9
let settle_ramp_ns = (ramp_tail + ramp_buf + abs(ramp_tail - ramp_buf)) / 2 * 1e9
let settle_ns = (settle_pd_ns + settle_ramp_ns + abs(settle_pd_ns - settle_ramp_ns)) / 2
let tail_ua = tail_pd_end * 1e6
let buffer_ua = buf_pd_end * 1e6
print settle_pd_ns settle_ramp_ns settle_ns tail_ua buffer_ua
.endc
.end
