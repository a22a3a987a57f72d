v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Full-swing twin of bo_clkinv_rvs_4. Same MP and MN1 widths, with MN1's source on VSS.} -60 110 0 0 0.3 0.3 {}
N 120 -190 120 -170 {lab=VDD}
N 120 -140 150 -140 {lab=VDD}
N 120 -110 120 -60 {lab=Y}
N 120 -60 120 -30 {lab=Y}
N 120 -60 220 -60 {lab=Y}
N 40 -140 80 -140 {lab=A}
N 40 -140 40 -60 {lab=A}
N 40 -60 40 0 {lab=A}
N 0 -60 40 -60 {lab=A}
N 40 0 80 0 {lab=A}
N 120 0 150 0 {lab=VSS}
N 120 30 120 50 {lab=VSS}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=A}
C {opin.sym} 220 -60 0 0 {name=p2 lab=Y}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN1
l=0.13u
w=2.96u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -190 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 150 -140 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 150 0 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 50 0 0 {name=l4 sig_type=std_logic lab=VSS}
