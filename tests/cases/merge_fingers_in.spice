* three-finger NMOS (the middle finger drawn the other way), two-finger PMOS, a longer
* finger and a diode on the same nets, two MIM units and wiring capacitance
.subckt pair a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X3 a g b vdd sg13_lv_pmos ad=0.4p pd=2.5u as=0.4p ps=2.5u w=1u l=0.13u pre_layout=0
X4 b g a vdd sg13_lv_pmos ad=0.4p pd=2.5u as=0.4p ps=2.5u w=1u l=0.13u pre_layout=0
X5 a g b vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X6 a a vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X7 a b cap_cmim l=7u w=7u
X8 a b cap_cmim l=7u w=7u
Cw0 a vss 1.5f
Cw1 a b 0.25f
Rtie0 vdd vdd 1m
.ends pair
