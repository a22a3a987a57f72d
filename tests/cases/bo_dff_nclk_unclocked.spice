* bo_dff_nclk with its clocked gates on VSS, so it never stores: a broken receiver for the noise bench tests
.subckt bo_dff_nclk D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
XMPDI DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNDI DB D VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMCSBF0 SB VSS SBF1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMCSBF1 SBF1 VSS SBG VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMESB1 SBG D SBE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMESB2 SBE RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMHSB SBG SBN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMRSB SB D VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XMKSB SB SBN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMPISB SBN SB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMNISB SBN SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMCRBF0 RB VSS RBF1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMCRBF1 RBF1 VSS RBG VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMERB1 RBG DB RBE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMERB2 RBE SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMHRB RBG RBN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMRRB RB DB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XMKRB RB RBN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMPIRB RBN RB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMNIRB RBN RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMSET QN SBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMRST QN RB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPIQK QK QN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNIQK QK QN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPIQF QN QK VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMNIQF QN QK VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMPOUT Q QN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNOUT Q QN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends
