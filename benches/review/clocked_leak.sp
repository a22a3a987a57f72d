* Clocked NMOS leakage at the RVS low level, drain at VDD
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
vd d 0 {vdd}
vg g 0 0.40
xm d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
op
print -vd#branch*1e6
alter vg dc=0.50
op
print -vd#branch*1e6
.endc
.end
