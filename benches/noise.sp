* bolift noise bench, bo_dff_nclk at the far end of a spine row behind bo_clkinv_rvs_4

.param vdd=1.2
.param cload=65f
.param cmax=200f
.param cpin=1.8f
.param couple=0.2
.param period=5n tclk=0.5n
.param early=0.6n late=0.5n
.param bisections=7

* aggressor kicks in volts on the clock, one for each row and test phase
.param kick_rated_1=0 kick_rated_2=0 kick_rated_3=0 kick_rated_4=0
.param kick_max_1=0 kick_max_2=0 kick_max_3=0 kick_max_4=0

* Half a spine row: the RVS inverter, 125 um of Metal2 (0.103 ohm/sq, 0.2 um wide)
* in four sections, six receivers along it and the two under test at the far end.
* The wire capacitance is what is left of the load after the row's clock pins,
* and a share of it (couple) goes to the aggressor in place of ground.
.subckt noise_row in y d_noise d_idle q_noise q_idle vdd vdd_noise vdd_idle aggr cground=20f ccouple=10f
xdrv in a vdd 0 bo_clkinv_fvs_4
xrvs a w0 vdd 0 bo_clkinv_rvs_4
r1 w0 w1 16
r2 w1 w2 16
r3 w2 w3 16
r4 w3 y 16
c1 w1 0 {cground/4}
c2 w2 0 {cground/4}
c3 w3 0 {cground/4}
c4 y 0 {cground/4}
cc y aggr {ccouple}
xl1 d_noise w1 l1 vdd 0 bo_dff_nclk
xl2 d_idle w1 l2 vdd 0 bo_dff_nclk
xl3 d_noise w2 l3 vdd 0 bo_dff_nclk
xl4 d_idle w2 l4 vdd 0 bo_dff_nclk
xl5 d_noise w3 l5 vdd 0 bo_dff_nclk
xl6 d_idle y l6 vdd 0 bo_dff_nclk
xnoise d_noise y q_noise vdd_noise 0 bo_dff_nclk
xidle d_idle y q_idle vdd_idle 0 bo_dff_nclk
.ends

vdd vdd 0 {vdd}
vdd_noise_rated vdd_noise_rated 0 {vdd}
vdd_idle_rated vdd_idle_rated 0 {vdd}
vdd_noise_max vdd_noise_max 0 {vdd}
vdd_idle_max vdd_idle_max 0 {vdd}

* 200 MHz clock, low phases 0 to 4, phase 0 for settling
vclk clk 0 pulse({vdd} 0 {tclk} 50p 50p {period/2 - 50p} {period})

* Data changes 1 ns after the clock source rises. The noise receivers' data
* turns over every cycle from phase 1, so D is opposite to Q with Q = 0, 1, 0, 1
* in phases 1 to 4. The idle receivers see D0 Q0, D1 Q0, D1 Q1 and D0 Q1.
vd_noise d_noise 0 pulse(0 {vdd} {tclk + 0.5*period + 1n} 40p 40p {period - 40p} {2*period})
vd_idle d_idle 0 pulse(0 {vdd} {tclk + 1.5*period + 1n} 40p 40p {2*period - 40p} {4*period})

* A ninth receiver at the far end of the rated row sees the idle data with a
* glitch from 0.5 to 1.0 ns into every low phase. Its current is reported, not
* judged, because the specification names the four states and not their history.
vglitch glitch 0 pulse(0 {vdd} {tclk + 0.5n} 40p 40p {0.5n - 40p} {period})
bd_glitch d_glitch 0 v = v(d_idle) + v(glitch) - 2*v(d_idle)*v(glitch)/{vdd}
vdd_glitch vdd_glitch 0 {vdd}
xglitch d_glitch y_rated q_glitch vdd_glitch 0 bo_dff_nclk

xrated clk y_rated d_noise d_idle q_noise_rated q_idle_rated vdd vdd_noise_rated vdd_idle_rated aggr_rated
+ noise_row cground={(1 - couple)*cload - 9*cpin} ccouple={couple*cload}
xmax clk y_max d_noise d_idle q_noise_max q_idle_max vdd vdd_noise_max vdd_idle_max aggr_max
+ noise_row cground={(1 - couple)*cmax - 8*cpin} ccouple={couple*cmax}

* Aggressor steps, early in phases 1 and 2 and late in 3 and 4. Each one
* returns over 1 ns in the middle of the following high phase, where the
* driver's PMOS holds the clock up.
vaggr_rated aggr_rated 0 pwl(
+ 0 0
+ {tclk + 1*period + early} 0 {tclk + 1*period + early + 50p} {kick_rated_1/couple}
+ {tclk + 1.5*period + 1n} {kick_rated_1/couple} {tclk + 1.5*period + 2n} 0
+ {tclk + 2*period + early} 0 {tclk + 2*period + early + 50p} {kick_rated_2/couple}
+ {tclk + 2.5*period + 1n} {kick_rated_2/couple} {tclk + 2.5*period + 2n} 0
+ {tclk + 3.5*period - late} 0 {tclk + 3.5*period - late + 50p} {kick_rated_3/couple}
+ {tclk + 3.5*period + 1n} {kick_rated_3/couple} {tclk + 3.5*period + 2n} 0
+ {tclk + 4.5*period - late} 0 {tclk + 4.5*period - late + 50p} {kick_rated_4/couple}
+ {tclk + 4.5*period + 1n} {kick_rated_4/couple} {tclk + 4.5*period + 2n} 0)
vaggr_max aggr_max 0 pwl(
+ 0 0
+ {tclk + 1*period + early} 0 {tclk + 1*period + early + 50p} {kick_max_1/couple}
+ {tclk + 1.5*period + 1n} {kick_max_1/couple} {tclk + 1.5*period + 2n} 0
+ {tclk + 2*period + early} 0 {tclk + 2*period + early + 50p} {kick_max_2/couple}
+ {tclk + 2.5*period + 1n} {kick_max_2/couple} {tclk + 2.5*period + 2n} 0
+ {tclk + 3.5*period - late} 0 {tclk + 3.5*period - late + 50p} {kick_max_3/couple}
+ {tclk + 3.5*period + 1n} {kick_max_3/couple} {tclk + 3.5*period + 2n} 0
+ {tclk + 4.5*period - late} 0 {tclk + 4.5*period - late + 50p} {kick_max_4/couple}
+ {tclk + 4.5*period + 1n} {kick_max_4/couple} {tclk + 4.5*period + 2n} 0)

.csparam supply={vdd}
.csparam first={tclk}
.csparam cycle={period}
.csparam early_s={early}
.csparam late_s={late}
.csparam bisections={bisections}

.control
set num_threads=1

* Each test phase ends where the clock source starts to rise, and Q is read
* there, before the driver has moved the clock. A kick holds if Q is within
* 10% of the supply of its stored value. The search stops at a kick of 0.75 VDD,
* which takes the clock from its low level to about the supply, so a case that
* holds there reports the peak of that kick.
let stop = first + 4.5*cycle + 50p
let top = 0.75*supply
let tolerance = 0.1*supply

* bisection state and idle currents, kept in the const plot
foreach row rated max
  foreach phase 1 2 3 4
    let good_{$row}_{$phase} = 0
    let bad_{$row}_{$phase} = top
    let margin_{$row}_{$phase} = 0
    let idle_{$row}_{$phase} = 0
  end
end
foreach phase 1 2 3 4
  let glitch_{$phase} = 0
end
let stored = 1
let working = 1
let step = 0

* no kick: idle current and function
tran 10p $&stop 0 50p
foreach row rated max
  foreach phase 1 2 3 4
    let to = first + ($phase + 0.5)*cycle
    let from = to - 0.05*cycle
    let noise_q = 1 - 2*($phase/2 - floor($phase/2))
    let idle_q = floor(($phase - 1)/2)
    meas tran idle avg i(vdd_idle_{$row}) from=$&from to=$&to
    meas tran level avg v(y_{$row}) from=$&from to=$&to
    meas tran q_noise find v(q_noise_{$row}) at=$&to
    meas tran q_idle find v(q_idle_{$row}) at=$&to
    let idle_{$row}_{$phase} = -idle*1e9
    if abs(q_noise - noise_q*supply) > tolerance
      echo "noise receiver, $row load, phase $phase: Q = $&q_noise with no kick"
      let working = 0
    end
    if abs(q_idle - idle_q*supply) > tolerance
      echo "idle receiver, $row load, phase $phase: Q = $&q_idle, it did not store its data"
      let stored = 0
    end
    if $phase = 2
      echo clock_low_{$row}_v = $&level
    end
    unlet to from noise_q idle_q idle level q_noise q_idle
  end
end
foreach phase 1 2 3 4
  let to = first + ($phase + 0.5)*cycle
  let from = to - 0.05*cycle
  let idle_q = floor(($phase - 1)/2)
  meas tran idle avg i(vdd_glitch) from=$&from to=$&to
  meas tran q_idle find v(q_glitch) at=$&to
  let glitch_{$phase} = -idle*1e9
  if abs(q_idle - idle_q*supply) > tolerance
    echo "glitch receiver, rated load, phase $phase: Q = $&q_idle, it did not store its data"
    let stored = 0
  end
  unlet to from idle_q idle q_idle
end

* Idle currents in phases 1 to 4, rated load first. They are left out when an
* idle receiver failed to store its data, because then the states are not the
* ones named.
if stored
  foreach row rated max
    foreach phase 1 2 3 4
      if $phase = 1
        set state = d0q0
      end
      if $phase = 2
        set state = d1q0
      end
      if $phase = 3
        set state = d1q1
      end
      if $phase = 4
        set state = d0q1
      end
      let nano = idle_{$row}_{$phase}
      strcmp rated $row rated
      if $rated = 0
        echo idle_na = $&nano
        echo idle_{$state}_na = $&nano
        let nano = glitch_{$phase}
        echo idle_glitch_{$state}_na = $&nano
      else
        echo idle_max_{$state}_na = $&nano
      end
    end
  end
end

* Kicks raised by bisection, every case at once. A noise receiver that failed
* without a kick leaves every margin at zero.
if working = 0
  echo "no search, a noise receiver did not hold its data"
  let step = bisections
end
while step < bisections
  foreach row rated max
    foreach phase 1 2 3 4
      let kick = (good_{$row}_{$phase} + bad_{$row}_{$phase})/2
      alterparam kick_{$row}_{$phase} = $&kick
    end
  end
  reset
  tran 10p $&stop 0 50p
  foreach row rated max
    foreach phase 1 2 3 4
      let kick = (good_{$row}_{$phase} + bad_{$row}_{$phase})/2
      let to = first + ($phase + 0.5)*cycle
      if $phase < 3
        let hit = first + $phase*cycle + early_s
      else
        let hit = to - late_s
      end
      let noise_q = 1 - 2*($phase/2 - floor($phase/2))
      meas tran level find v(y_{$row}) at=$&hit
      meas tran peak max v(y_{$row}) from=$&hit to=$&to
      meas tran q_noise find v(q_noise_{$row}) at=$&to
      if abs(q_noise - noise_q*supply) < tolerance
        let good_{$row}_{$phase} = kick
        let margin_{$row}_{$phase} = peak - level
      else
        let bad_{$row}_{$phase} = kick
      end
      unlet kick to hit noise_q level peak q_noise
    end
  end
  setplot const
  let step = step + 1
end

* largest clock peak above the low level at which Q held, every case
foreach row rated max
  foreach phase 1 2 3 4
    if $phase = 1
      set case = q0_early
    end
    if $phase = 2
      set case = q1_early
    end
    if $phase = 3
      set case = q0_late
    end
    if $phase = 4
      set case = q1_late
    end
    let margin = margin_{$row}_{$phase}
    let kick = good_{$row}_{$phase}
    echo margin_v = $&margin
    echo margin_{$row}_{$case}_v = $&margin
    echo kick_{$row}_{$case}_v = $&kick
  end
end
.endc

.end
