* bolift power bench, energy per cycle of bo_clkinv_rvs_4 against full-swing inverters

.param vdd=1.2
.param cload=65f
.param period=5n

vdd vdd 0 {vdd}
vdd_rvs vdd_rvs 0 {vdd}
vdd_fvs vdd_fvs 0 {vdd}
vdd_kit vdd_kit 0 {vdd}

* one clock, and a full-swing driver of its own for every inverter
vclk clk 0 pulse({vdd} 0 0.5n 50p 50p {period/2 - 50p} {period})
xdrv_rvs clk a_rvs vdd 0 bo_clkinv_fvs_4
xdrv_fvs clk a_fvs vdd 0 bo_clkinv_fvs_4
xdrv_kit clk a_kit vdd 0 bo_clkinv_fvs_4

* Inverters under test, each into the rated load. The load is a plain
* capacitor until bo_dff_nclk exists. The kit orders its ports Y A.
xrvs a_rvs y_rvs vdd_rvs 0 bo_clkinv_rvs_4
xfvs a_fvs y_fvs vdd_fvs 0 bo_clkinv_fvs_4
xkit y_kit a_kit vdd_kit 0 sg13g2_inv_4
cl_rvs y_rvs 0 {cload}
cl_fvs y_fvs 0 {cload}
cl_kit y_kit 0 {cload}

* Supply charge is integrated by the simulator on 1 pF, 1 V per pC. The meas
* integral of i(vdd) over the saved points came out 3% low at 50 MHz against
* a run with 16 times finer steps.
fcharge_rvs 0 charge_rvs vdd_rvs -1
fcharge_fvs 0 charge_fvs vdd_fvs -1
fcharge_kit 0 charge_kit vdd_kit -1
cq_rvs charge_rvs 0 1p
cq_fvs charge_fvs 0 1p
cq_kit charge_kit 0 1p
rq_rvs charge_rvs 0 1T
rq_fvs charge_fvs 0 1T
rq_kit charge_kit 0 1T
.ic v(charge_rvs)=0 v(charge_fvs)=0 v(charge_kit)=0

.csparam supply={vdd}
.csparam half={vdd/2}

.control
set num_threads=1

* ten cycles after three of settling, each from one clock fall to the next
foreach mhz 200 50
  let cycle = 1e-6/$mhz
  let stop = 13.5*cycle + 1n
  let most = cycle/250
  alterparam period=$&cycle
  reset
  tran 1p $&stop 0 $&most
  meas tran t_from when v(clk)=$&half fall=4
  meas tran t_to when v(clk)=$&half fall=14
  foreach cell rvs fvs kit
    meas tran q_from find v(charge_{$cell}) at=$&t_from
    meas tran q_to find v(charge_{$cell}) at=$&t_to
    let energy_{$cell} = (q_to - q_from)*1p*$&supply/10
    unlet q_from q_to
  end
  let energy_ratio = energy_rvs/energy_fvs
  let kit_ratio = energy_rvs/energy_kit
  echo energy_ratio = $&energy_ratio
  echo kit_ratio = $&kit_ratio
  foreach cell rvs fvs kit
    let femto = energy_{$cell}*1e15
    echo energy_{$cell}_{$mhz}mhz_fj = $&femto
  end
  unlet t_from t_to energy_rvs energy_fvs energy_kit energy_ratio kit_ratio femto
end
.endc

.end
