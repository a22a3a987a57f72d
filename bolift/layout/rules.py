"""The kit's design rules that the generators space shapes by, in um."""

RULES = {
    "Act_b": 0.21,   # Activ space
    "Gat_a": 0.13,   # GatPoly width
    "Gat_b": 0.18,   # GatPoly space
    "Gat_c": 0.18,   # GatPoly extension over Activ
    "Gat_d": 0.07,   # GatPoly space to Activ
    "Cnt_a": 0.16,   # Cont size
    "Cnt_b": 0.18,   # Cont space
    "Cnt_c": 0.07,   # Activ enclosure of Cont
    "Cnt_d": 0.07,   # GatPoly enclosure of Cont
    "Cnt_e": 0.14,   # Cont on GatPoly space to Activ
    "Cnt_f": 0.11,   # Cont on Activ space to GatPoly
    "M1_b": 0.18,    # Metal1 space
    "M1_c1": 0.05,   # Metal1 end enclosure of Cont
    "M1_e": 0.22,    # Metal1 space beside a line 0.3 um or wider over a run longer than 1 um
    "V1_a": 0.19,    # Via1 size
    "V1_b": 0.22,    # Via1 space
    "V1_c": 0.01,    # Metal1 enclosure of Via1
    "V1_c1": 0.05,   # Metal1 enclosure of Via1 on two opposite sides
    "Mn_a": 0.20,    # Metal2 width
    "Mn_b": 0.21,    # Metal2 space
    "Mn_c": 0.005,   # Metal2 enclosure of Via1
    "NW_c": 0.31,    # NWell enclosure of pMOS Activ
    "pSD_i": 0.30,   # pSD extension past a pMOS gate end
    "pSD_j": 0.30,   # pSD space to an nMOS gate
}

ACT_B = RULES["Act_b"]
GAT_A = RULES["Gat_a"]
GAT_B = RULES["Gat_b"]
GAT_C = RULES["Gat_c"]
GAT_D = RULES["Gat_d"]
CNT_A = RULES["Cnt_a"]
CNT_B = RULES["Cnt_b"]
CNT_C = RULES["Cnt_c"]
CNT_D = RULES["Cnt_d"]
CNT_E = RULES["Cnt_e"]
CNT_F = RULES["Cnt_f"]
M1_B = RULES["M1_b"]
M1_C1 = RULES["M1_c1"]
M1_E = RULES["M1_e"]
V1_A = RULES["V1_a"]
V1_B = RULES["V1_b"]
V1_C = RULES["V1_c"]
V1_C1 = RULES["V1_c1"]
MN_A = RULES["Mn_a"]
MN_B = RULES["Mn_b"]
MN_C = RULES["Mn_c"]

# M2.c1 of the kit's full deck, which the rule table lacks
MN_C1 = 0.05
NW_C = RULES["NW_c"]
PSD_I = RULES["pSD_i"]
PSD_J = RULES["pSD_j"]
