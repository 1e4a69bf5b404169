v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Two-phase clock generator} 0 -500 0 0 0.5 0.5 {}
T {three sd3 gates: phi2d 1.16 ns after phi2 at tt, 1.49 ns at ss_cold (clkgen_tb under the converter's phase load, schematic)} 0 700 0 0 0.2 0.2 {}
T {feedback taken from phi1d and phi2d, so the output buffers count in the non-overlap} 0 740 0 0 0.2 0.2 {}
T {output stages of 64 fingers (four inv_16): 10-90 % edges under 100 ps into 0.3 pF at ss_cold} 1000 -80 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -300 -400 0 0 {name=p2 lab=phi1}
C {opin.sym} -300 -370 0 0 {name=p3 lab=phi1b}
C {opin.sym} -300 -340 0 0 {name=p4 lab=phi1d}
C {opin.sym} -300 -310 0 0 {name=p5 lab=phi1db}
C {opin.sym} -300 -280 0 0 {name=p6 lab=phi2}
C {opin.sym} -300 -250 0 0 {name=p7 lab=phi2b}
C {opin.sym} -300 -220 0 0 {name=p8 lab=phi2d}
C {opin.sym} -300 -190 0 0 {name=p9 lab=phi2db}
C {opin.sym} -300 -160 0 0 {name=p10 lab=stb}
C {iopin.sym} -400 -130 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p12 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=ab}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 100 0 0 {name=l3 lab=ab}
C {lab_pin.sym} 40 100 0 1 {name=l4 lab=a}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 300 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -20 0 0 {name=l5 lab=ab}
C {lab_pin.sym} 240 20 0 0 {name=l6 lab=fb2}
C {lab_pin.sym} 360 0 0 1 {name=l7 lab=p1}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 300 300 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 280 0 0 {name=l8 lab=a}
C {lab_pin.sym} 240 320 0 0 {name=l9 lab=fb1}
C {lab_pin.sym} 360 300 0 1 {name=l10 lab=p2}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 300 150 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 150 0 0 {name=l11 lab=p1}
C {lab_pin.sym} 340 150 0 1 {name=l12 lab=p1d}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 450 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 450 0 0 {name=l13 lab=p2}
C {lab_pin.sym} 340 450 0 1 {name=l14 lab=q1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 450 450 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 450 0 0 {name=l15 lab=q1}
C {lab_pin.sym} 490 450 0 1 {name=l16 lab=q2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 450 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 450 0 0 {name=l17 lab=q2}
C {lab_pin.sym} 640 450 0 1 {name=l18 lab=q3}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 800 450 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 430 0 0 {name=l19 lab=p2}
C {lab_pin.sym} 740 470 0 0 {name=l20 lab=q3}
C {lab_pin.sym} 860 450 0 1 {name=l21 lab=p2d}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 0 0 0 {name=x10a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 0 0 0 {name=l22 lab=p1}
C {lab_pin.sym} 1040 0 0 1 {name=l23 lab=p1n}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1150 0 0 0 {name=x10b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 0 0 0 {name=l24 lab=p1n}
C {lab_pin.sym} 1190 0 0 1 {name=l25 lab=p1q}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 150 0 0 {name=x11a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 150 0 0 {name=l44 lab=p1d}
C {lab_pin.sym} 1040 150 0 1 {name=l45 lab=p1dn}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1150 150 0 0 {name=x11b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 150 0 0 {name=l46 lab=p1dn}
C {lab_pin.sym} 1190 150 0 1 {name=l47 lab=p1dq}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 300 0 0 {name=x12a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 300 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 1040 300 0 1 {name=l67 lab=p2n}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1150 300 0 0 {name=x12b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 300 0 0 {name=l68 lab=p2n}
C {lab_pin.sym} 1190 300 0 1 {name=l69 lab=p2q}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 450 0 0 {name=x13a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 450 0 0 {name=l88 lab=p2d}
C {lab_pin.sym} 1040 450 0 1 {name=l89 lab=p2dn}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1150 450 0 0 {name=x13b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 450 0 0 {name=l90 lab=p2dn}
C {lab_pin.sym} 1190 450 0 1 {name=l91 lab=p2dq}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2300 150 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2260 150 0 0 {name=l110 lab=phi1d}
C {lab_pin.sym} 2340 150 0 1 {name=l111 lab=fb1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2300 450 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2260 450 0 0 {name=l112 lab=phi2d}
C {lab_pin.sym} 2340 450 0 1 {name=l113 lab=fb2}
T {stb rises when phi1 falls, the sampling instant, and falls when phi2d rises, so the comparators take it ungated} 2200 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 2300 0 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2240 -40 0 0 {name=l114 lab=a}
C {lab_pin.sym} 2240 0 0 0 {name=l115 lab=phi2d}
C {lab_pin.sym} 2240 40 0 0 {name=l121 lab=phi1}
C {lab_pin.sym} 2360 0 0 1 {name=l116 lab=sn}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2450 0 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2410 0 0 0 {name=l117 lab=sn}
C {lab_pin.sym} 2490 0 0 1 {name=l118 lab=sp}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2600 0 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2560 0 0 0 {name=l119 lab=sp}
C {lab_pin.sym} 2640 0 0 1 {name=l120 lab=stb}
C {sym/lv_pmos.sym} 2400 -400 0 0 {name=M10cp l=0.13u w=35.84u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X as=7.482p ad=6.810p ps=53.68u pd=48.00u}
C {sym/lv_nmos.sym} 2400 -300 0 0 {name=M10cn l=0.13u w=23.68u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X as=4.944p ad=4.500p ps=40.00u pd=35.84u}
C {lab_pin.sym} 2420 -430 0 1 {name=l10c1 lab=vdd}
C {lab_pin.sym} 2420 -400 0 1 {name=l10c2 lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l10c3 lab=p1q}
C {lab_pin.sym} 2420 -370 0 1 {name=l10c4 lab=p1r}
C {lab_pin.sym} 2420 -330 0 1 {name=l10c5 lab=p1r}
C {lab_pin.sym} 2380 -300 0 0 {name=l10c6 lab=p1q}
C {lab_pin.sym} 2420 -270 0 1 {name=l10c7 lab=vss}
C {lab_pin.sym} 2420 -300 0 1 {name=l10c8 lab=vss}
T {two inv_16 as one device} 2360 -480 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 2600 -400 0 0 {name=M10pp l=0.13u w=71.68u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X as=14.964p ad=13.620p ps=107.36u pd=96.00u}
C {sym/lv_nmos.sym} 2600 -300 0 0 {name=M10pn l=0.13u w=47.36u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X as=9.888p ad=9.000p ps=80.00u pd=71.68u}
C {lab_pin.sym} 2620 -430 0 1 {name=l10p1 lab=vdd}
C {lab_pin.sym} 2620 -400 0 1 {name=l10p2 lab=vdd}
C {lab_pin.sym} 2580 -400 0 0 {name=l10p3 lab=p1q}
C {lab_pin.sym} 2620 -370 0 1 {name=l10p4 lab=phi1b}
C {lab_pin.sym} 2620 -330 0 1 {name=l10p5 lab=phi1b}
C {lab_pin.sym} 2580 -300 0 0 {name=l10p6 lab=p1q}
C {lab_pin.sym} 2620 -270 0 1 {name=l10p7 lab=vss}
C {lab_pin.sym} 2620 -300 0 1 {name=l10p8 lab=vss}
T {four inv_16 as one device} 2560 -480 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 2800 -400 0 0 {name=M10qp l=0.13u w=71.68u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X as=14.964p ad=13.620p ps=107.36u pd=96.00u}
C {sym/lv_nmos.sym} 2800 -300 0 0 {name=M10qn l=0.13u w=47.36u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X as=9.888p ad=9.000p ps=80.00u pd=71.68u}
C {lab_pin.sym} 2820 -430 0 1 {name=l10q1 lab=vdd}
C {lab_pin.sym} 2820 -400 0 1 {name=l10q2 lab=vdd}
C {lab_pin.sym} 2780 -400 0 0 {name=l10q3 lab=p1r}
C {lab_pin.sym} 2820 -370 0 1 {name=l10q4 lab=phi1}
C {lab_pin.sym} 2820 -330 0 1 {name=l10q5 lab=phi1}
C {lab_pin.sym} 2780 -300 0 0 {name=l10q6 lab=p1r}
C {lab_pin.sym} 2820 -270 0 1 {name=l10q7 lab=vss}
C {lab_pin.sym} 2820 -300 0 1 {name=l10q8 lab=vss}
T {four inv_16 as one device} 2760 -480 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 2400 -100 0 0 {name=M11cp l=0.13u w=35.84u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X as=7.482p ad=6.810p ps=53.68u pd=48.00u}
C {sym/lv_nmos.sym} 2400 0 0 0 {name=M11cn l=0.13u w=23.68u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X as=4.944p ad=4.500p ps=40.00u pd=35.84u}
C {lab_pin.sym} 2420 -130 0 1 {name=l11c1 lab=vdd}
C {lab_pin.sym} 2420 -100 0 1 {name=l11c2 lab=vdd}
C {lab_pin.sym} 2380 -100 0 0 {name=l11c3 lab=p1dq}
C {lab_pin.sym} 2420 -70 0 1 {name=l11c4 lab=p1dr}
C {lab_pin.sym} 2420 -30 0 1 {name=l11c5 lab=p1dr}
C {lab_pin.sym} 2380 0 0 0 {name=l11c6 lab=p1dq}
C {lab_pin.sym} 2420 30 0 1 {name=l11c7 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l11c8 lab=vss}
T {two inv_16 as one device} 2360 -180 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 2600 -100 0 0 {name=M11pp l=0.13u w=71.68u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X as=14.964p ad=13.620p ps=107.36u pd=96.00u}
C {sym/lv_nmos.sym} 2600 0 0 0 {name=M11pn l=0.13u w=47.36u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X as=9.888p ad=9.000p ps=80.00u pd=71.68u}
C {lab_pin.sym} 2620 -130 0 1 {name=l11p1 lab=vdd}
C {lab_pin.sym} 2620 -100 0 1 {name=l11p2 lab=vdd}
C {lab_pin.sym} 2580 -100 0 0 {name=l11p3 lab=p1dq}
C {lab_pin.sym} 2620 -70 0 1 {name=l11p4 lab=phi1db}
C {lab_pin.sym} 2620 -30 0 1 {name=l11p5 lab=phi1db}
C {lab_pin.sym} 2580 0 0 0 {name=l11p6 lab=p1dq}
C {lab_pin.sym} 2620 30 0 1 {name=l11p7 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l11p8 lab=vss}
T {four inv_16 as one device} 2560 -180 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 2800 -100 0 0 {name=M11qp l=0.13u w=71.68u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X as=14.964p ad=13.620p ps=107.36u pd=96.00u}
C {sym/lv_nmos.sym} 2800 0 0 0 {name=M11qn l=0.13u w=47.36u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X as=9.888p ad=9.000p ps=80.00u pd=71.68u}
C {lab_pin.sym} 2820 -130 0 1 {name=l11q1 lab=vdd}
C {lab_pin.sym} 2820 -100 0 1 {name=l11q2 lab=vdd}
C {lab_pin.sym} 2780 -100 0 0 {name=l11q3 lab=p1dr}
C {lab_pin.sym} 2820 -70 0 1 {name=l11q4 lab=phi1d}
C {lab_pin.sym} 2820 -30 0 1 {name=l11q5 lab=phi1d}
C {lab_pin.sym} 2780 0 0 0 {name=l11q6 lab=p1dr}
C {lab_pin.sym} 2820 30 0 1 {name=l11q7 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l11q8 lab=vss}
T {four inv_16 as one device} 2760 -180 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 2400 200 0 0 {name=M12cp l=0.13u w=35.84u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X as=7.482p ad=6.810p ps=53.68u pd=48.00u}
C {sym/lv_nmos.sym} 2400 300 0 0 {name=M12cn l=0.13u w=23.68u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X as=4.944p ad=4.500p ps=40.00u pd=35.84u}
C {lab_pin.sym} 2420 170 0 1 {name=l12c1 lab=vdd}
C {lab_pin.sym} 2420 200 0 1 {name=l12c2 lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=l12c3 lab=p2q}
C {lab_pin.sym} 2420 230 0 1 {name=l12c4 lab=p2r}
C {lab_pin.sym} 2420 270 0 1 {name=l12c5 lab=p2r}
C {lab_pin.sym} 2380 300 0 0 {name=l12c6 lab=p2q}
C {lab_pin.sym} 2420 330 0 1 {name=l12c7 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l12c8 lab=vss}
T {two inv_16 as one device} 2360 120 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 2600 200 0 0 {name=M12pp l=0.13u w=71.68u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X as=14.964p ad=13.620p ps=107.36u pd=96.00u}
C {sym/lv_nmos.sym} 2600 300 0 0 {name=M12pn l=0.13u w=47.36u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X as=9.888p ad=9.000p ps=80.00u pd=71.68u}
C {lab_pin.sym} 2620 170 0 1 {name=l12p1 lab=vdd}
C {lab_pin.sym} 2620 200 0 1 {name=l12p2 lab=vdd}
C {lab_pin.sym} 2580 200 0 0 {name=l12p3 lab=p2q}
C {lab_pin.sym} 2620 230 0 1 {name=l12p4 lab=phi2b}
C {lab_pin.sym} 2620 270 0 1 {name=l12p5 lab=phi2b}
C {lab_pin.sym} 2580 300 0 0 {name=l12p6 lab=p2q}
C {lab_pin.sym} 2620 330 0 1 {name=l12p7 lab=vss}
C {lab_pin.sym} 2620 300 0 1 {name=l12p8 lab=vss}
T {four inv_16 as one device} 2560 120 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 2800 200 0 0 {name=M12qp l=0.13u w=71.68u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X as=14.964p ad=13.620p ps=107.36u pd=96.00u}
C {sym/lv_nmos.sym} 2800 300 0 0 {name=M12qn l=0.13u w=47.36u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X as=9.888p ad=9.000p ps=80.00u pd=71.68u}
C {lab_pin.sym} 2820 170 0 1 {name=l12q1 lab=vdd}
C {lab_pin.sym} 2820 200 0 1 {name=l12q2 lab=vdd}
C {lab_pin.sym} 2780 200 0 0 {name=l12q3 lab=p2r}
C {lab_pin.sym} 2820 230 0 1 {name=l12q4 lab=phi2}
C {lab_pin.sym} 2820 270 0 1 {name=l12q5 lab=phi2}
C {lab_pin.sym} 2780 300 0 0 {name=l12q6 lab=p2r}
C {lab_pin.sym} 2820 330 0 1 {name=l12q7 lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l12q8 lab=vss}
T {four inv_16 as one device} 2760 120 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 2400 500 0 0 {name=M13cp l=0.13u w=35.84u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X as=7.482p ad=6.810p ps=53.68u pd=48.00u}
C {sym/lv_nmos.sym} 2400 600 0 0 {name=M13cn l=0.13u w=23.68u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X as=4.944p ad=4.500p ps=40.00u pd=35.84u}
C {lab_pin.sym} 2420 470 0 1 {name=l13c1 lab=vdd}
C {lab_pin.sym} 2420 500 0 1 {name=l13c2 lab=vdd}
C {lab_pin.sym} 2380 500 0 0 {name=l13c3 lab=p2dq}
C {lab_pin.sym} 2420 530 0 1 {name=l13c4 lab=p2dr}
C {lab_pin.sym} 2420 570 0 1 {name=l13c5 lab=p2dr}
C {lab_pin.sym} 2380 600 0 0 {name=l13c6 lab=p2dq}
C {lab_pin.sym} 2420 630 0 1 {name=l13c7 lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l13c8 lab=vss}
T {two inv_16 as one device} 2360 420 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 2600 500 0 0 {name=M13pp l=0.13u w=71.68u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X as=14.964p ad=13.620p ps=107.36u pd=96.00u}
C {sym/lv_nmos.sym} 2600 600 0 0 {name=M13pn l=0.13u w=47.36u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X as=9.888p ad=9.000p ps=80.00u pd=71.68u}
C {lab_pin.sym} 2620 470 0 1 {name=l13p1 lab=vdd}
C {lab_pin.sym} 2620 500 0 1 {name=l13p2 lab=vdd}
C {lab_pin.sym} 2580 500 0 0 {name=l13p3 lab=p2dq}
C {lab_pin.sym} 2620 530 0 1 {name=l13p4 lab=phi2db}
C {lab_pin.sym} 2620 570 0 1 {name=l13p5 lab=phi2db}
C {lab_pin.sym} 2580 600 0 0 {name=l13p6 lab=p2dq}
C {lab_pin.sym} 2620 630 0 1 {name=l13p7 lab=vss}
C {lab_pin.sym} 2620 600 0 1 {name=l13p8 lab=vss}
T {four inv_16 as one device} 2560 420 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 2800 500 0 0 {name=M13qp l=0.13u w=71.68u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X as=14.964p ad=13.620p ps=107.36u pd=96.00u}
C {sym/lv_nmos.sym} 2800 600 0 0 {name=M13qn l=0.13u w=47.36u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X as=9.888p ad=9.000p ps=80.00u pd=71.68u}
C {lab_pin.sym} 2820 470 0 1 {name=l13q1 lab=vdd}
C {lab_pin.sym} 2820 500 0 1 {name=l13q2 lab=vdd}
C {lab_pin.sym} 2780 500 0 0 {name=l13q3 lab=p2dr}
C {lab_pin.sym} 2820 530 0 1 {name=l13q4 lab=phi2d}
C {lab_pin.sym} 2820 570 0 1 {name=l13q5 lab=phi2d}
C {lab_pin.sym} 2780 600 0 0 {name=l13q6 lab=p2dr}
C {lab_pin.sym} 2820 630 0 1 {name=l13q7 lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l13q8 lab=vss}
T {four inv_16 as one device} 2760 420 0 0 0.2 0.2 {}
