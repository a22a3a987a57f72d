* 4x clock inverter sizing, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.param vdd=1.08 cload=65f
.temp 125
.include clkinv_sizing.inc
.end
