v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two pull-down legs, each MN1 over its own foot MN2, so the row can join a leg's feet without crossing VSS or Y.} -60 210 0 0 0.3 0.3 {}
N 120 -190 120 -170 {lab=VDD}
N 120 -140 150 -140 {lab=VDD}
N 120 -110 120 -60 {lab=Y}
N 120 -60 120 -30 {lab=Y}
N 120 -60 320 -60 {lab=Y}
N 320 -60 320 -30 {lab=Y}
N 320 -60 420 -60 {lab=Y}
N 40 -140 80 -140 {lab=A}
N 40 -140 40 -60 {lab=A}
N 40 -60 40 0 {lab=A}
N 0 -60 40 -60 {lab=A}
N 40 0 80 0 {lab=A}
N 250 0 280 0 {lab=A}
N 120 0 150 0 {lab=VSS}
N 120 30 120 50 {lab=FOOTA}
N 120 50 120 70 {lab=FOOTA}
N 50 100 80 100 {lab=Y}
N 120 100 150 100 {lab=VSS}
N 120 130 120 150 {lab=VSS}
N 320 0 350 0 {lab=VSS}
N 320 30 320 50 {lab=FOOTB}
N 320 50 320 70 {lab=FOOTB}
N 250 100 280 100 {lab=Y}
N 320 100 350 100 {lab=VSS}
N 320 130 320 150 {lab=VSS}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=A}
C {opin.sym} 420 -60 0 0 {name=p2 lab=Y}
C {iopin.sym} -60 -200 0 1 {name=p3 lab=VDD}
C {iopin.sym} -60 -170 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=MP
l=0.13u
w=4.48u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN1A
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN2A
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/no_such_device.sym} 300 0 0 0 {name=MN1B
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2B
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -190 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 150 -140 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 150 0 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 50 2 0 {name=l4 sig_type=std_logic lab=FOOTA}
C {lab_pin.sym} 50 100 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 150 100 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 150 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 0 0 0 {name=l8 sig_type=std_logic lab=A}
C {lab_pin.sym} 350 0 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 50 2 0 {name=l10 sig_type=std_logic lab=FOOTB}
C {lab_pin.sym} 250 100 0 0 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 350 100 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 150 0 0 {name=l13 sig_type=std_logic lab=VSS}
