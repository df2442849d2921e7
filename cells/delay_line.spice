.subckt delay_line ina inb ga gb da db ma mb sa sb vdd vss

* SWITCH DRIVE
* The NMOS dummy gets a third inverter, so it turns on only after the main NMOS is off.
xsainv sa_n sa vdd vss sg13g2_inv_1
xsabuf sa_p sa_n vdd vss sg13g2_inv_1
xsadum sa_d sa_p vdd vss sg13g2_inv_1
xsbinv sb_n sb vdd vss sg13g2_inv_1
xsbbuf sb_p sb_n vdd vss sg13g2_inv_1
xsbdum sb_d sb_p vdd vss sg13g2_inv_1

* BRANCH A
* The PMOS well sits on ina (driven by the buffer), which removes the body effect that left a dead zone near 0.55 V at slow_cold.
* Most of the main switch charge returns to the low-impedance input, so the dummies are far below half size.
xna ina sa_p ga vss sg13_lv_nmos w=2.5u l=0.13u $ equal to the PMOS so their gate edges cancel; Ron under 10 kOhm at slow_cold
xpa ina sa_n ga ina sg13_lv_pmos w=2.5u l=0.13u $ own well on ina; Ron*100 fF under 1 ns from 0.42 to 0.9 V
xnda ga sa_d ga vss sg13_lv_nmos w=0.45u l=0.13u $ width set by simulation for the least pedestal over level and corner
xpda ga sa_p ga ina sg13_lv_pmos w=0.45u l=0.13u $ as xnda
xca ga vss cap_cmim w=8.1u l=8.1u $ 100 fF with the perimeter term

* BRANCH B
xnb inb sb_p gb vss sg13_lv_nmos w=2.5u l=0.13u $ as xna
xpb inb sb_n gb inb sg13_lv_pmos w=2.5u l=0.13u $ as xpa
xndb gb sb_d gb vss sg13_lv_nmos w=0.45u l=0.13u $ as xnda
xpdb gb sb_p gb inb sg13_lv_pmos w=0.45u l=0.13u $ as xpda
xcb gb vss cap_cmim w=8.1u l=8.1u $ as xca

* MIRRORS
* Short mirrors settle the new sample's switch-off step quickly, because the latch sees any part still settling as a new-against-old bias.
xda da da vdd vdd sg13_lv_pmos w=7.2u l=0.18u ng=4 $ W/L of 40 for low V_SG keeps the pair saturated at ga = 0.88 V, 1.08 V; half the gate area of 10u/0.25u for a faster da
xdb db db vdd vdd sg13_lv_pmos w=7.2u l=0.18u ng=4 $ matched to xda
xma ma da vdd vdd sg13_lv_pmos w=7.2u l=0.18u ng=4 $ 1:1 copy to the sense amplifier
xmb mb db vdd vdd sg13_lv_pmos w=7.2u l=0.18u ng=4 $ 1:1 copy to the sense amplifier

.ends delay_line
