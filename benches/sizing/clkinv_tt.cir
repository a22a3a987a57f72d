* 4x clock inverter sizing, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2 cload=65f
.temp 25
.include clkinv_sizing.inc
.end
