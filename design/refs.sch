v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} 0 -300 0 0 0.5 0.5 {}
T {48 equal rppd units, 21 ohm each: 1.2 mA at 1.2 V, so vrefp and vrefn see about 220 ohm} 0 -240 0 0 0.2 0.2 {}
T {Thirds use the same unit as the taps, so contact resistance cannot skew vrefp and vrefn} 0 -210 0 0 0.2 0.2 {}
T {2 pF each: with the string they recover from the DAC charge with a time constant under 1 ns, early in phi2d} 800 -240 0 0 0.2 0.2 {}
C {opin.sym} -400 -200 0 0 {name=p1 lab=vrefp}
C {opin.sym} -400 -170 0 0 {name=p2 lab=vcm}
C {opin.sym} -400 -140 0 0 {name=p3 lab=vrefn}
C {opin.sym} -400 -110 0 0 {name=p4 lab=r1}
C {opin.sym} -400 -80 0 0 {name=p5 lab=r3}
C {opin.sym} -400 -50 0 0 {name=p6 lab=r5}
C {opin.sym} -400 -20 0 0 {name=p7 lab=r7}
C {opin.sym} -400 10 0 0 {name=p8 lab=r9}
C {opin.sym} -400 40 0 0 {name=p9 lab=r11}
C {opin.sym} -400 70 0 0 {name=p10 lab=r13}
C {opin.sym} -400 100 0 0 {name=p11 lab=r15}
C {iopin.sym} -400 130 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p13 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RB1 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l1 lab=b1}
C {lab_pin.sym} 0 1630 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RB2 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l3 lab=b2}
C {lab_pin.sym} 0 1530 0 1 {name=l4 lab=b1}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RB3 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l5 lab=b3}
C {lab_pin.sym} 0 1430 0 1 {name=l6 lab=b2}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RB4 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l7 lab=b4}
C {lab_pin.sym} 0 1330 0 1 {name=l8 lab=b3}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RB5 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l9 lab=b5}
C {lab_pin.sym} 0 1230 0 1 {name=l10 lab=b4}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RB6 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l11 lab=b6}
C {lab_pin.sym} 0 1130 0 1 {name=l12 lab=b5}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RB7 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l13 lab=b7}
C {lab_pin.sym} 0 1030 0 1 {name=l14 lab=b6}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RB8 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l15 lab=b8}
C {lab_pin.sym} 0 930 0 1 {name=l16 lab=b7}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RB9 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l17 lab=b9}
C {lab_pin.sym} 0 830 0 1 {name=l18 lab=b8}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=RB10 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 1 {name=l19 lab=b10}
C {lab_pin.sym} 0 730 0 1 {name=l20 lab=b9}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RB11 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l21 lab=b11}
C {lab_pin.sym} 0 630 0 1 {name=l22 lab=b10}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RB12 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l23 lab=b12}
C {lab_pin.sym} 0 530 0 1 {name=l24 lab=b11}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RB13 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l25 lab=b13}
C {lab_pin.sym} 0 430 0 1 {name=l26 lab=b12}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RB14 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l27 lab=b14}
C {lab_pin.sym} 0 330 0 1 {name=l28 lab=b13}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RB15 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l29 lab=b15}
C {lab_pin.sym} 0 230 0 1 {name=l30 lab=b14}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RB16 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l31 lab=vrefn}
C {lab_pin.sym} 0 130 0 1 {name=l32 lab=b15}
C {sg13g2_pr/rppd.sym} 200 1600 0 0 {name=RM1 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1570 0 1 {name=l33 lab=r1}
C {lab_pin.sym} 200 1630 0 1 {name=l34 lab=vrefn}
C {sg13g2_pr/rppd.sym} 200 1500 0 0 {name=RM2 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1470 0 1 {name=l35 lab=t2}
C {lab_pin.sym} 200 1530 0 1 {name=l36 lab=r1}
C {sg13g2_pr/rppd.sym} 200 1400 0 0 {name=RM3 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1370 0 1 {name=l37 lab=r3}
C {lab_pin.sym} 200 1430 0 1 {name=l38 lab=t2}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=RM4 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1270 0 1 {name=l39 lab=t4}
C {lab_pin.sym} 200 1330 0 1 {name=l40 lab=r3}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RM5 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 1 {name=l41 lab=r5}
C {lab_pin.sym} 200 1230 0 1 {name=l42 lab=t4}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=RM6 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1070 0 1 {name=l43 lab=t6}
C {lab_pin.sym} 200 1130 0 1 {name=l44 lab=r5}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RM7 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 1 {name=l45 lab=r7}
C {lab_pin.sym} 200 1030 0 1 {name=l46 lab=t6}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=RM8 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 1 {name=l47 lab=vcm}
C {lab_pin.sym} 200 930 0 1 {name=l48 lab=r7}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RM9 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 1 {name=l49 lab=r9}
C {lab_pin.sym} 200 830 0 1 {name=l50 lab=vcm}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=RM10 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 1 {name=l51 lab=t10}
C {lab_pin.sym} 200 730 0 1 {name=l52 lab=r9}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RM11 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l53 lab=r11}
C {lab_pin.sym} 200 630 0 1 {name=l54 lab=t10}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=RM12 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 1 {name=l55 lab=t12}
C {lab_pin.sym} 200 530 0 1 {name=l56 lab=r11}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RM13 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 1 {name=l57 lab=r13}
C {lab_pin.sym} 200 430 0 1 {name=l58 lab=t12}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RM14 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 1 {name=l59 lab=t14}
C {lab_pin.sym} 200 330 0 1 {name=l60 lab=r13}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RM15 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l61 lab=r15}
C {lab_pin.sym} 200 230 0 1 {name=l62 lab=t14}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RM16 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 1 {name=l63 lab=vrefp}
C {lab_pin.sym} 200 130 0 1 {name=l64 lab=r15}
C {sg13g2_pr/rppd.sym} 400 1600 0 0 {name=RT1 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1570 0 1 {name=l65 lab=a1}
C {lab_pin.sym} 400 1630 0 1 {name=l66 lab=vrefp}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=RT2 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 1 {name=l67 lab=a2}
C {lab_pin.sym} 400 1530 0 1 {name=l68 lab=a1}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=RT3 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1370 0 1 {name=l69 lab=a3}
C {lab_pin.sym} 400 1430 0 1 {name=l70 lab=a2}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RT4 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1270 0 1 {name=l71 lab=a4}
C {lab_pin.sym} 400 1330 0 1 {name=l72 lab=a3}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RT5 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 1 {name=l73 lab=a5}
C {lab_pin.sym} 400 1230 0 1 {name=l74 lab=a4}
C {sg13g2_pr/rppd.sym} 400 1100 0 0 {name=RT6 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1070 0 1 {name=l75 lab=a6}
C {lab_pin.sym} 400 1130 0 1 {name=l76 lab=a5}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RT7 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 1 {name=l77 lab=a7}
C {lab_pin.sym} 400 1030 0 1 {name=l78 lab=a6}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RT8 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 1 {name=l79 lab=a8}
C {lab_pin.sym} 400 930 0 1 {name=l80 lab=a7}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RT9 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 1 {name=l81 lab=a9}
C {lab_pin.sym} 400 830 0 1 {name=l82 lab=a8}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=RT10 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 670 0 1 {name=l83 lab=a10}
C {lab_pin.sym} 400 730 0 1 {name=l84 lab=a9}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RT11 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l85 lab=a11}
C {lab_pin.sym} 400 630 0 1 {name=l86 lab=a10}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=RT12 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 1 {name=l87 lab=a12}
C {lab_pin.sym} 400 530 0 1 {name=l88 lab=a11}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RT13 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 1 {name=l89 lab=a13}
C {lab_pin.sym} 400 430 0 1 {name=l90 lab=a12}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RT14 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l91 lab=a14}
C {lab_pin.sym} 400 330 0 1 {name=l92 lab=a13}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RT15 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l93 lab=a15}
C {lab_pin.sym} 400 230 0 1 {name=l94 lab=a14}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RT16 w=32e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 400 130 0 1 {name=l96 lab=a15}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l97 lab=vrefp}
C {lab_pin.sym} 800 30 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CM model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l99 lab=vcm}
C {lab_pin.sym} 800 230 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l101 lab=vrefn}
C {lab_pin.sym} 800 430 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=CT1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l103 lab=r1}
C {lab_pin.sym} 1000 130 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CT3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l105 lab=r3}
C {lab_pin.sym} 1000 230 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CT5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l107 lab=r5}
C {lab_pin.sym} 1000 330 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CT7 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l109 lab=r7}
C {lab_pin.sym} 1000 430 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=CT9 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l111 lab=r9}
C {lab_pin.sym} 1000 530 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CT11 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l113 lab=r11}
C {lab_pin.sym} 1000 630 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=CT13 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 1 {name=l115 lab=r13}
C {lab_pin.sym} 1000 730 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CT15 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l117 lab=r15}
C {lab_pin.sym} 1000 830 0 1 {name=l118 lab=vss}
T {0.5 pF on each tap against up to 200 fF of comparator input capacitance} 1000 -40 0 0 0.2 0.2 {}
