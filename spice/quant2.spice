* Five-level second quantizer

.subckt quant2 v2p v2n r5 r7 r9 r11 vcm ib_comp phi1d phi1db phi2d phi2db stb t2_0 t2_1 t2_2 t2_3 vdd vss

* phi1d and phi1db are not used, because the comparators follow v2 whenever phi2d is low.

* drive the far plates as the flash does, with stb ungated
xtrk trk phi2db vdd vss sg13g2_buf_2
xtrkb trkb phi2d vdd vss sg13g2_buf_2

* compare at +-0.05 and +-0.15 V with the preamps always on
xc3 v2p v2n r11 r5 vcm trk trkb phi2d stb q3 qb3 ib_comp vss vdd vss comp
xc2 v2p v2n r9 r7 vcm trk trkb phi2d stb q2 qb2 ib_comp vss vdd vss comp
xc1 v2p v2n r7 r9 vcm trk trkb phi2d stb q1 qb1 ib_comp vss vdd vss comp
xc0 v2p v2n r5 r11 vcm trk trkb phi2d stb q0 qb0 ib_comp vss vdd vss comp

* buffer the codes
xg3 t2_3 qb3 vdd vss sg13g2_inv_2
xg2 t2_2 qb2 vdd vss sg13g2_inv_2
xg1 t2_1 qb1 vdd vss sg13g2_inv_2
xg0 t2_0 qb0 vdd vss sg13g2_inv_2

* add wire loads, about 80 um a line
xwp v2p vss cparasitic c=10f
xwn v2n vss cparasitic c=10f
xwstb stb vss cparasitic c=10f
xwtrk trk vss cparasitic c=10f
xwtrkb trkb vss cparasitic c=10f
.ends quant2
