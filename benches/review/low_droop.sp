* RVS inverter low level through a 200 MHz low phase, plain devices
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2 cload=65f
vdd vdd 0 {vdd}
va a 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
xmp y a vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4
xmn1 y a foot 0 sg13_lv_nmos w=2.96u l=0.13u ng=4
xmn2 foot y 0 0 sg13_lv_nmos w=2.96u l=0.13u ng=4
cl y 0 {cload}
.control
tran 5p 13.6n
meas tran v_05 find v(y) at=11.6n
meas tran v_10 find v(y) at=12.1n
meas tran v_20 find v(y) at=13.1n
meas tran v_24 find v(y) at=13.5n
.endc
.end
