v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLK reaches only the gates of the two clocked NMOS stacks (MCSBF0, MCSBF1, MCRBF0, MCRBF1).} -60 -360 0 0 0.3 0.3 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -40 -270 0 0 {name=p2 lab=CLK}
C {opin.sym} 60 -300 0 0 {name=p3 lab=Q}
C {iopin.sym} -60 -240 0 1 {name=p4 lab=VDD}
C {iopin.sym} -60 -210 0 1 {name=p5 lab=VSS}
N 120 0 150 0 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPDI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -30 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 120 30 2 0 {name=l3 sig_type=std_logic lab=DB}
C {lab_pin.sym} 150 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
N 380 0 410 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNDI
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -30 2 0 {name=l5 sig_type=std_logic lab=DB}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 380 30 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
N 640 0 670 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MCSBF0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -30 2 0 {name=l9 sig_type=std_logic lab=SB}
C {lab_pin.sym} 600 0 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 640 30 2 0 {name=l11 sig_type=std_logic lab=SBF1}
C {lab_pin.sym} 670 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
N 900 0 930 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MCSBF1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -30 2 0 {name=l13 sig_type=std_logic lab=SBF1}
C {lab_pin.sym} 860 0 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 900 30 2 0 {name=l15 sig_type=std_logic lab=SBG}
C {lab_pin.sym} 930 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
N 1160 0 1190 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=MESB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -30 2 0 {name=l17 sig_type=std_logic lab=SBG}
C {lab_pin.sym} 1120 0 0 0 {name=l18 sig_type=std_logic lab=D}
C {lab_pin.sym} 1160 30 2 0 {name=l19 sig_type=std_logic lab=SBE}
C {lab_pin.sym} 1190 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
N 1420 0 1450 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MESB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 2 0 {name=l21 sig_type=std_logic lab=SBE}
C {lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1420 30 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1450 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
N 1680 0 1710 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 0 0 0 {name=MHSB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -30 2 0 {name=l25 sig_type=std_logic lab=SBG}
C {lab_pin.sym} 1640 0 0 0 {name=l26 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 1680 30 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1710 0 2 0 {name=l28 sig_type=std_logic lab=VSS}
N 120 160 150 160 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 160 0 0 {name=MRSB
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 130 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 160 0 0 {name=l30 sig_type=std_logic lab=D}
C {lab_pin.sym} 120 190 2 0 {name=l31 sig_type=std_logic lab=SB}
C {lab_pin.sym} 150 160 2 0 {name=l32 sig_type=std_logic lab=VDD}
N 380 160 410 160 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 160 0 0 {name=MKSB
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 130 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 160 0 0 {name=l34 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 380 190 2 0 {name=l35 sig_type=std_logic lab=SB}
C {lab_pin.sym} 410 160 2 0 {name=l36 sig_type=std_logic lab=VDD}
N 640 160 670 160 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 160 0 0 {name=MPISB
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 130 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 160 0 0 {name=l38 sig_type=std_logic lab=SB}
C {lab_pin.sym} 640 190 2 0 {name=l39 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 670 160 2 0 {name=l40 sig_type=std_logic lab=VDD}
N 900 160 930 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 160 0 0 {name=MNISB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 130 2 0 {name=l41 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 860 160 0 0 {name=l42 sig_type=std_logic lab=SB}
C {lab_pin.sym} 900 190 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 930 160 2 0 {name=l44 sig_type=std_logic lab=VSS}
N 1160 160 1190 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 160 0 0 {name=MCRBF0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 130 2 0 {name=l45 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1120 160 0 0 {name=l46 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1160 190 2 0 {name=l47 sig_type=std_logic lab=RBF1}
C {lab_pin.sym} 1190 160 2 0 {name=l48 sig_type=std_logic lab=VSS}
N 1420 160 1450 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MCRBF1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 130 2 0 {name=l49 sig_type=std_logic lab=RBF1}
C {lab_pin.sym} 1380 160 0 0 {name=l50 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 190 2 0 {name=l51 sig_type=std_logic lab=RBG}
C {lab_pin.sym} 1450 160 2 0 {name=l52 sig_type=std_logic lab=VSS}
N 1680 160 1710 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 160 0 0 {name=MERB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 130 2 0 {name=l53 sig_type=std_logic lab=RBG}
C {lab_pin.sym} 1640 160 0 0 {name=l54 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1680 190 2 0 {name=l55 sig_type=std_logic lab=RBE}
C {lab_pin.sym} 1710 160 2 0 {name=l56 sig_type=std_logic lab=VSS}
N 120 320 150 320 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MERB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 290 2 0 {name=l57 sig_type=std_logic lab=RBE}
C {lab_pin.sym} 80 320 0 0 {name=l58 sig_type=std_logic lab=SB}
C {lab_pin.sym} 120 350 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 150 320 2 0 {name=l60 sig_type=std_logic lab=VSS}
N 380 320 410 320 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=MHRB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 290 2 0 {name=l61 sig_type=std_logic lab=RBG}
C {lab_pin.sym} 340 320 0 0 {name=l62 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 380 350 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 320 2 0 {name=l64 sig_type=std_logic lab=VSS}
N 640 320 670 320 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 320 0 0 {name=MRRB
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 290 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 320 0 0 {name=l66 sig_type=std_logic lab=DB}
C {lab_pin.sym} 640 350 2 0 {name=l67 sig_type=std_logic lab=RB}
C {lab_pin.sym} 670 320 2 0 {name=l68 sig_type=std_logic lab=VDD}
N 900 320 930 320 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 320 0 0 {name=MKRB
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 290 2 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 320 0 0 {name=l70 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 900 350 2 0 {name=l71 sig_type=std_logic lab=RB}
C {lab_pin.sym} 930 320 2 0 {name=l72 sig_type=std_logic lab=VDD}
N 1160 320 1190 320 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 320 0 0 {name=MPIRB
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 290 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 320 0 0 {name=l74 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1160 350 2 0 {name=l75 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 1190 320 2 0 {name=l76 sig_type=std_logic lab=VDD}
N 1420 320 1450 320 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MNIRB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 290 2 0 {name=l77 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 1380 320 0 0 {name=l78 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1420 350 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1450 320 2 0 {name=l80 sig_type=std_logic lab=VSS}
N 1680 320 1710 320 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 320 0 0 {name=MSET
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 290 2 0 {name=l81 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1640 320 0 0 {name=l82 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 1680 350 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1710 320 2 0 {name=l84 sig_type=std_logic lab=VSS}
N 120 480 150 480 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=MRST
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 450 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 480 0 0 {name=l86 sig_type=std_logic lab=RB}
C {lab_pin.sym} 120 510 2 0 {name=l87 sig_type=std_logic lab=QN}
C {lab_pin.sym} 150 480 2 0 {name=l88 sig_type=std_logic lab=VDD}
N 380 480 410 480 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 480 0 0 {name=MPIQK
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 450 2 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 480 0 0 {name=l90 sig_type=std_logic lab=QN}
C {lab_pin.sym} 380 510 2 0 {name=l91 sig_type=std_logic lab=QK}
C {lab_pin.sym} 410 480 2 0 {name=l92 sig_type=std_logic lab=VDD}
N 640 480 670 480 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 480 0 0 {name=MNIQK
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 450 2 0 {name=l93 sig_type=std_logic lab=QK}
C {lab_pin.sym} 600 480 0 0 {name=l94 sig_type=std_logic lab=QN}
C {lab_pin.sym} 640 510 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 480 2 0 {name=l96 sig_type=std_logic lab=VSS}
N 900 480 930 480 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 480 0 0 {name=MPIQF
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 450 2 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 480 0 0 {name=l98 sig_type=std_logic lab=QK}
C {lab_pin.sym} 900 510 2 0 {name=l99 sig_type=std_logic lab=QN}
C {lab_pin.sym} 930 480 2 0 {name=l100 sig_type=std_logic lab=VDD}
N 1160 480 1190 480 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 480 0 0 {name=MNIQF
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 450 2 0 {name=l101 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1120 480 0 0 {name=l102 sig_type=std_logic lab=QK}
C {lab_pin.sym} 1160 510 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1190 480 2 0 {name=l104 sig_type=std_logic lab=VSS}
N 1420 480 1450 480 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MPOUT
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 450 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 480 0 0 {name=l106 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1420 510 2 0 {name=l107 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1450 480 2 0 {name=l108 sig_type=std_logic lab=VDD}
N 1680 480 1710 480 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 480 0 0 {name=MNOUT
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 450 2 0 {name=l109 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1640 480 0 0 {name=l110 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1680 510 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1710 480 2 0 {name=l112 sig_type=std_logic lab=VSS}
