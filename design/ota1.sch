v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {OTA1: first integrator amplifier} 0 -500 0 0 0.5 0.5 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=vip}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=vin}
C {opin.sym} -600 -220 0 0 {name=p3 lab=vop}
C {opin.sym} -600 -180 0 0 {name=p4 lab=von}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=vcmo}
C {opin.sym} -600 -100 0 0 {name=p6 lab=cmc}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=cmt}
C {ipin.sym} -600 -20 0 0 {name=p8 lab=ibias}
C {ipin.sym} -600 20 0 0 {name=p9 lab=phi1}
C {ipin.sym} -600 60 0 0 {name=p10 lab=phi1b}
C {ipin.sym} -600 100 0 0 {name=p11 lab=phi2}
C {ipin.sym} -600 140 0 0 {name=p12 lab=phi2b}
C {iopin.sym} -600 180 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 220 0 0 {name=p14 lab=vss}
C {sym/lv_nmos.sym} 0 -200 0 0 {name=Mb0 l=0.5u w=2.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.003p ad=1.003p ps=6.58u pd=6.58u}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {ibias diode, also the CM level that the refresh caps carry. 2.95u, 15 % above the sinks' 36u/14: the PMOS sources run short of their ratio at low Vds, and this puts the output CM on vcm at tt} -40 -150 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 260 -200 0 0 {name=Mb1 l=0.5u w=1.475u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.5015p ad=0.5015p ps=3.63u pd=3.63u}
C {lab_pin.sym} 280 -230 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 240 -200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 -200 0 1 {name=l8 lab=vss}
T {10 uA into Mpb, half of Mb0} 220 -150 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 520 -200 0 0 {name=Mpb l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 540 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 -200 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 540 -170 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 540 -200 0 1 {name=l12 lab=vdd}
T {gate line vbp: tail, sources, boosters} 480 -150 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 780 -200 0 0 {name=Mb2 l=0.5u w=1.475u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.5015p ad=0.5015p ps=3.63u pd=3.63u}
C {lab_pin.sym} 800 -230 0 1 {name=l13 lab=vbpc}
C {lab_pin.sym} 760 -200 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 800 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 -200 0 1 {name=l16 lab=vss}
T {10 uA into Mpbc, half of Mb0} 740 -150 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1040 -200 0 0 {name=Mpbc l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1060 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 1060 -170 0 1 {name=l19 lab=vbpc}
C {lab_pin.sym} 1060 -200 0 1 {name=l20 lab=vdd}
T {long and narrow: vbpc low enough for 0.25 V across Mps. 2u, not 1.5u: moves about 45 mV from Mps to Mpc, which was in triode at the high swing at ff, 1.08 V, 125 C} 1000 -150 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 0 200 0 0 {name=Mtail l=0.5u w=144u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X as=29.16p ad=27.36p ps=165.7u pd=153.1u}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vdd}
T {about 360 uA, in fingers of 6 um because wider fingers leave the model range. 144u, not 120u: more gm, so int1 settles inside phi2d at ss, 125 C on the bias cell's current} -40 250 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 260 200 0 0 {name=Min1 l=0.13u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=15.48p ad=13.68p ps=89.16u pd=76.56u}
C {lab_pin.sym} 280 170 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 240 200 0 0 {name=l26 lab=vip}
C {lab_pin.sym} 280 230 0 1 {name=l27 lab=foldn}
C {lab_pin.sym} 280 200 0 1 {name=l28 lab=vdd}
T {short L: small gate load on the virtual ground. 72u, not 48u: nearer weak inversion, more gm for the same current} 220 250 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 520 200 0 0 {name=Min2 l=0.13u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=15.48p ad=13.68p ps=89.16u pd=76.56u}
C {lab_pin.sym} 540 170 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=vin}
C {lab_pin.sym} 540 230 0 1 {name=l31 lab=foldp}
C {lab_pin.sym} 540 200 0 1 {name=l32 lab=vdd}
C {sym/lv_nmos.sym} 780 200 0 0 {name=Msink1 l=0.5u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=8.64p ad=6.84p ps=50.88u pd=38.28u}
C {lab_pin.sym} 800 170 0 1 {name=l33 lab=foldn}
C {lab_pin.sym} 760 200 0 0 {name=l34 lab=cmt}
C {lab_pin.sym} 800 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l36 lab=vss}
T {about 280 uA each, gate on cmt (CMFB), scaled copy of Mb0. 36u, not 25u: the lower Vdsat keeps the sinks out of triode at ff, 1.08 V, 125 C} 740 250 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1040 200 0 0 {name=Msink2 l=0.5u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=8.64p ad=6.84p ps=50.88u pd=38.28u}
C {lab_pin.sym} 1060 170 0 1 {name=l37 lab=foldp}
C {lab_pin.sym} 1020 200 0 0 {name=l38 lab=cmt}
C {lab_pin.sym} 1060 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l40 lab=vss}
C {sym/lv_nmos.sym} 1300 200 0 0 {name=Mnc1 l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 1320 170 0 1 {name=l41 lab=von}
C {lab_pin.sym} 1280 200 0 0 {name=l42 lab=casn}
C {lab_pin.sym} 1320 230 0 1 {name=l43 lab=foldn}
C {lab_pin.sym} 1320 200 0 1 {name=l44 lab=vss}
T {L 0.3u: fold-node pole, sets phase margin in phi1. 24u, not 16u: headroom at the low swing with the higher fold node} 1260 250 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1560 200 0 0 {name=Mnc2 l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 1580 170 0 1 {name=l45 lab=vop}
C {lab_pin.sym} 1540 200 0 0 {name=l46 lab=casp}
C {lab_pin.sym} 1580 230 0 1 {name=l47 lab=foldp}
C {lab_pin.sym} 1580 200 0 1 {name=l48 lab=vss}
C {sym/lv_pmos.sym} 1820 200 0 0 {name=Mpc1 l=0.5u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X as=24.6p ad=22.8p ps=140.2u pd=127.6u}
C {lab_pin.sym} 1840 170 0 1 {name=l49 lab=srcn}
C {lab_pin.sym} 1800 200 0 0 {name=l50 lab=vbpc}
C {lab_pin.sym} 1840 230 0 1 {name=l51 lab=von}
C {lab_pin.sym} 1840 200 0 1 {name=l52 lab=vdd}
T {wide: small Vdsat leaves room for the swing. 120u, not 60u: gain at the high swing at ff, 1.08 V, 125 C} 1780 250 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 2080 200 0 0 {name=Mpc2 l=0.5u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X as=24.6p ad=22.8p ps=140.2u pd=127.6u}
C {lab_pin.sym} 2100 170 0 1 {name=l53 lab=srcp}
C {lab_pin.sym} 2060 200 0 0 {name=l54 lab=vbpc}
C {lab_pin.sym} 2100 230 0 1 {name=l55 lab=vop}
C {lab_pin.sym} 2100 200 0 1 {name=l56 lab=vdd}
C {sym/lv_pmos.sym} 2340 200 0 0 {name=Mps1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 2360 170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2320 200 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 2360 230 0 1 {name=l59 lab=srcn}
C {lab_pin.sym} 2360 200 0 1 {name=l60 lab=vdd}
T {about 90 uA each} 2300 250 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 2600 200 0 0 {name=Mps2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 2620 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2580 200 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 2620 230 0 1 {name=l63 lab=srcp}
C {lab_pin.sym} 2620 200 0 1 {name=l64 lab=vdd}
C {sym/lv_nmos.sym} 0 600 0 0 {name=Mbn1 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=casn}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=foldn}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=vss}
T {booster: regulates the fold node at its own Vgs, raising the output resistance of the NMOS side. 6u, not 14u: at ff, 1.08 V, 125 C a bare Vgs of 0.16 V left the sinks in triode; 6u gives 0.24 to 0.37 V from ff hot to ss cold and a smaller gate load on the fold node} -40 650 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 260 600 0 0 {name=Mbn2 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 280 570 0 1 {name=l69 lab=casp}
C {lab_pin.sym} 240 600 0 0 {name=l70 lab=foldp}
C {lab_pin.sym} 280 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l72 lab=vss}
C {sym/lv_pmos.sym} 520 600 0 0 {name=Mbp1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 540 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 540 630 0 1 {name=l75 lab=casn}
C {lab_pin.sym} 540 600 0 1 {name=l76 lab=vdd}
T {booster load, about 14 uA} 480 650 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 780 600 0 0 {name=Mbp2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 800 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 760 600 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 800 630 0 1 {name=l79 lab=casp}
C {lab_pin.sym} 800 600 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Csp model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l81 lab=vop}
C {lab_pin.sym} 0 1030 0 1 {name=l82 lab=cmc}
T {sense 30 fF, small load in phi2} -40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1000 0 0 {name=Csn model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 970 0 1 {name=l83 lab=von}
C {lab_pin.sym} 260 1030 0 1 {name=l84 lab=cmc}
C {sg13g2_pr/cap_cmim.sym} 520 1000 0 0 {name=Crp model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l85 lab=refp}
C {lab_pin.sym} 520 1030 0 1 {name=l86 lab=refbp}
T {refresh 75 fF: beside the sense caps in phi1, refreshed in phi2} 480 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1000 0 0 {name=Crn model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 970 0 1 {name=l87 lab=refn}
C {lab_pin.sym} 780 1030 0 1 {name=l88 lab=refbn}
C {sym/lv_nmos.sym} 0 1400 0 0 {name=Ms1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1370 0 1 {name=l89 lab=vop}
C {lab_pin.sym} -20 1400 0 0 {name=l90 lab=phi1}
C {lab_pin.sym} 20 1430 0 1 {name=l91 lab=refp}
C {lab_pin.sym} 20 1400 0 1 {name=l92 lab=vss}
T {long NMOS (lower Vth) conducts at mid-rail at ss, 1.08 V, -40 C. Small for low injection} -40 1450 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 260 1400 0 0 {name=Ms2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 280 1370 0 1 {name=l93 lab=von}
C {lab_pin.sym} 240 1400 0 0 {name=l94 lab=phi1}
C {lab_pin.sym} 280 1430 0 1 {name=l95 lab=refn}
C {lab_pin.sym} 280 1400 0 1 {name=l96 lab=vss}
C {sym/lv_nmos.sym} 520 1400 0 0 {name=Ms3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 540 1370 0 1 {name=l97 lab=cmc}
C {lab_pin.sym} 500 1400 0 0 {name=l98 lab=phi1}
C {lab_pin.sym} 540 1430 0 1 {name=l99 lab=refbp}
C {lab_pin.sym} 540 1400 0 1 {name=l100 lab=vss}
C {sym/lv_nmos.sym} 780 1400 0 0 {name=Ms4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 800 1370 0 1 {name=l101 lab=cmc}
C {lab_pin.sym} 760 1400 0 0 {name=l102 lab=phi1}
C {lab_pin.sym} 800 1430 0 1 {name=l103 lab=refbn}
C {lab_pin.sym} 800 1400 0 1 {name=l104 lab=vss}
C {sym/lv_nmos.sym} 1040 1400 0 0 {name=Ms5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1060 1370 0 1 {name=l105 lab=vcmo}
C {lab_pin.sym} 1020 1400 0 0 {name=l106 lab=phi2}
C {lab_pin.sym} 1060 1430 0 1 {name=l107 lab=refp}
C {lab_pin.sym} 1060 1400 0 1 {name=l108 lab=vss}
C {sym/lv_nmos.sym} 1300 1400 0 0 {name=Ms6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1320 1370 0 1 {name=l109 lab=vcmo}
C {lab_pin.sym} 1280 1400 0 0 {name=l110 lab=phi2}
C {lab_pin.sym} 1320 1430 0 1 {name=l111 lab=refn}
C {lab_pin.sym} 1320 1400 0 1 {name=l112 lab=vss}
C {sym/lv_nmos.sym} 1560 1400 0 0 {name=Ms7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1580 1370 0 1 {name=l113 lab=ibias}
C {lab_pin.sym} 1540 1400 0 0 {name=l114 lab=phi2}
C {lab_pin.sym} 1580 1430 0 1 {name=l115 lab=refbp}
C {lab_pin.sym} 1580 1400 0 1 {name=l116 lab=vss}
C {sym/lv_nmos.sym} 1820 1400 0 0 {name=Ms8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1840 1370 0 1 {name=l117 lab=ibias}
C {lab_pin.sym} 1800 1400 0 0 {name=l118 lab=phi2}
C {lab_pin.sym} 1840 1430 0 1 {name=l119 lab=refbn}
C {lab_pin.sym} 1840 1400 0 1 {name=l120 lab=vss}
C {sym/lv_nmos.sym} 2080 1400 0 0 {name=Md3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2100 1370 0 1 {name=l121 lab=cmc}
C {lab_pin.sym} 2060 1400 0 0 {name=l122 lab=phi1b}
C {lab_pin.sym} 2100 1430 0 1 {name=l123 lab=cmc}
C {lab_pin.sym} 2100 1400 0 1 {name=l124 lab=vss}
T {dummies on phi1b: take back the channel charge that Ms3 and Ms4 leave on cmc when phi1 falls, which put the output CM 22 to 63 mV high. 0.3u for a 0.5u switch, from int1_loop at tt} 2040 1450 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 2340 1400 0 0 {name=Md4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2360 1370 0 1 {name=l125 lab=cmc}
C {lab_pin.sym} 2320 1400 0 0 {name=l126 lab=phi1b}
C {lab_pin.sym} 2360 1430 0 1 {name=l127 lab=cmc}
C {lab_pin.sym} 2360 1400 0 1 {name=l128 lab=vss}
T {Folded cascode, PMOS input, regulated NMOS cascodes, switched-capacitor CMFB} -600 -420 0 0 0.2 0.2 {}
T {every CMFB switch is a long-channel NMOS, because it works at mid-rail} -600 -390 0 0 0.2 0.2 {}
