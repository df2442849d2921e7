morpeak held-output noise, shaper to hold with the sample-and-hold tracking

.include ../cells/bias.spice
.include ../cells/shaper.spice
.include ../cells/buffer.spice
.include ../cells/sample_hold.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* CONTROLS
vhigh high 0 {vdd}
xbsel sel sel_s vdd vss sg13g2_buf_1
vsel sel_s 0 0
xbrst rst vss vdd vss sg13g2_buf_2
xbtrk trk high vdd vss sg13g2_buf_1

* SIGNAL PATH
vin in_s 0 dc 0.3 ac 1
rin in_s in 2k
xbias vss vbp vbn vdd vss bias
xtail vdd vbn vss vss sg13_lv_nmos w=10u l=4u ng=10
xdac vdd vbn vss vss sg13_lv_nmos w=1u l=4u ng=1
xshaper in sh rst sel vdd vss shaper
xbuffer sh buf vbp vdd vdd vss buffer
xsh buf hold trk vdd vss sample_hold
xmux vdd hold vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xna buf vdd ga vss sg13_lv_nmos w=1u l=0.13u ng=1
xpa buf vss ga vdd sg13_lv_pmos w=3u l=0.13u ng=1
xca ga vss cap_cmim w=8.1u l=8.1u
xnb buf vss gb vss sg13_lv_nmos w=1u l=0.13u ng=1
xpb buf vdd gb vdd sg13_lv_pmos w=3u l=0.13u ng=1
xcb gb vss cap_cmim w=8.1u l=8.1u
xw_sh sh vss cparasitic c=10f
xw_buf buf vss cparasitic c=30f
xw_hold hold vss cparasitic c=10f

* KT/C REFERENCE
* The integrated noise of a resistor on the storage capacitor's own cap_cmim is kT/C at the corner's temperature.
vktc ktc_s 0 dc 0 ac 0
rktc ktc_s ktc 10k
xcktc ktc vss cap_cmim w=18.2u l=18.2u

* ngspice has no periodic noise analysis and its devices are silent in transient, so the held noise
* is an estimate from .noise with the switch tracking, plus kT/C on the storage capacitor.
* KLU gives wrong .noise results, so the default sparse solver is kept.
.control
set num_threads=1
noise v(hold) vin dec 20 1k 10G
noise v(ktc) vktc dec 20 1k 100G
let noise_onoise_mv = noise2.onoise_total * 1e3
let ktc_mv = noise4.onoise_total * 1e3
let held_rms_mv = sqrt(noise_onoise_mv ^ 2 + ktc_mv ^ 2)
print noise_onoise_mv ktc_mv held_rms_mv
.endc
.end
