* bo_dff_nclk study, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 25
.include receiver.inc
.end
