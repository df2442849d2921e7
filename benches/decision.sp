morpeak delay line and core, decisions on a staircase at three input levels

.include ../cells/delay_line.spice
.include ../cells/gm_pair.spice
.include ../cells/sense_amp.spice
.include ../cells/trim_dac.spice
.include ../cells/core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd vbn 1u
xbiasn vbn vbn vss vss sg13_lv_nmos w=1u l=4u

* CLOCKS
vphi1 phi1_s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 3.9n 10n)
rphi1 phi1_s phi1 500
vphi2 phi2_s 0 pulse(0 {vdd} 5.5n 0.1n 0.1n 3.9n 10n)
rphi2 phi2_s phi2 500
vtog tog_s 0 pulse({vdd} 0 9.7n 0.1n 0.1n 9.9n 20n)
rtog tog_s tog_l 1k
vpd pd_s 0 0
rpd pd_s pd_l 1k

* CLOCK GATING
xpdbuf pd pd_l vdd vss sg13g2_buf_1
xpdinv pd_b pd vdd vss sg13g2_inv_1
xphi1n phi1_n pd_b phi1 vdd vss sg13g2_nand2_1
xphi2n phi2_n pd_b phi2 vdd vss sg13g2_nand2_1
xphi1g phi1_g phi1_n vdd vss sg13g2_inv_1
xphi2g clk phi2_n vdd vss sg13g2_inv_2
xtogb tog tog_l vdd vss sg13g2_buf_1
xtogn tog_n tog vdd vss sg13g2_inv_1
xsa sa phi1_g tog vdd vss sg13g2_and2_1
xsb sb phi1_g tog_n vdd vss sg13g2_and2_1
xw_clk clk vss cparasitic c=10f
xw_sa sa vss cparasitic c=5f
xw_sb sb vss cparasitic c=5f

* CODE 1000000, ARMING OFF
vhigh high 0 {vdd}
vlow low 0 0
xc6 code6 high vdd vss sg13g2_buf_1
xc0 code_lo low vdd vss sg13g2_buf_1
xarm arm low vdd vss sg13g2_buf_1
xside side low vdd vss sg13g2_buf_1

* STAIRCASE
* The input moves between 7 and 8 ns of every clock, so each branch samples a settled level.
* Every checked step puts ga - gb at 0.26 mV (half an LSB at the input) plus or minus 1 mV, then 0.5 mV.
vin in_s 0 pwl(0 0.450000 37n 0.450000 38n 0.449260 47n 0.449260 48n 0.448000 
+ 57n 0.448000 58n 0.447260 67n 0.447260 68n 0.446000 77n 0.446000 78n 0.447260 
+ 87n 0.447260 88n 0.446000 97n 0.446000 98n 0.445260 107n 0.445260 108n 0.444000 
+ 117n 0.444000 118n 0.444760 127n 0.444760 128n 0.444000 137n 0.444000 138n 0.444760 
+ 147n 0.444760 148n 0.445000 157n 0.445000 158n 0.444760 167n 0.444760 168n 0.444000 
+ 177n 0.444000 178n 0.444760 187n 0.444760 188n 0.444000 197n 0.444000 198n 0.650000 
+ 237n 0.650000 238n 0.649260 247n 0.649260 248n 0.648000 257n 0.648000 258n 0.647260 
+ 267n 0.647260 268n 0.646000 277n 0.646000 278n 0.647260 287n 0.647260 288n 0.646000 
+ 297n 0.646000 298n 0.645260 307n 0.645260 308n 0.644000 317n 0.644000 318n 0.644760 
+ 327n 0.644760 328n 0.644000 337n 0.644000 338n 0.644760 347n 0.644760 348n 0.645000 
+ 357n 0.645000 358n 0.644760 367n 0.644760 368n 0.644000 377n 0.644000 378n 0.644760 
+ 387n 0.644760 388n 0.644000 397n 0.644000 398n 0.850000 437n 0.850000 438n 0.849260 
+ 447n 0.849260 448n 0.848000 457n 0.848000 458n 0.847260 467n 0.847260 468n 0.846000 
+ 477n 0.846000 478n 0.847260 487n 0.847260 488n 0.846000 497n 0.846000 498n 0.845260 
+ 507n 0.845260 508n 0.844000 517n 0.844000 518n 0.844760 527n 0.844760 528n 0.844000 
+ 537n 0.844000 538n 0.844760 547n 0.844760 548n 0.845000 557n 0.845000 558n 0.844760 
+ 567n 0.844760 568n 0.844000 577n 0.844000 578n 0.844760 587n 0.844760 588n 0.844000)
rina in_s ina 2k
rinb in_s inb 2k
xw_ina ina vss cparasitic c=15f
xw_inb inb vss cparasitic c=15f

* DEVICE UNDER TEST
xdelay ina inb ga gb da db ma mb sa sb vdd vss delay_line
xcore ga gb da db ma mb clk code6 code_lo code_lo code_lo code_lo code_lo code_lo arm side code_lo code_lo vbn dec pd vdd vss core
xdecn dec_n dec vdd vss sg13g2_inv_1

* Every node is held at t = 0 (both switches open), so the held nodes get a start point.
.nodeset v(vbn)=0.45 v(dec)=0 v(ga)=0.45 v(gb)=0.45
.option rshunt=1e12 reltol=1e-4

.control
set num_threads=1
save v(dec) v(clk) v(vdd)
tran 50p 600n

* DECISIONS
compose check values 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expect values 0 0 0 0 0 1 0 1 1 1 0 1 1 1 1 0 0 1 1 1 0 0 0 0 0 1 0 1 1 1 0 1 1 1 1 0 0 1 1 1 0 0 0 0 0 1 0 1 1 1 0 1 1 1 1 0 0 1 1 1
let half = v(vdd)[0]/2
let wrong_decisions = 0
let delay_ns = 0
let changes = 0
let previous = 0
let k = 0
while k < length(check)
  let t_read = k*10n + 9.4n
  let t_start = k*10n + 5n
  set t_read = "$&t_read"
  set t_start = "$&t_start"
  meas tran level find v(dec) at=$t_read
  let got = level gt half
  if check[k] gt 0
    if got ne expect[k]
      let wrong_decisions = wrong_decisions + 1
    end

    * delay, only where dec moves
    if got ne previous
      let changes = changes + 1
      let t_clk = -1
      let t_dec = -1
      meas tran t_clk when v(clk)=half rise=1 td=$t_start
      meas tran t_dec when v(dec)=half cross=1 td=$t_start
      let took = (t_dec - t_clk)*1e9
      if t_clk lt 0
        let took = 99
      end
      if t_dec lt 0
        let took = 99
      end
      if took gt 4
        let took = 99
      end
      if took gt delay_ns
        let delay_ns = took
      end
    end
  end
  let previous = got
  let k = k + 1
end

* A dec that never moves has no delay to measure, so it fails the row.
if changes eq 0
  let delay_ns = 99
end
print wrong_decisions
print delay_ns
.endc

.end
