* bolift clock-high bench, bo_dff_nclk with its clock stopped high behind bo_clkinv_rvs_4

.param vdd=1.2
.param cload=65f
.param cpin=1.8f
.param period=5n
.param edge=7.5n
.param late=1n
.param high=1u
.param window=100n

vdd vdd 0 {vdd}
vdd_d0q0 vdd_d0q0 0 {vdd}
vdd_d1q0 vdd_d1q0 0 {vdd}
vdd_d1q1 vdd_d1q1 0 {vdd}
vdd_d0q1 vdd_d0q1 0 {vdd}

* One 200 MHz cycle first, so every receiver's Q moves at the edge under test.
* The clock source then rises at edge and stays high.
vclk clk 0 pwl(0 0 {edge - period} 0 {edge - period + 50p} {vdd}
+ {edge - period/2} {vdd} {edge - period/2 + 50p} 0 {edge} 0 {edge + 50p} {vdd})

* driver into its rated load, four clock pins and the rest as wire
xdrv clk a vdd 0 bo_clkinv_fvs_4
xrvs a y vdd 0 bo_clkinv_rvs_4
cwire y 0 {cload - 4*cpin}

* Each receiver first stores the opposite of its state's Q, takes that Q at
* edge, and sees its state's D from late after edge on. D turns 1 ns after the
* source rather than 0.3 ns, because at 0.3 ns the extracted receiver took the
* new D (its Liberty hold is 0.26 ns at tt and 0.40 ns at ss at a 96.6 ps slew).
* The current at the end of the phase does not depend on when D turned.
vd_d0q0 d_d0q0 0 pwl(0 {vdd} {edge - period/4} {vdd} {edge - period/4 + 40p} 0)
vd_d1q0 d_d1q0 0 pwl(0 {vdd} {edge - period/4} {vdd} {edge - period/4 + 40p} 0
+ {edge + late} 0 {edge + late + 40p} {vdd})
vd_d1q1 d_d1q1 0 pwl(0 0 {edge - period/4} 0 {edge - period/4 + 40p} {vdd})
vd_d0q1 d_d0q1 0 pwl(0 0 {edge - period/4} 0 {edge - period/4 + 40p} {vdd}
+ {edge + late} {vdd} {edge + late + 40p} 0)

xd0q0 d_d0q0 y q_d0q0 vdd_d0q0 0 bo_dff_nclk
xd1q0 d_d1q0 y q_d1q0 vdd_d1q0 0 bo_dff_nclk
xd1q1 d_d1q1 y q_d1q1 vdd_d1q1 0 bo_dff_nclk
xd0q1 d_d0q1 y q_d0q1 vdd_d0q1 0 bo_dff_nclk

.csparam supply={vdd}
.csparam rise={edge}
.csparam change={late}
.csparam stop={edge + high}
.csparam start={edge + high - window}

.control
set num_threads=1

* The step is capped at 1 ns because the flat part of the phase needs no fine
* steps. A run capped at 50 ps gave the same contest currents to 0.1 nA for
* 14 times the CPU.
tran 10p $&stop 0 1n

* the clock as the receivers see it
let half = supply/2
meas tran clock_edge when v(y)=$&half rise=last
meas tran clock_least min v(y) from=$&start to=$&stop
let after = (rise + change - clock_edge)*1e9
echo supply_v = $&supply
echo clock_least_v = $&clock_least
echo data_after_clock_ns = $&after

* Q before the edge and at the end of the phase, and the supply current over
* the last part of the phase
foreach state d0q0 d1q0 d1q1 d0q1
  meas tran before find v(q_{$state}) at=$&rise
  meas tran current avg i(vdd_{$state}) from=$&start to=$&stop
  meas tran q find v(q_{$state}) at=$&stop
  let nano = -current*1e9
  echo q_before_{$state}_v = $&before
  echo current_{$state}_na = $&nano
  echo q_{$state}_v = $&q
  unlet before current q nano
end
.endc

.end
