.subckt bias pd vbp vbn vdd vss

* CORE
* Two fingers a branch at the tail's density keep vbn and vbp where they were and double the current
* that charges their gate load.
xn1 vbn vbn vss vss sg13_lv_nmos w=2u l=4u ng=2 $ two tail fingers, 2 uA
xn2 vbp vbn src vss sg13_lv_nmos w=8u l=4u ng=8 $ K = 4
xrs src vss vss rppd w=1u l=175u b=0 $ half the resistance for twice the current
xp1 vbp vbp vdd vdd sg13_lv_pmos w=1.9u l=2u ng=2 $ short for a light vbp; width sets the buffer's current as before
xp2 vbn vbp vdd vdd sg13_lv_pmos w=1.9u l=2u ng=2 $ 1:1 copy into the NMOS diode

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
