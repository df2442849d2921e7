.subckt gm_pair ga gb da db vbn vss

* TAIL
xtail tail vbn vss vss sg13_lv_nmos w=10u l=4u ng=10 $ ten 1u/4u reference fingers, 10 uA whatever the signal level

* PAIR
xa da ga tail vss sg13_lv_nmos w=24u l=0.5u ng=4 $ weak inversion for low V_GS; 12 um2 balances matching against the gate coupling between the held samples
xb db gb tail vss sg13_lv_nmos w=24u l=0.5u ng=4 $ matched to xa

.ends gm_pair
