* bolift power bench, energy per cycle of bo_clkinv_rvs_4 and its receivers against full-swing inverters

.param vdd=1.2
.param period=5n

* One row of the rated 65 fF: 16 bo_dff_nclk clock pins (2.17 fF each in the
* typical Liberty) and 30.3 fF of wire.
.param cwire=30.3f

vdd vdd 0 {vdd}
vdd_rvs vdd_rvs 0 {vdd}
vdd_fvs vdd_fvs 0 {vdd}
vdd_kit vdd_kit 0 {vdd}
vrx_rvs vrx_rvs 0 {vdd}
vrx_fvs vrx_fvs 0 {vdd}
vrx_kit vrx_kit 0 {vdd}

* one clock, and a full-swing driver of its own for every inverter
vclk clk 0 pulse({vdd} 0 0.5n 50p 50p {period/2 - 50p} {period})
xdrv_rvs clk a_rvs vdd 0 bo_clkinv_fvs_4
xdrv_fvs clk a_fvs vdd 0 bo_clkinv_fvs_4
xdrv_kit clk a_kit vdd 0 bo_clkinv_fvs_4

* Inverters under test, each into its own row. The kit orders its ports Y A.
xrvs a_rvs y_rvs vdd_rvs 0 bo_clkinv_rvs_4
xfvs a_fvs y_fvs vdd_fvs 0 bo_clkinv_fvs_4
xkit y_kit a_kit vdd_kit 0 sg13g2_inv_4
xrow_rvs y_rvs data_a data_b vrx_rvs row
xrow_fvs y_fvs data_a data_b vrx_fvs row
xrow_kit y_kit data_a data_b vrx_kit row

* Data turns halfway through a low phase of the row's clock, so a receiver
* holds D opposite to Q for the rest of that phase, the state that leaks most
* through its clocked stack. data_a turns every other cycle and data_b every
* tenth, which gives five and one edges in the ten measured cycles. D never
* turns while the clock is high: the restore device then fights the clocked
* hold for the rest of the phase, and that current is the same behind every
* driver.
vdata_a data_a 0 pulse(0 {vdd} {0.5n + period/4} 50p 50p {2*period - 50p} {4*period})
vdata_b data_b 0 pulse(0 {vdd} {0.5n + 9*period/4} 50p 50p {10*period - 50p} {20*period})

.subckt row clock data_a data_b supply
xq1 data_a clock q1 supply 0 bo_dff_nclk
xq2 data_a clock q2 supply 0 bo_dff_nclk
xq3 data_a clock q3 supply 0 bo_dff_nclk
xq4 data_a clock q4 supply 0 bo_dff_nclk
xq5 data_a clock q5 supply 0 bo_dff_nclk
xq6 data_a clock q6 supply 0 bo_dff_nclk
xq7 data_a clock q7 supply 0 bo_dff_nclk
xq8 data_a clock q8 supply 0 bo_dff_nclk
xq9 data_b clock q9 supply 0 bo_dff_nclk
xq10 data_b clock q10 supply 0 bo_dff_nclk
xq11 data_b clock q11 supply 0 bo_dff_nclk
xq12 data_b clock q12 supply 0 bo_dff_nclk
xq13 data_b clock q13 supply 0 bo_dff_nclk
xq14 data_b clock q14 supply 0 bo_dff_nclk
xq15 data_b clock q15 supply 0 bo_dff_nclk
xq16 data_b clock q16 supply 0 bo_dff_nclk
cwire clock 0 {cwire}
.ends

* Supply charge is integrated by the simulator on 1 pF, 1 V per pC, for the
* inverter under test and for its receivers. The meas integral of i(vdd) over
* the saved points came out 3% low at 50 MHz against a run with 16 times
* finer steps.
fcharge_rvs 0 charge_rvs vdd_rvs -1
fcharge_fvs 0 charge_fvs vdd_fvs -1
fcharge_kit 0 charge_kit vdd_kit -1
frx_rvs 0 rx_rvs vrx_rvs -1
frx_fvs 0 rx_fvs vrx_fvs -1
frx_kit 0 rx_kit vrx_kit -1
cq_rvs charge_rvs 0 1p
cq_fvs charge_fvs 0 1p
cq_kit charge_kit 0 1p
cr_rvs rx_rvs 0 1p
cr_fvs rx_fvs 0 1p
cr_kit rx_kit 0 1p
rq_rvs charge_rvs 0 1T
rq_fvs charge_fvs 0 1T
rq_kit charge_kit 0 1T
rr_rvs rx_rvs 0 1T
rr_fvs rx_fvs 0 1T
rr_kit rx_kit 0 1T
.ic v(charge_rvs)=0 v(charge_fvs)=0 v(charge_kit)=0 v(rx_rvs)=0 v(rx_fvs)=0 v(rx_kit)=0

.csparam supply={vdd}
.csparam half={vdd/2}

.control
set num_threads=1

* ten cycles after three of settling, each from one clock fall to the next;
* energy_CELL is the inverter and its 16 receivers, from both their supplies
foreach mhz 200 50
  let cycle = 1e-6/$mhz
  let stop = 13.5*cycle + 1n
  let most = cycle/50
  alterparam period=$&cycle
  reset
  tran 1p $&stop 0 $&most
  meas tran t_from when v(clk)=$&half fall=4
  meas tran t_to when v(clk)=$&half fall=14
  foreach cell rvs fvs kit
    meas tran q_from find v(charge_{$cell}) at=$&t_from
    meas tran q_to find v(charge_{$cell}) at=$&t_to
    meas tran r_from find v(rx_{$cell}) at=$&t_from
    meas tran r_to find v(rx_{$cell}) at=$&t_to
    let driver_{$cell} = (q_to - q_from)*1p*$&supply/10
    let receivers_{$cell} = (r_to - r_from)*1p*$&supply/10
    let energy_{$cell} = driver_{$cell} + receivers_{$cell}
    unlet q_from q_to r_from r_to
  end
  let energy_ratio = energy_rvs/energy_fvs
  let kit_ratio = energy_rvs/energy_kit
  echo energy_ratio = $&energy_ratio
  echo kit_ratio = $&kit_ratio
  foreach cell rvs fvs kit
    let femto = energy_{$cell}*1e15
    echo energy_{$cell}_{$mhz}mhz_fj = $&femto
    let femto = receivers_{$cell}*1e15
    echo receivers_{$cell}_{$mhz}mhz_fj = $&femto
  end
  unlet t_from t_to energy_rvs energy_fvs energy_kit energy_ratio kit_ratio femto
  unlet driver_rvs driver_fvs driver_kit receivers_rvs receivers_fvs receivers_kit
end
.endc

.end
