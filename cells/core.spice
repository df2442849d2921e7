.subckt core ga gb da db ma mb clk code6 code5 code4 code3 code2 code1 code0 arm arm_side half centre vbn dec pd vdd vss

* POWER-DOWN
xpdinv pd_n pd vdd vss sg13g2_inv_1
xpdtail vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ off switch on the tail gate, no current to carry

* BLOCKS
xpair ga gb da db vbn vss gm_pair
xsense ma mb clk dec pd_n vdd vss sense_amp
xtrim da db code6 code5 code4 code3 code2 code1 code0 arm arm_side half centre vbn pd pd_n vdd vss trim_dac

.ends core
