.subckt buffer in out vbp pd_n vdd vss

* FOLLOWER
xsf vss in out out sg13_lv_pmos w=2u l=0.18u ng=1 $ own n-well with body at source, sized so buf rests above 0.42 V at fast_hot
xcs out vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2 $ W/L 12 times the vbp diode, short to keep vbp light for start-up

* POWER-DOWN
xoff vbp pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ gate switch, no current when on
.ends buffer
