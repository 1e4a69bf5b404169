* three-finger NMOS (the middle finger drawn the other way), two-finger PMOS, a longer
* finger and a diode on the same nets, two MIM units and wiring capacitance
.subckt pair a b g vdd vss
X0 a g b vss sg13_lv_nmos w=6u l=0.13u ng=3 as=0.9p ad=1.5p ps=6u pd=9u pre_layout=0
X3 a g b vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.8p ad=0.8p ps=5u pd=5u pre_layout=0
X5 a g b vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.2p ad=0.2p ps=1u pd=1u pre_layout=0
X6 a a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.2p ad=0.2p ps=1u pd=1u pre_layout=0
X7 a b cap_cmim l=7u w=7u
X8 a b cap_cmim l=7u w=7u
Cw0 a vss 1.5f
Cw1 a b 0.25f
Rtie0 vdd vdd 1m
.ends pair
