.subckt sample_hold in hold trk vdd vss

* SWITCH DRIVE
* The PMOS dummy gets trk through two inverters, so it turns on only after the PMOS switch is off.
xinv trk_n trk vdd vss sg13g2_inv_1
xdel trk_d trk_n vdd vss sg13g2_inv_1

* SWITCH
xn in trk hold vss sg13_lv_nmos w=4u l=0.13u ng=2 $ carries the low end of the range
xp in trk_n hold vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ 8.3 kOhm worst near 0.55 V at slow_cold, 4.3 ns with C_st, over the 2 ns planned

* DUMMIES
xnd hold trk_n hold vss sg13_lv_nmos w=2u l=0.13u ng=1 $ half of the switch, takes back its channel charge
xpd hold trk_d hold vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ a third of the switch, sized for the flattest held step over level

* STORAGE
xcst hold vss cap_cmim w=18.2u l=18.2u $ 0.5 pF, kT/C 0.1 mV at 85 C
.ends sample_hold
