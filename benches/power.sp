* bolift power bench, bo_dff_nclk shift registers behind bo_clkinv_rvs_4 against full-swing and kit rows

.param vdd=1.2
.param mhz=200
.param period={1e-6/mhz}
.param activity=0.1

* One row of the rated 65 fF: 16 bo_dff_nclk clock pins (2.17 fF each in the
* typical Liberty) and 30.3 fF of wire. The kit row keeps the same wire.
.param cwire=30.3f

* The input stays high for half cycles and low for as many, so every stage
* sees one data change every half cycles, which makes exactly 1 (activity
* 0.10) or 5 (0.50) in any ten measured cycles. pattern_bit(n) is the bit
* that a row's feeding flip-flop takes at rising edge n, and stage k holds
* pattern_bit(n - k) after that edge.
.param half={floor(1/activity + 0.5)}
.func pattern_bit(n) {1 - floor((n - 2)/half) + 2*floor((n - 2)/(2*half))}

* KLU takes about a seventh off the run time. On this deck at tt, 200 MHz
* and activity 0.10 it gave the same figures to six digits as the default
* solver.
.option klu

vdd vdd 0 {vdd}
vdd_rvs vdd_rvs 0 {vdd}
vdd_fvs vdd_fvs 0 {vdd}
vdd_kit vdd_kit 0 {vdd}
vdd_system vdd_system 0 {vdd}
vrx_rvs vrx_rvs 0 {vdd}
vrx_fvs vrx_fvs 0 {vdd}
vrx_kit vrx_kit 0 {vdd}
vrx_system vrx_system 0 {vdd}

* Rising edge n of the clock source starts at n - 1/2 periods. The pattern
* turns at the falling edges, so pattern_bit(1) is 0 and pattern_bit(2) is 1.
vclk clk 0 pulse(0 {vdd} {period/2} 50p 50p {period/2 - 50p} {period})
vpattern pattern 0 pulse(0 {vdd} {period} 50p 50p {half*period - 50p} {2*half*period})

* full-swing predrivers, one for every row
xdrv_rvs clk a_rvs vdd 0 bo_clkinv_fvs_4
xdrv_fvs clk a_fvs vdd 0 bo_clkinv_fvs_4
xdrv_kit clk a_kit vdd 0 bo_clkinv_fvs_4
xdrv_system clk a_system vdd 0 bo_clkinv_fvs_4

* Inverters under test, each into its own row. The kit orders its ports Y A.
* The kit row has bo_dff_nclk behind sg13g2_inv_4, and the system row has
* the kit's smallest flip-flop, sg13g2_dfrbpq_1, behind it.
xrvs a_rvs y_rvs vdd_rvs 0 bo_clkinv_rvs_4
xfvs a_fvs y_fvs vdd_fvs 0 bo_clkinv_fvs_4
xkit y_kit a_kit vdd_kit 0 sg13g2_inv_4
xsystem y_system a_system vdd_system 0 sg13g2_inv_4
xrow_rvs y_rvs a_rvs pattern vrx_rvs vdd bo_row
xrow_fvs y_fvs a_fvs pattern vrx_fvs vdd bo_row
xrow_kit y_kit a_kit pattern vrx_kit vdd bo_row
xrow_system y_system a_system pattern vrx_system vdd kit_row

* preload
* Every flip-flop starts as if the pattern had always been shifting in, so
* stage k holds pattern_bit(-k) and sees pattern_bit(1 - k) on D. Only these
* two subcircuits name nodes inside a cell. In bo_dff_nclk QN holds the
* state, and SB (RB) is low only where the last edge pulled it down and D
* is still 1 (0). In sg13g2_dfrbpq_1 the slave latch is net5 (Q) and net2.
.subckt bo_stage d clk q supply k=1
xflop d clk q supply 0 bo_dff_nclk
.ic v(xflop.qn)={vdd*(1 - pattern_bit(-k))}
+ v(xflop.sb)={vdd*(1 - pattern_bit(-k)*pattern_bit(1 - k))}
+ v(xflop.rb)={vdd*(1 - (1 - pattern_bit(-k))*(1 - pattern_bit(1 - k)))}
.ends

.subckt kit_stage d clk q supply k=1
xflop q clk d supply supply 0 sg13g2_dfrbpq_1
.ic v(xflop.net5)={vdd*pattern_bit(-k)} v(xflop.net2)={vdd*(1 - pattern_bit(-k))}
.ends

* Rows. Stage 0 is the kit flip-flop that feeds stage 1. It is clocked from
* the row's full-swing clock through a kit inverter, and it and its inverter
* sit on the common supply.
.subckt bo_row clock full pattern supply common
xfeedclock feedclock full common 0 sg13g2_inv_1
xs0 pattern feedclock q0 common kit_stage k=0
xs1 q0 clock q1 supply bo_stage k=1
xs2 q1 clock q2 supply bo_stage k=2
xs3 q2 clock q3 supply bo_stage k=3
xs4 q3 clock q4 supply bo_stage k=4
xs5 q4 clock q5 supply bo_stage k=5
xs6 q5 clock q6 supply bo_stage k=6
xs7 q6 clock q7 supply bo_stage k=7
xs8 q7 clock q8 supply bo_stage k=8
xs9 q8 clock q9 supply bo_stage k=9
xs10 q9 clock q10 supply bo_stage k=10
xs11 q10 clock q11 supply bo_stage k=11
xs12 q11 clock q12 supply bo_stage k=12
xs13 q12 clock q13 supply bo_stage k=13
xs14 q13 clock q14 supply bo_stage k=14
xs15 q14 clock q15 supply bo_stage k=15
xs16 q15 clock q16 supply bo_stage k=16
cwire clock 0 {cwire}
.ends

.subckt kit_row clock full pattern supply common
xfeedclock feedclock full common 0 sg13g2_inv_1
xs0 pattern feedclock q0 common kit_stage k=0
xs1 q0 clock q1 supply kit_stage k=1
xs2 q1 clock q2 supply kit_stage k=2
xs3 q2 clock q3 supply kit_stage k=3
xs4 q3 clock q4 supply kit_stage k=4
xs5 q4 clock q5 supply kit_stage k=5
xs6 q5 clock q6 supply kit_stage k=6
xs7 q6 clock q7 supply kit_stage k=7
xs8 q7 clock q8 supply kit_stage k=8
xs9 q8 clock q9 supply kit_stage k=9
xs10 q9 clock q10 supply kit_stage k=10
xs11 q10 clock q11 supply kit_stage k=11
xs12 q11 clock q12 supply kit_stage k=12
xs13 q12 clock q13 supply kit_stage k=13
xs14 q13 clock q14 supply kit_stage k=14
xs15 q14 clock q15 supply kit_stage k=15
xs16 q15 clock q16 supply kit_stage k=16
cwire clock 0 {cwire}
.ends

* Supply charge is integrated by the simulator on 1 pF, 1 V per pC, for the
* inverter under test and for its 16 flip-flops. The meas integral of i(vdd)
* over the saved points came out 3% low at 50 MHz against a run with 16
* times finer steps.
fcharge_rvs 0 charge_rvs vdd_rvs -1
fcharge_fvs 0 charge_fvs vdd_fvs -1
fcharge_kit 0 charge_kit vdd_kit -1
fcharge_system 0 charge_system vdd_system -1
frx_rvs 0 rx_rvs vrx_rvs -1
frx_fvs 0 rx_fvs vrx_fvs -1
frx_kit 0 rx_kit vrx_kit -1
frx_system 0 rx_system vrx_system -1
cq_rvs charge_rvs 0 1p
cq_fvs charge_fvs 0 1p
cq_kit charge_kit 0 1p
cq_system charge_system 0 1p
cr_rvs rx_rvs 0 1p
cr_fvs rx_fvs 0 1p
cr_kit rx_kit 0 1p
cr_system rx_system 0 1p
rq_rvs charge_rvs 0 1T
rq_fvs charge_fvs 0 1T
rq_kit charge_kit 0 1T
rq_system charge_system 0 1T
rr_rvs rx_rvs 0 1T
rr_fvs rx_fvs 0 1T
rr_kit rx_kit 0 1T
rr_system rx_system 0 1T
.ic v(charge_rvs)=0 v(charge_fvs)=0 v(charge_kit)=0 v(charge_system)=0
.ic v(rx_rvs)=0 v(rx_fvs)=0 v(rx_kit)=0 v(rx_system)=0

.csparam supply={vdd}
.csparam cycle={period}
.csparam half_cycles={half}
.csparam stated={activity}

.control
set num_threads=1

* Sample n is taken a tenth of a period before rising edge n of the source.
* Edges 1 to 3 settle the clock levels, and the ten measured cycles run from
* sample 4 to sample 14. One settling cycle gave energies within about 0.1%
* of these (tt, 200 MHz, activity 0.10). expected_bit repeats pattern_bit,
* which the control language cannot call.
define sample_time(n) (n - 0.5)*cycle - cycle/10
define expected_bit(n, h) 1 - floor((n - 2)/h) + 2*floor((n - 2)/(2*h))
let opening = 4
let measured = 10
let closing = opening + measured
let stages = 16
let threshold = supply/2
let t_from = sample_time(opening)
let t_to = sample_time(closing)
let stop = (closing - 0.5)*cycle
let most = cycle/50

* both activities' figures, for the energy of one data change
let slot = 0
foreach row rvs fvs kit system
  let receivers_kept_{$row} = vector(2)
  let changes_kept_{$row} = vector(2)
end

foreach percent 10 50
  alterparam activity=$percent/100
  reset
  save v(clk)
  foreach row rvs fvs kit system
    save v(charge_{$row}) v(rx_{$row})
    foreach stage 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      save v(xrow_{$row}.q{$stage})
    end
  end
  tran 1p $&stop 0 $&most

  * preload
  * A run whose registers did not start from the pattern stops here with a
  * failed measure, so that none of its figures is judged.
  let preload_wrong = 0
  let when = sample_time(1)
  foreach row rvs fvs kit system
    foreach stage 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      meas tran level find v(xrow_{$row}.q{$stage}) at=$&when
      let preload_wrong = preload_wrong + ((level gt threshold) ne expected_bit(-$stage, half_cycles))
    end
  end
  if preload_wrong > 0
    echo the preload did not take in $&preload_wrong flip-flops
    meas tran preload_failed when v(clk)=-1
    let preload_wrong = preload_failed
  end

  foreach row rvs fvs kit system
    * data changes at D of stages 1 to 16, the Q of stages 0 to 15
    let changes_{$row} = 0
    foreach stage 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran level find v(xrow_{$row}.q{$stage}) at=$&t_from
      let before = level gt threshold
      let sample = opening + 1
      while sample <= closing
        let when = sample_time(sample)
        meas tran level find v(xrow_{$row}.q{$stage}) at=$&when
        let after = level gt threshold
        let changes_{$row} = changes_{$row} + (after ne before)
        let before = after
        let sample = sample + 1
      end
    end
    let activity_{$row} = changes_{$row}/(stages*measured)

    * last stage against the bit taken 16 edges earlier by the feed
    let wrong_{$row} = 0
    let sample = opening + 1
    while sample <= closing
      let when = sample_time(sample)
      meas tran level find v(xrow_{$row}.q16) at=$&when
      let wrong_{$row} = wrong_{$row} + ((level gt threshold) ne expected_bit(sample - 17, half_cycles))
      let sample = sample + 1
    end

    * energy per cycle of the inverter and its 16 flip-flops
    meas tran q_from find v(charge_{$row}) at=$&t_from
    meas tran q_to find v(charge_{$row}) at=$&t_to
    meas tran r_from find v(rx_{$row}) at=$&t_from
    meas tran r_to find v(rx_{$row}) at=$&t_to
    let driver_{$row} = (q_to - q_from)*1p*supply/measured
    let receivers_{$row} = (r_to - r_from)*1p*supply/measured
    let energy_{$row} = driver_{$row} + receivers_{$row}
    let receivers_kept_{$row}[slot] = receivers_{$row}
    let changes_kept_{$row}[slot] = changes_{$row}
  end

  let energy_ratio = energy_rvs/energy_fvs
  let kit_ratio = energy_rvs/energy_kit
  let system_ratio = energy_rvs/energy_system
  echo energy_ratio = $&energy_ratio
  echo kit_ratio = $&kit_ratio
  echo system_ratio = $&system_ratio
  foreach row rvs fvs kit system
    let ratio = activity_{$row}/stated
    echo activity_ratio = $&ratio
    let count = wrong_{$row}
    echo wrong_bits = $&count
  end
  foreach row rvs fvs kit system
    let reached = activity_{$row}
    echo activity_{$row}_{$percent}pct = $&reached
    let femto = energy_{$row}*1e15
    echo energy_{$row}_{$percent}pct_fj = $&femto
    let femto = receivers_{$row}*1e15
    echo receivers_{$row}_{$percent}pct_fj = $&femto
  end
  let slot = slot + 1
end

* receiver energy of one data change at a D pin, from the two activities
foreach row rvs fvs kit system
  let femto = (receivers_kept_{$row}[1] - receivers_kept_{$row}[0])*measured*1e15/(changes_kept_{$row}[1] - changes_kept_{$row}[0])
  echo change_energy_{$row}_fj = $&femto
end
.endc

.end
