.subckt trim_dac da db code6 code5 code4 code3 code2 code1 code0 arm arm_side half centre vbn pd pd_n vdd vss

* UNIT REFERENCE
* The diode bank is short, so it settles the sink gates on vbu within the bias wait, and its
* current per unit width is set by simulation to keep the LSB centred. The boost feeds 15 uA more into a
* matching bank during the search only, and is cut off from vbu when half rises, so its charge stays off vbu.
xrefn refp vbn vss vss sg13_lv_nmos w=1u l=4u $ one tail finger, 1 uA
xrefd refp refp vdd vdd sg13_lv_pmos w=0.5u l=2u $ small gate area, so refp falls fast
xrefc vbu refp vdd vdd sg13_lv_pmos w=0.5u l=2u $ 1:1 copy
xunitd vbu vbu vss vss sg13_lv_nmos w=4.55u l=5u ng=7 $ seven fingers carry 38 units' current
xboostc boost_p refp vdd vdd sg13_lv_pmos w=7.5u l=2u ng=15 $ 15 copies of xrefc
xboostp boost_g half boost_p vdd sg13_lv_pmos w=1u l=0.13u $ boost on until the search ends
xboostd boost_g boost_g vss vss sg13_lv_nmos w=67.2u l=5u ng=105 $ 15 times xunitd, narrowed 1.5% for no step when the boost ends
xboostn vbu half_n boost_g vss sg13_lv_nmos w=2u l=0.13u $ low resistance against the gate load on vbu
xpdp refp pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ off switch, no current to carry
xpdn vbu pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ off switch, no current to carry

* BINARY SINKS
xu6 n6 vbu vss vss sg13_lv_nmos w=19.2u l=20u ng=64 $ 64 unit fingers
xu5 n5 vbu vss vss sg13_lv_nmos w=9.6u l=20u ng=32 $ 32 unit fingers
xu4 n4 vbu vss vss sg13_lv_nmos w=4.8u l=20u ng=16 $ 16 unit fingers
xu3 n3 vbu vss vss sg13_lv_nmos w=2.4u l=20u ng=8 $ 8 unit fingers
xu2 n2 vbu vss vss sg13_lv_nmos w=1.2u l=20u ng=4 $ 4 unit fingers
xu1 n1 vbu vss vss sg13_lv_nmos w=0.6u l=20u ng=2 $ 2 unit fingers
xu0 n0 vbu vss vss sg13_lv_nmos w=0.3u l=20u ng=1 $ one unit finger

* BIT DRIVE
xi6 c6n code6 vdd vss sg13g2_inv_1
xj6 c6p c6n vdd vss sg13g2_inv_1
xi5 c5n code5 vdd vss sg13g2_inv_1
xj5 c5p c5n vdd vss sg13g2_inv_1
xi4 c4n code4 vdd vss sg13g2_inv_1
xj4 c4p c4n vdd vss sg13g2_inv_1
xi3 c3n code3 vdd vss sg13g2_inv_1
xj3 c3p c3n vdd vss sg13g2_inv_1
xi2 c2n code2 vdd vss sg13g2_inv_1
xj2 c2p c2n vdd vss sg13g2_inv_1
xi1 c1n code1 vdd vss sg13g2_inv_1
xj1 c1p c1n vdd vss sg13g2_inv_1
xi0 c0n code0 vdd vss sg13g2_inv_1
xj0 c0p c0n vdd vss sg13g2_inv_1

* STEERING
* Bit high sinks from db, low from da. The switches carry at most 1.7 uA, so they are sized for their drain
* capacitance on da and db, which sets the preamplifier's pole, not for one drain voltage: the 20 um sinks
* hardly see the difference.
xb6 db c6p n6 vss sg13_lv_nmos w=2u l=0.13u $ 64 units
xa6 da c6n n6 vss sg13_lv_nmos w=2u l=0.13u $ as xb6
xb5 db c5p n5 vss sg13_lv_nmos w=1u l=0.13u $ 32 units
xa5 da c5n n5 vss sg13_lv_nmos w=1u l=0.13u $ as xb5
xb4 db c4p n4 vss sg13_lv_nmos w=0.5u l=0.13u $ 16 units
xa4 da c4n n4 vss sg13_lv_nmos w=0.5u l=0.13u $ as xb4
xb3 db c3p n3 vss sg13_lv_nmos w=0.3u l=0.13u $ 8 units
xa3 da c3n n3 vss sg13_lv_nmos w=0.3u l=0.13u $ as xb3
xb2 db c2p n2 vss sg13_lv_nmos w=0.15u l=0.13u $ 4 units, narrowest switch
xa2 da c2n n2 vss sg13_lv_nmos w=0.15u l=0.13u $ as xb2
xb1 db c1p n1 vss sg13_lv_nmos w=0.15u l=0.13u $ 2 units, narrowest switch
xa1 da c1n n1 vss sg13_lv_nmos w=0.15u l=0.13u $ as xb1
xb0 db c0p n0 vss sg13_lv_nmos w=0.15u l=0.13u $ one unit, narrowest switch
xa0 da c0n n0 vss sg13_lv_nmos w=0.15u l=0.13u $ as xb0

* ARMING CURRENT
* Off, it flows to vdd, so the sink stays saturated and switching on makes no step on da or db.
xside side_n arm_side vdd vss sg13g2_inv_1
xarmn arm_n arm vdd vss sg13g2_inv_1
xarma arm_a arm arm_side vdd vss sg13g2_and2_1
xarmb arm_b arm side_n vdd vss sg13g2_and2_1
xuarm narm vbu vss vss sg13_lv_nmos w=3u l=20u ng=10 $ 10 unit fingers, 2.5 mV at the pair's input
xarmsa da arm_a narm vss sg13_lv_nmos w=0.3u l=0.13u $ ten units, light on da
xarmsb db arm_b narm vss sg13_lv_nmos w=0.3u l=0.13u $ as xarmsa
xarmsv vdd arm_n narm vss sg13_lv_nmos w=0.3u l=0.13u $ as xarmsa

* HALF UNIT
* Turns on when the search ends, on the side of the next code up. Half a unit on db alone is a quarter LSB
* of the steered difference. A whole unit, which would centre the residual, lost slow 100 mV events at slow_cold.
* Off, it flows to vdd like the arming current, so its sink stays saturated.
xcentren centre_n centre vdd vss sg13g2_inv_1
xuhalf nhalf vbu vss vss sg13_lv_nmos w=0.3u l=40u $ half a unit finger: same width, twice the length
xhalfb db centre nhalf vss sg13_lv_nmos w=0.15u l=0.13u $ narrowest switch the kit draws, a little over half a unit's width
xhalfv vdd centre_n nhalf vss sg13_lv_nmos w=0.15u l=0.13u $ as xhalfb

.ends trim_dac
