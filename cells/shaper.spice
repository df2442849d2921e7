.subckt shaper in out rst sel_long vdd vss

* CR
xc1 in cr cap_cmim w=36.5u l=36.5u $ 2 pF, large enough that the rppd body capacitance stays a small share
xr1k cr mid1 vss rppd w=1u l=800.75u b=0 $ R1 at the short setting, 1 um wide to keep body capacitance low
xr1s mid1 vss vss rppd w=1u l=844.81u b=0 $ added at the long setting, 5.5% over R1 to bring peaking to 200 ns

* RC
xr2k cr mid2 vss rppd w=1u l=99.95u b=0 $ R2 = R1 / 8
xr2s mid2 out vss rppd w=1u l=105.46u b=0 $ same ratio to R2 as the R1 segment
xc2 out vss cap_cmim w=36.5u l=36.5u $ C2 = C1

* SEGMENT SWITCHES
* The switches are on at the short setting, so sel_long is inverted here.
xinv sel_n sel_long vdd vss sg13g2_inv_1
xsw1 mid1 sel_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 0.4 kOhm at slow_cold, 0.2% of its segment
xsw2 out sel_n mid2 vss sg13_lv_nmos w=16u l=0.13u ng=8 $ 0.11 kOhm at 0.22 V, slow_cold, 0.4% of its segment

* RESET CLAMPS
xclcr cr rst vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ C1 takes up the input return through this
xclout out rst vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ below 300 ohm at slow_cold
.ends shaper
