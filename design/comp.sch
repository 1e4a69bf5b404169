v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Flash comparator} 0 -500 0 0 0.5 0.5 {}
T {The far plates follow inp/inn while trk is high and sit on rp/rn while it is low. ref high resets the preamp and latch inputs to vcm.} 0 -440 0 0 0.2 0.2 {}
T {The preamp offset is stored on C3/C4 while ref is high, so the latch sees only what the inputs move afterwards.} 0 -410 0 0 0.2 0.2 {}
T {trk must switch after ref. If they switch together, switch charge on the far plates reads as a 0.5 % threshold gain error.} 0 -380 0 0 0.2 0.2 {}
T {stb must fall when ref rises, so the latch resets while its inputs are clamped and its kick leaves no memory.} 0 -350 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=rp}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=rn}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=trk}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=trkb}
C {ipin.sym} -400 10 0 0 {name=p8 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p9 lab=stb}
C {opin.sym} -400 70 0 0 {name=p10 lab=qp}
C {opin.sym} -400 100 0 0 {name=p11 lab=qn}
C {ipin.sym} -400 130 0 0 {name=p12 lab=ibias}
C {ipin.sym} -400 160 0 0 {name=p13 lab=pd}
C {iopin.sym} -400 190 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 220 0 0 {name=p15 lab=vss}
T {Input switches} 0 -100 0 0 0.3 0.3 {}
C {sym/lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=farp}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=trk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {L = 0.3 um: lower Vth, conducts at mid-rail at ss_cold} -20 50 0 0 0.15 0.15 {}
C {sym/lv_pmos.sym} 200 0 0 0 {name=M2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=farp}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=trkb}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {sym/lv_nmos.sym} 400 0 0 0 {name=M3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=farp}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=rp}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=trkb}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {half size: less charge onto the far plate} 380 50 0 0 0.15 0.15 {}
C {sym/lv_pmos.sym} 600 0 0 0 {name=M4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=rp}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=farp}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=trk}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {sym/lv_nmos.sym} 0 200 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=farn}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=inn}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=trk}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {sym/lv_pmos.sym} 200 200 0 0 {name=M6 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=inn}
C {lab_pin.sym} 220 230 0 1 {name=l22 lab=farn}
C {lab_pin.sym} 180 200 0 0 {name=l23 lab=trkb}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=vdd}
C {sym/lv_nmos.sym} 400 200 0 0 {name=M7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=farn}
C {lab_pin.sym} 420 230 0 1 {name=l26 lab=rn}
C {lab_pin.sym} 380 200 0 0 {name=l27 lab=trkb}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=vss}
C {sym/lv_pmos.sym} 600 200 0 0 {name=M8 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=rn}
C {lab_pin.sym} 620 230 0 1 {name=l30 lab=farn}
C {lab_pin.sym} 580 200 0 0 {name=l31 lab=trk}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l33 lab=nearp}
C {lab_pin.sym} 800 30 0 1 {name=l34 lab=farp}
T {101 fF against about 23 fF on the near plate} 780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l35 lab=nearn}
C {lab_pin.sym} 800 230 0 1 {name=l36 lab=farn}
C {sym/lv_nmos.sym} 1000 0 0 0 {name=M9 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=nearp}
C {lab_pin.sym} 1020 30 0 1 {name=l38 lab=vcm}
C {lab_pin.sym} 980 0 0 0 {name=l39 lab=ref}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=vss}
T {3 um: plates settle in ref at ss_hot} 980 50 0 0 0.15 0.15 {}
C {sym/lv_nmos.sym} 1000 200 0 0 {name=M10 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=nearn}
C {lab_pin.sym} 1020 230 0 1 {name=l42 lab=vcm}
C {lab_pin.sym} 980 200 0 0 {name=l43 lab=ref}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=vss}
T {Preamplifier} 0 400 0 0 0.3 0.3 {}
C {sym/lv_pmos.sym} 200 500 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 220 530 0 1 {name=l46 lab=head}
C {lab_pin.sym} 180 500 0 0 {name=l47 lab=pd}
C {lab_pin.sym} 220 500 0 1 {name=l48 lab=vdd}
T {pd high cuts the preamp supply} 180 550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R1 w=0.5e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 1 {name=l49 lab=head}
C {lab_pin.sym} 0 730 0 1 {name=l50 lab=ampn}
T {28 kohm} -20 750 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=R2 w=0.5e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 1 {name=l51 lab=head}
C {lab_pin.sym} 200 730 0 1 {name=l52 lab=ampp}
C {sym/lv_nmos.sym} 0 900 0 0 {name=M11 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 870 0 1 {name=l53 lab=ampn}
C {lab_pin.sym} 20 930 0 1 {name=l54 lab=tail}
C {lab_pin.sym} -20 900 0 0 {name=l55 lab=nearp}
C {lab_pin.sym} 20 900 0 1 {name=l56 lab=vss}
T {small pair: its offset is stored, its gate load is not} -20 950 0 0 0.15 0.15 {}
C {sym/lv_nmos.sym} 200 900 0 0 {name=M12 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 870 0 1 {name=l57 lab=ampp}
C {lab_pin.sym} 220 930 0 1 {name=l58 lab=tail}
C {lab_pin.sym} 180 900 0 0 {name=l59 lab=nearn}
C {lab_pin.sym} 220 900 0 1 {name=l60 lab=vss}
C {sym/lv_nmos.sym} 100 1100 0 0 {name=M13 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 120 1070 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 120 1130 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 80 1100 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 120 1100 0 1 {name=l64 lab=vss}
T {12/1 on the 4/1 bias diode, as two 6 um fingers} 80 1150 0 0 0.15 0.15 {}
T {Offset storage} 600 400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=l65 lab=latp}
C {lab_pin.sym} 600 730 0 1 {name=l66 lab=ampp}
T {96 fF: R x C3 still settles in ref from a full swing} 580 750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 700 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 1 {name=l67 lab=latn}
C {lab_pin.sym} 800 730 0 1 {name=l68 lab=ampn}
C {sym/lv_nmos.sym} 600 900 0 0 {name=M15 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 870 0 1 {name=l69 lab=latp}
C {lab_pin.sym} 620 930 0 1 {name=l70 lab=vcm}
C {lab_pin.sym} 580 900 0 0 {name=l71 lab=ref}
C {lab_pin.sym} 620 900 0 1 {name=l72 lab=vss}
C {sym/lv_nmos.sym} 800 900 0 0 {name=M16 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 870 0 1 {name=l73 lab=latn}
C {lab_pin.sym} 820 930 0 1 {name=l74 lab=vcm}
C {lab_pin.sym} 780 900 0 0 {name=l75 lab=ref}
C {lab_pin.sym} 820 900 0 1 {name=l76 lab=vss}
T {StrongARM latch} 1200 400 0 0 0.3 0.3 {}
C {sym/lv_pmos.sym} 1200 500 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 470 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1220 530 0 1 {name=l78 lab=setb}
C {lab_pin.sym} 1180 500 0 0 {name=l79 lab=stb}
C {lab_pin.sym} 1220 500 0 1 {name=l80 lab=vdd}
C {sym/lv_pmos.sym} 1400 500 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1420 530 0 1 {name=l82 lab=setb}
C {lab_pin.sym} 1380 500 0 0 {name=l83 lab=rstb}
C {lab_pin.sym} 1420 500 0 1 {name=l84 lab=vdd}
C {sym/lv_pmos.sym} 1600 500 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 470 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1620 530 0 1 {name=l86 lab=rstb}
C {lab_pin.sym} 1580 500 0 0 {name=l87 lab=setb}
C {lab_pin.sym} 1620 500 0 1 {name=l88 lab=vdd}
C {sym/lv_pmos.sym} 1800 500 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 470 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1820 530 0 1 {name=l90 lab=rstb}
C {lab_pin.sym} 1780 500 0 0 {name=l91 lab=stb}
C {lab_pin.sym} 1820 500 0 1 {name=l92 lab=vdd}
C {sym/lv_nmos.sym} 1400 700 0 0 {name=M20 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 670 0 1 {name=l93 lab=setb}
C {lab_pin.sym} 1420 730 0 1 {name=l94 lab=midp}
C {lab_pin.sym} 1380 700 0 0 {name=l95 lab=rstb}
C {lab_pin.sym} 1420 700 0 1 {name=l96 lab=vss}
C {sym/lv_nmos.sym} 1600 700 0 0 {name=M21 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 670 0 1 {name=l97 lab=rstb}
C {lab_pin.sym} 1620 730 0 1 {name=l98 lab=midn}
C {lab_pin.sym} 1580 700 0 0 {name=l99 lab=setb}
C {lab_pin.sym} 1620 700 0 1 {name=l100 lab=vss}
C {sym/lv_nmos.sym} 1800 800 0 0 {name=M26 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 770 0 1 {name=l101 lab=midp}
C {lab_pin.sym} 1820 830 0 1 {name=l102 lab=midn}
C {lab_pin.sym} 1780 800 0 0 {name=l103 lab=ref}
C {lab_pin.sym} 1820 800 0 1 {name=l104 lab=vss}
T {equalizes the inner nodes, which otherwise remember the last decision} 1780 850 0 0 0.15 0.15 {}
C {sym/lv_nmos.sym} 1400 900 0 0 {name=M18 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1420 870 0 1 {name=l105 lab=midp}
C {lab_pin.sym} 1420 930 0 1 {name=l106 lab=foot}
C {lab_pin.sym} 1380 900 0 0 {name=l107 lab=latp}
C {lab_pin.sym} 1420 900 0 1 {name=l108 lab=vss}
T {8/0.5: low Vth for speed at vcm, sets most of the offset. Two 4 um fingers share the drain.} 1380 950 0 0 0.15 0.15 {}
C {sym/lv_nmos.sym} 1600 900 0 0 {name=M19 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1620 870 0 1 {name=l109 lab=midn}
C {lab_pin.sym} 1620 930 0 1 {name=l110 lab=foot}
C {lab_pin.sym} 1580 900 0 0 {name=l111 lab=latn}
C {lab_pin.sym} 1620 900 0 1 {name=l112 lab=vss}
C {sym/lv_nmos.sym} 1500 1100 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1520 1070 0 1 {name=l113 lab=foot}
C {lab_pin.sym} 1520 1130 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1480 1100 0 0 {name=l115 lab=stb}
C {lab_pin.sym} 1520 1100 0 1 {name=l116 lab=vss}
T {Output latch} 2100 400 0 0 0.3 0.3 {}
T {Inverters keep the latch load equal on both sides, because a NAND input's load follows its held state} 2100 440 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 500 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 500 0 0 {name=l117 lab=setb}
C {lab_pin.sym} 2140 500 0 1 {name=l118 lab=set}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 700 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 700 0 0 {name=l119 lab=rstb}
C {lab_pin.sym} 2140 700 0 1 {name=l120 lab=rst}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 500 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 480 0 0 {name=l121 lab=set}
C {lab_pin.sym} 2340 520 0 0 {name=l122 lab=qp}
C {lab_pin.sym} 2460 500 0 1 {name=l123 lab=qn}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 700 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 680 0 0 {name=l124 lab=rst}
C {lab_pin.sym} 2340 720 0 0 {name=l125 lab=qn}
C {lab_pin.sym} 2460 700 0 1 {name=l126 lab=qp}
