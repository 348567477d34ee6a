* tx_core, extracted by Magic
.subckt tx_core a g b vdd vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=1u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.7p pd=7u as=0.8p ps=8u w=2u l=0.13u pre_layout=0
X4 vdd g a vdd sg13_lv_pmos ad=0.9p pd=9u as=1p ps=10u w=1u l=0.13u pre_layout=0
C0 a vss 1.5f
.ends tx_core
.subckt other a g b vdd vss
X5 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
.ends other
