morpeak shaper peaking time and gain at both settings, loaded by the buffer

.include ../cells/bias.spice
.include ../cells/shaper.spice
.include ../cells/buffer.spice
.include ../cells/sample_hold.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* CONTROLS
vhigh high 0 {vdd}
xbselhi sel_hi high vdd vss sg13g2_buf_1
xbsello sel_lo vss vdd vss sg13g2_buf_1
xbrstoff rst_off vss vdd vss sg13g2_buf_2
xbrston rst_on high vdd vss sg13g2_buf_2
xbtrk trk high vdd vss sg13g2_buf_1

* INPUT
* 500 mV step with a 5 ns edge from the 0.3 V baseline, through the charge amplifier's 2 kOhm
vin in_s 0 pwl(0 0.3 50n 0.3 55n 0.8)
rin_short in_s in_short 2k
rin_long in_s in_long 2k

* SHORT SETTING
xbias_short vss vbp_short vbn_short vdd vss bias
xtail_short vdd vbn_short vss vss sg13_lv_nmos w=10u l=4u ng=10
xdac_short vdd vbn_short vss vss sg13_lv_nmos w=1u l=4u ng=1
xshaper_short in_short sh_short rst_off sel_lo vdd vss shaper
xbuffer_short sh_short buf_short vbp_short vdd vdd vss buffer
xsh_short buf_short hold_short trk vdd vss sample_hold
xmux_short vdd hold_short vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xna_short buf_short vdd ga_short vss sg13_lv_nmos w=1u l=0.13u ng=1
xpa_short buf_short vss ga_short vdd sg13_lv_pmos w=3u l=0.13u ng=1
xca_short ga_short vss cap_cmim w=8.1u l=8.1u
xnb_short buf_short vss gb_short vss sg13_lv_nmos w=1u l=0.13u ng=1
xpb_short buf_short vdd gb_short vdd sg13_lv_pmos w=3u l=0.13u ng=1
xcb_short gb_short vss cap_cmim w=8.1u l=8.1u
xw_sh_short sh_short vss cparasitic c=10f
xw_buf_short buf_short vss cparasitic c=30f
xw_hold_short hold_short vss cparasitic c=10f

* LONG SETTING
xbias_long vss vbp_long vbn_long vdd vss bias
xtail_long vdd vbn_long vss vss sg13_lv_nmos w=10u l=4u ng=10
xdac_long vdd vbn_long vss vss sg13_lv_nmos w=1u l=4u ng=1
xshaper_long in_long sh_long rst_off sel_hi vdd vss shaper
xbuffer_long sh_long buf_long vbp_long vdd vdd vss buffer
xsh_long buf_long hold_long trk vdd vss sample_hold
xmux_long vdd hold_long vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xna_long buf_long vdd ga_long vss sg13_lv_nmos w=1u l=0.13u ng=1
xpa_long buf_long vss ga_long vdd sg13_lv_pmos w=3u l=0.13u ng=1
xca_long ga_long vss cap_cmim w=8.1u l=8.1u
xnb_long buf_long vss gb_long vss sg13_lv_nmos w=1u l=0.13u ng=1
xpb_long buf_long vdd gb_long vdd sg13_lv_pmos w=3u l=0.13u ng=1
xcb_long gb_long vss cap_cmim w=8.1u l=8.1u
xw_sh_long sh_long vss cparasitic c=10f
xw_buf_long buf_long vss cparasitic c=30f
xw_hold_long hold_long vss cparasitic c=10f

* OUT CLAMP
* 10 uA into the clamped output, so v(sh_clamp) / 10 uA is the clamp's on resistance
xshaper_clamp in_clamp sh_clamp rst_on sel_lo vdd vss shaper
vin_clamp in_clamp 0 0.3
iclamp 0 sh_clamp 10u

.control
set num_threads=1
save v(sh_short) v(sh_long) v(sh_clamp)
tran 0.2n 700n

* Peaking is measured from the middle of the input edge.
let peak_short = vecmax(v(sh_short))
let peak_long = vecmax(v(sh_long))
let peak_short_ns = (vecmax((v(sh_short) ge peak_short) * time) - 52.5n) * 1e9
let peak_long_ns = (vecmax((v(sh_long) ge peak_long) * time) - 52.5n) * 1e9
let gain_short = peak_short / 0.5
let gain_long = peak_long / 0.5
let change_pct = (gain_long / gain_short - 1) * 100
let out_clamp_ohm = v(sh_clamp)[length(time) - 1] / 10u
print peak_short_ns peak_long_ns gain_short gain_long change_pct out_clamp_ohm
.endc
.end
