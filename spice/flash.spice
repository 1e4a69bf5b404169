* Flash quantizer

.subckt flash vinp vinn r1 r3 r5 r7 r9 r11 r13 r15 vcm ib_comp bypass phi1d phi1db phi2d phi2db stb
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 vdd vss

* phi1d and phi1db are not used, because the comparators follow the input whenever phi2d is low.

* Take stb ungated: clkgen ends it when phi2d rises, so the latches reset while their inputs are clamped.
* An and2 with phi2db here cost 0.3 ns of the decision window at ss_cold.
* Delay trk and trkb by one buffer, so that the far plates switch after the preamp inputs are released.
xtrk trk phi2db vdd vss sg13g2_buf_4
xtrkb trkb phi2d vdd vss sg13g2_buf_4

* invert bypass for the low bits
xbypassb bypassb bypass vdd vss sg13g2_inv_1

* compare against rp - rn
xc7 vinp vinn r15 r1 vcm trk trkb phi2d stb q7 qb7 ib_comp bypass vdd vss comp
xc6 vinp vinn r13 r3 vcm trk trkb phi2d stb q6 qb6 ib_comp bypass vdd vss comp
xc5 vinp vinn r11 r5 vcm trk trkb phi2d stb q5 qb5 ib_comp bypass vdd vss comp
xc4 vinp vinn r9 r7 vcm trk trkb phi2d stb q4 qb4 ib_comp bypass vdd vss comp
xc3 vinp vinn r7 r9 vcm trk trkb phi2d stb q3 qb3 ib_comp bypass vdd vss comp
xc2 vinp vinn r5 r11 vcm trk trkb phi2d stb q2 qb2 ib_comp bypass vdd vss comp
xc1 vinp vinn r3 r13 vcm trk trkb phi2d stb q1 qb1 ib_comp bypass vdd vss comp
xc0 vinp vinn r1 r15 vcm trk trkb phi2d stb q0 qb0 ib_comp bypass vdd vss comp

* force t1 to 00001111 in bypass
xg7 t1_7 qb7 bypass vdd vss sg13g2_nor2_2
xg6 t1_6 qb6 bypass vdd vss sg13g2_nor2_2
xg5 t1_5 qb5 bypass vdd vss sg13g2_nor2_2
xg4 t1_4 qb4 bypass vdd vss sg13g2_nor2_2
xg3 t1_3 qb3 bypassb vdd vss sg13g2_nand2_2
xg2 t1_2 qb2 bypassb vdd vss sg13g2_nand2_2
xg1 t1_1 qb1 bypassb vdd vss sg13g2_nand2_2
xg0 t1_0 qb0 bypassb vdd vss sg13g2_nand2_2

* add wire loads, about 150 um a line
xwinp vinp vss cparasitic c=20f
xwinn vinn vss cparasitic c=20f
xwstb stb vss cparasitic c=20f
xwtrk trk vss cparasitic c=20f
xwtrkb trkb vss cparasitic c=20f
xwref phi2d vss cparasitic c=20f
xwbias ib_comp vss cparasitic c=20f
.ends flash
