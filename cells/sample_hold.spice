.subckt sample_hold in hold trk vdd vss

* SWITCH DRIVE
* Each dummy turns on one inverter after the last switch edge, so that its charge comes from hold alone.
xinv trk_n trk vdd vss sg13g2_inv_1
xdel trk_d trk_n vdd vss sg13g2_inv_1
xdel2 trk_dn trk_d vdd vss sg13g2_inv_1

* SWITCH
* The PMOS well sits on hold. It follows in while tracking, which removes the body effect that left Ron near 8 kOhm
* at 0.55 V, slow_cold. A well on in would leak hold away through the drain junction once the input falls below it.
xn in trk hold vss sg13_lv_nmos w=4u l=0.13u ng=2 $ carries the low end of the range
xp in trk_n hold hold sg13_lv_pmos w=12u l=0.13u ng=6 $ own well on hold; 3.6 kOhm worst at 0.5 V, slow_cold, so Ron*C_st stays under 2 ns

* DUMMIES
xnd hold trk_dn hold vss sg13_lv_nmos w=3u l=0.13u ng=1 $ width fitted by simulation for the least held step over level and corner
xpd hold trk_d hold hold sg13_lv_pmos w=5.9u l=0.13u ng=1 $ in the switch well; width fitted as xnd

* STORAGE
xcst hold vss cap_cmim w=18.2u l=18.2u $ 0.5 pF, kT/C 0.1 mV at 85 C
.ends sample_hold
