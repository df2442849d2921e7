morpeak delay line and core, held samples against the buffered level at five levels

.include ../cells/bias.spice
.include ../cells/buffer.spice
.include ../cells/delay_line.spice
.include ../cells/gm_pair.spice
.include ../cells/sense_amp.spice
.include ../cells/trim_dac.spice
.include ../cells/core.spice

.param t0=500n
.param tl=150n

* SUPPLY AND POWER-DOWN
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd_s 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpd pd_s pd_l 1k
xpdbuf pd pd_l vdd vss sg13g2_buf_1

* LEVELS
* sh carries the shaper's 2 pF C2, so the follower's gate is as stiff at the switch edges as in the
* channel. Each level moves between 6 and 7 ns of a clock, while both branches hold.
vin in_s 0 pwl(0 0 {t0+6n} 0
+ {t0+7n} 0.04 {t0+tl+6n} 0.04
+ {t0+tl+7n} 0.1 {t0+2*tl+6n} 0.1
+ {t0+2*tl+7n} 0.2 {t0+3*tl+6n} 0.2
+ {t0+3*tl+7n} 0.3)
rin in_s sh 2k
xcsh sh vss cap_cmim w=36.5u l=36.5u

* FRONT END
xbias pd vbp vbn vdd vss bias
xbuffer sh buf vbp pd_b vdd vss buffer
xw_buf buf vss cparasitic c=30f

* REFERENCE BUFFER
* A second buffer on the same sh carries the wire load and no switch, so its output is the level
* that each branch should hold, without the kicks that the switches give buf.
xref_buffer sh buf_ref vbp pd_b vdd vss buffer
xref_wire buf_ref vss cparasitic c=30f

* CLOCKS
vphi1 phi1_s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 3.9n 10n)
rphi1 phi1_s phi1 500
vphi2 phi2_s 0 pulse(0 {vdd} 5.5n 0.1n 0.1n 3.9n 10n)
rphi2 phi2_s phi2 500
vtog tog_s 0 pulse({vdd} 0 9.7n 0.1n 0.1n 9.9n 20n)
rtog tog_s tog_l 1k

* CLOCK GATING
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

* DEVICE UNDER TEST
xdelay buf buf ga gb da db ma mb sa sb vdd vss delay_line
xcore ga gb da db ma mb clk code6 code_lo code_lo code_lo code_lo code_lo code_lo arm side code_lo code_lo vbn dec pd vdd vss core

* Both switches stay open while pd is high, so the held nodes get a start point.
.nodeset v(ga)=0 v(gb)=0
.option rshunt=1e12

.control
set num_threads=1
save v(ga) v(gb) v(buf_ref) v(vbn) v(vbp)
tran 50p 1100n

* HELD ERROR
* A level changes in clock 35 + 15*level. Every new sample moves the held branch by about a tenth
* of its own step, so the first ten clocks of a level are skipped and four clocks, two of each
* parity, are read. Clock k samples A when k is even and B when odd.
let held_pair = v(ga) - v(gb)
let held_error_mv = 0
let level = 0
while level < 5
  let clock = 0
  while clock < 4
    let k = 46 + 15*level + clock
    let t_read = k*10n + 9.4n
    let t_now = k*10n + 4.7n
    let t_before = k*10n - 5.3n
    set t_read = "$&t_read"
    set t_now = "$&t_now"
    set t_before = "$&t_before"
    meas tran held find held_pair at=$t_read
    meas tran ref_now find v(buf_ref) at=$t_now
    meas tran ref_before find v(buf_ref) at=$t_before
    let expected = ref_now - ref_before
    if k - 2*floor(k/2) gt 0
      let expected = ref_before - ref_now
    end
    let error = 1000*abs(held - expected)
    if error gt held_error_mv
      let held_error_mv = error
    end
    let clock = clock + 1
  end
  let level = level + 1
end

* COUPLING
* The first two samples of a new level move the held branch through the pair's gates, so that move
* is printed as a share of the sampling branch's own change.
let held_coupling_pct = 0
let level = 1
while level < 5
  let clock = 0
  while clock < 2
    let k = 36 + 15*level + clock
    let t_read = k*10n + 9.4n
    let t_before = k*10n - 0.6n
    set t_read = "$&t_read"
    set t_before = "$&t_before"
    meas tran ga_now find v(ga) at=$t_read
    meas tran ga_before find v(ga) at=$t_before
    meas tran gb_now find v(gb) at=$t_read
    meas tran gb_before find v(gb) at=$t_before
    let share = (gb_now - gb_before)/(ga_now - ga_before)
    if k - 2*floor(k/2) gt 0
      let share = (ga_now - ga_before)/(gb_now - gb_before)
    end
    if 100*abs(share) gt held_coupling_pct
      let held_coupling_pct = 100*abs(share)
    end
    let clock = clock + 1
  end
  let level = level + 1
end

* HELD STEP OF THE NEW SAMPLE
* What the sampling branch holds once its switch has opened, before the latch fires, against what it
* tracked just before, on two clocks of each branch at the baseline and at +300 mV. The latch waits for
* this step to settle, and its own kick reaches the held node through the pair once it fires.
let held_step_mv = 0
let level = 0
while level < 5
  let branch = 0
  while branch < 2
    let step_sum = 0
    let clock = 0
    while clock < 2
      let k = 46 + 15*level + branch + 2*clock
      let t_held = k*10n + 6n
      let t_tracked = k*10n + 4.4n
      set t_held = "$&t_held"
      set t_tracked = "$&t_tracked"
      if branch eq 0
        meas tran held_now find v(ga) at=$t_held
        meas tran tracked find v(ga) at=$t_tracked
      else
        meas tran held_now find v(gb) at=$t_held
        meas tran tracked find v(gb) at=$t_tracked
      end
      let step_sum = step_sum + held_now - tracked
      let clock = clock + 1
    end
    let step_mv = 1000*step_sum/2
    print level branch step_mv
    if abs(step_mv) gt held_step_mv
      let held_step_mv = abs(step_mv)
    end
    let branch = branch + 1
  end
  let level = level + 4
end

* BIAS DURING THE READS
meas tran vbn_start find v(vbn) at=450n
meas tran vbn_end find v(vbn) at=1095n
let bias_drift_pct = 100*abs(vbn_end - vbn_start)/vbn_end
print bias_drift_pct
print held_error_mv
print held_coupling_pct
print held_step_mv
.endc

.end
