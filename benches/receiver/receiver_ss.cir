* bo_dff_nclk study, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.param vdd=1.08
.temp 125
.include receiver.inc
.end
