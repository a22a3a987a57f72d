* bolift swing bench, bo_clkinv_rvs_4 behind a full-swing driver

.param vdd=1.2
.param cload=65f
.param cmax=200f
.param wfoot=0.74u lfoot=0.13u

* first input edge of the clocked and of the resting copies
.param tclk=0.5n trest=2u

vdd vdd 0 {vdd}

* threshold device, the size of one MN2 leg
xfoot foot_d foot_g 0 0 sg13_lv_nmos w={wfoot} l={lfoot}
vfoot_g foot_g 0 0
vfoot_d foot_d 0 50m

* 200 MHz at the rated load and at max_capacitance
vclk_200 clk_200 0 pulse({vdd} 0 {tclk} 50p 50p 2.45n 5n)
xdrv_200 clk_200 a_200 vdd 0 bo_clkinv_fvs_4
xdut_200 a_200 y_200 vdd 0 bo_clkinv_rvs_4
cl_200 y_200 0 {cload}
vclk_max clk_max 0 pulse({vdd} 0 {tclk} 50p 50p 2.45n 5n)
xdrv_max clk_max a_max vdd 0 bo_clkinv_fvs_4
xdut_max a_max y_max vdd 0 bo_clkinv_rvs_4
cl_max y_max 0 {cmax}

* other clock frequencies at the rated load
vclk_50 clk_50 0 pulse({vdd} 0 {tclk} 50p 50p 9.95n 20n)
xdrv_50 clk_50 a_50 vdd 0 bo_clkinv_fvs_4
xdut_50 a_50 y_50 vdd 0 bo_clkinv_rvs_4
cl_50 y_50 0 {cload}
vclk_100 clk_100 0 pulse({vdd} 0 {tclk} 50p 50p 4.95n 10n)
xdrv_100 clk_100 a_100 vdd 0 bo_clkinv_fvs_4
xdut_100 a_100 y_100 vdd 0 bo_clkinv_rvs_4
cl_100 y_100 0 {cload}
vclk_400 clk_400 0 pulse({vdd} 0 {tclk} 50p 50p 1.2n 2.5n)
xdrv_400 clk_400 a_400 vdd 0 bo_clkinv_fvs_4
xdut_400 a_400 y_400 vdd 0 bo_clkinv_rvs_4
cl_400 y_400 0 {cload}

* one long low phase at the rated load
vclk_rest clk_rest 0 pulse({vdd} 0 {trest} 50p 50p 2u 4u)
xdrv_rest clk_rest a_rest vdd 0 bo_clkinv_fvs_4
xdut_rest a_rest y_rest vdd 0 bo_clkinv_rvs_4
cl_rest y_rest 0 {cload}

.csparam supply={vdd}
.csparam half={vdd/2}
.csparam leave_low={0.01*vdd}
.csparam leave_high={0.99*vdd}
.csparam icc={100n*wfoot/lfoot}

.control
set num_threads=1

* constant-current threshold
dc vfoot_g 0.2 0.8 1m
let drain = -i(vfoot_d)
meas dc vth_v when drain=$&icc
set vth = $&vth_v

* Each level is the mean of Y over the last 10% of its phase, in the third
* cycle. Phases run between the source's crossings at half the supply, and the
* windows end where the source starts its next edge. The driver's Miller kick
* on A couples about 5 mV onto Y within 20 ps of that point.
tran 1p 62n 0 10p
foreach copy 200 max 50 100 400
  meas tran t_on when v(clk_{$copy})=$&half fall=3
  meas tran t_off when v(clk_{$copy})=$&half rise=3
  meas tran t_next when v(clk_{$copy})=$&half fall=4
  meas tran low_to when v(clk_{$copy})=$&leave_low rise=3
  meas tran high_to when v(clk_{$copy})=$&leave_high fall=4
  let low_from = low_to - 0.1*(t_off - t_on)
  let high_from = high_to - 0.1*(t_next - t_off)
  meas tran low avg v(y_{$copy}) from=$&low_from to=$&low_to
  meas tran high avg v(y_{$copy}) from=$&high_from to=$&high_to

  * band rows at the rated load and at max_capacitance
  strcmp rated $copy 200
  strcmp heavy $copy max
  if $rated = 0 or $heavy = 0
    let margin_lo = low - ($vth - 0.15)
    let margin_hi = ($vth + 0.05) - low
    let margin_high = high - ($&supply - 0.05)
    echo low_margin_lo_v = $&margin_lo
    echo low_margin_hi_v = $&margin_hi
    echo high_margin_v = $&margin_high
  end
  if $heavy = 0
    echo low_max_v = $&low
  else
    echo low_{$copy}mhz_v = $&low
  end
  unlet t_on t_off t_next low_to high_to low_from high_from low high
end

* resting level, with every clock held high
alterparam tclk=2u
alterparam trest=0.5n
reset
tran 1n 1.01u
meas tran t_on when v(clk_rest)=$&half fall=1
let rest_from = t_on + 0.9u
let rest_to = t_on + 1u
meas tran rest_v avg v(y_rest) from=$&rest_from to=$&rest_to
.endc

.end
