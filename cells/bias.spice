.subckt bias pd vbp vbn vdd vss

* CORE
xn1 vbn vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 $ reference diode shape, 1 uA
xn2 vbp vbn src vss sg13_lv_nmos w=4u l=4u ng=4 $ four fingers of the diode, K = 4
xrs src vss vss rppd w=1u l=350u b=0 $ sets 1 uA through gm = f(R)
xp1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 $ reference diode shape, 1 uA
xp2 vbn vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 $ 1:1 copy into the NMOS diode

* START-UP
xpst st pd vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 $ weak pull-up, about 0.1 uA
xnst st vbn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ weak, keeps the kick on until the current is near its final value
xinj vbp st vbn vss sg13_lv_nmos w=1u l=0.5u ng=1 $ kicks current from vbp into vbn

* POWER-DOWN
xinv pd_n pd vdd vss sg13g2_inv_1
xpdn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ off switch, carries no current when on
xpds st pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds the start-up off
xpdp vbp pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ off switch, carries no current when on
.ends bias
