* bo_dff_nclk clock to Q at CLK slew 0.3294 ns and 10 fF, CLK from 0.50 V to VDD, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.include "bo_dff_nclk.spice"

* one copy captures 1, the other 0, on the same clock
xrise d1 clk q1 vdd vss bo_dff_nclk
xfall d0 clk q0 vdd vss bo_dff_nclk
vvdd vdd 0 1.2
vvss vss 0 0
c1 q1 0 10f
c0 q0 0 10f

* store the old value at 2.5 ns with 50 ps table slews (83.3 ps ramps), turn D at 7.5 ns,
* then the measured rise: a 549 ps ramp from 0.5 V that starts half a ramp after 10 ns
vclk clk 0 pwl(0 0.5 2.458333n 0.5 2.541667n 1.2 4.958333n 1.2 5.041667n 0.5 10.2745n 0.5 10.8235n 1.2)
vd1 d1 0 pwl(0 0 7.458333n 0 7.541667n 1.2)
vd0 d0 0 pwl(0 1.2 7.458333n 1.2 7.541667n 0)

.option method=gear reltol=1e-4
.tran 2p 13.598n 0 5p

* CLK passes 0.6 V (50% of VDD) at 10.353 ns and 0.85 V (the middle of its swing) at 10.549 ns
.meas tran rise_at_vdd_half trig v(clk) val=0.6 td=10n rise=1 targ v(q1) val=0.6 td=10n rise=1
.meas tran fall_at_vdd_half trig v(clk) val=0.6 td=10n rise=1 targ v(q0) val=0.6 td=10n fall=1
.meas tran rise_at_swing_middle trig v(clk) val=0.85 td=10n rise=1 targ v(q1) val=0.6 td=10n rise=1
.meas tran fall_at_swing_middle trig v(clk) val=0.85 td=10n rise=1 targ v(q0) val=0.6 td=10n fall=1
.end
