Comparator thresholds of the flash and quant2, each on its own tap
.include $ROOT/build/phase_load.spice

* A 10 ns supply ramp, as in flash_tb and comp_offset, because a 2 ns one stopped in the bias cell's start-up
vdd vdd 0 pwl(0 0 10n {vdd})
vch vch 0 pwl(0 0 10n {vdd/2})
vcmin cmin 0 pwl(0 0 10n 0.6)

* bias cell with the OTA input diodes; the twelve comparators are its whole comparator load
xbias ib_ota1 ib_ota2 ib_comp vcmi vdd 0 bias
xdiode1 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* references and taps
xrefs vrefp vcm vrefn r1 r3 r5 r7 r9 r11 r13 r15 vdd 0 refs

* 40 MHz clock through a kit inverter into clkgen, falling at 17.5 ns + k T. The load is the converter's less
* the flash; quant2's four comparators are counted twice, a small excess on stb and phi2d.
vsrc src 0 pulse({vdd} 0 5n 50p 50p 12.45n 25n)
xin clk src vdd 0 sg13g2_inv_4
xclkgen clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db stb vdd 0 clkgen
xload phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db stb vch vdd 0 phase_load_flash

* far-plate drives of the flash and of quant2
xtrk trk phi2db vdd 0 sg13g2_buf_4
xtrkb trkb phi2d vdd 0 sg13g2_buf_4
xqtrk qtrk phi2db vdd 0 sg13g2_buf_2
xqtrkb qtrkb phi2d vdd 0 sg13g2_buf_2

* Step per cycle of the bench's tracking loops in volts, changed at the clk falls: none for five cycles while
* the bias starts, 1 mV for ten, so each input walks up to 10 mV to its comparator's threshold, then 0.25 mV
* for six, across it. A binary search from 6 mV failed: a wrong first decision at ss_hot sent it out of reach.
vrate rate 0 pwl(0 0 117.5n 0 117.6n 1m 367.5n 1m 367.6n 0.25m)

* Each comparator's input is its own tap difference plus a tracking level. The level's capacitor takes a
* current that lowers the input while the comparator says high and raises it while it says low.

* f0
bf0thr thr_f0 0 v = v(r1) - v(r15)
cf0acc acc_f0 0 1p
rf0acc acc_f0 0 1T
bf0acc 0 acc_f0 i = -40u*v(rate)*tanh(20*(v(t1_0)/max(v(vdd), 0.5) - 0.5))
bf0p f0_ps 0 v = v(cmin) + (v(thr_f0) + v(acc_f0))/2
bf0n f0_ns 0 v = v(cmin) - (v(thr_f0) + v(acc_f0))/2
rf0p f0_ps f0_p 100
rf0n f0_ns f0_n 100
bf0x x_f0 0 v = v(f0_p) - v(f0_n)
xf0 f0_p f0_n r1 r15 vcm trk trkb phi2d stb q_f0 qb_f0 ib_comp 0 vdd 0 comp
xf0g t1_0 qb_f0 vdd vdd 0 sg13g2_nand2_2
xf0w t1_0 0 cparasitic c=10f

* f1
bf1thr thr_f1 0 v = v(r3) - v(r13)
cf1acc acc_f1 0 1p
rf1acc acc_f1 0 1T
bf1acc 0 acc_f1 i = -40u*v(rate)*tanh(20*(v(t1_1)/max(v(vdd), 0.5) - 0.5))
bf1p f1_ps 0 v = v(cmin) + (v(thr_f1) + v(acc_f1))/2
bf1n f1_ns 0 v = v(cmin) - (v(thr_f1) + v(acc_f1))/2
rf1p f1_ps f1_p 100
rf1n f1_ns f1_n 100
bf1x x_f1 0 v = v(f1_p) - v(f1_n)
xf1 f1_p f1_n r3 r13 vcm trk trkb phi2d stb q_f1 qb_f1 ib_comp 0 vdd 0 comp
xf1g t1_1 qb_f1 vdd vdd 0 sg13g2_nand2_2
xf1w t1_1 0 cparasitic c=10f

* f2
bf2thr thr_f2 0 v = v(r5) - v(r11)
cf2acc acc_f2 0 1p
rf2acc acc_f2 0 1T
bf2acc 0 acc_f2 i = -40u*v(rate)*tanh(20*(v(t1_2)/max(v(vdd), 0.5) - 0.5))
bf2p f2_ps 0 v = v(cmin) + (v(thr_f2) + v(acc_f2))/2
bf2n f2_ns 0 v = v(cmin) - (v(thr_f2) + v(acc_f2))/2
rf2p f2_ps f2_p 100
rf2n f2_ns f2_n 100
bf2x x_f2 0 v = v(f2_p) - v(f2_n)
xf2 f2_p f2_n r5 r11 vcm trk trkb phi2d stb q_f2 qb_f2 ib_comp 0 vdd 0 comp
xf2g t1_2 qb_f2 vdd vdd 0 sg13g2_nand2_2
xf2w t1_2 0 cparasitic c=10f

* f3
bf3thr thr_f3 0 v = v(r7) - v(r9)
cf3acc acc_f3 0 1p
rf3acc acc_f3 0 1T
bf3acc 0 acc_f3 i = -40u*v(rate)*tanh(20*(v(t1_3)/max(v(vdd), 0.5) - 0.5))
bf3p f3_ps 0 v = v(cmin) + (v(thr_f3) + v(acc_f3))/2
bf3n f3_ns 0 v = v(cmin) - (v(thr_f3) + v(acc_f3))/2
rf3p f3_ps f3_p 100
rf3n f3_ns f3_n 100
bf3x x_f3 0 v = v(f3_p) - v(f3_n)
xf3 f3_p f3_n r7 r9 vcm trk trkb phi2d stb q_f3 qb_f3 ib_comp 0 vdd 0 comp
xf3g t1_3 qb_f3 vdd vdd 0 sg13g2_nand2_2
xf3w t1_3 0 cparasitic c=10f

* f4
bf4thr thr_f4 0 v = v(r9) - v(r7)
cf4acc acc_f4 0 1p
rf4acc acc_f4 0 1T
bf4acc 0 acc_f4 i = -40u*v(rate)*tanh(20*(v(t1_4)/max(v(vdd), 0.5) - 0.5))
bf4p f4_ps 0 v = v(cmin) + (v(thr_f4) + v(acc_f4))/2
bf4n f4_ns 0 v = v(cmin) - (v(thr_f4) + v(acc_f4))/2
rf4p f4_ps f4_p 100
rf4n f4_ns f4_n 100
bf4x x_f4 0 v = v(f4_p) - v(f4_n)
xf4 f4_p f4_n r9 r7 vcm trk trkb phi2d stb q_f4 qb_f4 ib_comp 0 vdd 0 comp
xf4g t1_4 qb_f4 0 vdd 0 sg13g2_nor2_2
xf4w t1_4 0 cparasitic c=10f

* f5
bf5thr thr_f5 0 v = v(r11) - v(r5)
cf5acc acc_f5 0 1p
rf5acc acc_f5 0 1T
bf5acc 0 acc_f5 i = -40u*v(rate)*tanh(20*(v(t1_5)/max(v(vdd), 0.5) - 0.5))
bf5p f5_ps 0 v = v(cmin) + (v(thr_f5) + v(acc_f5))/2
bf5n f5_ns 0 v = v(cmin) - (v(thr_f5) + v(acc_f5))/2
rf5p f5_ps f5_p 100
rf5n f5_ns f5_n 100
bf5x x_f5 0 v = v(f5_p) - v(f5_n)
xf5 f5_p f5_n r11 r5 vcm trk trkb phi2d stb q_f5 qb_f5 ib_comp 0 vdd 0 comp
xf5g t1_5 qb_f5 0 vdd 0 sg13g2_nor2_2
xf5w t1_5 0 cparasitic c=10f

* f6
bf6thr thr_f6 0 v = v(r13) - v(r3)
cf6acc acc_f6 0 1p
rf6acc acc_f6 0 1T
bf6acc 0 acc_f6 i = -40u*v(rate)*tanh(20*(v(t1_6)/max(v(vdd), 0.5) - 0.5))
bf6p f6_ps 0 v = v(cmin) + (v(thr_f6) + v(acc_f6))/2
bf6n f6_ns 0 v = v(cmin) - (v(thr_f6) + v(acc_f6))/2
rf6p f6_ps f6_p 100
rf6n f6_ns f6_n 100
bf6x x_f6 0 v = v(f6_p) - v(f6_n)
xf6 f6_p f6_n r13 r3 vcm trk trkb phi2d stb q_f6 qb_f6 ib_comp 0 vdd 0 comp
xf6g t1_6 qb_f6 0 vdd 0 sg13g2_nor2_2
xf6w t1_6 0 cparasitic c=10f

* f7
bf7thr thr_f7 0 v = v(r15) - v(r1)
cf7acc acc_f7 0 1p
rf7acc acc_f7 0 1T
bf7acc 0 acc_f7 i = -40u*v(rate)*tanh(20*(v(t1_7)/max(v(vdd), 0.5) - 0.5))
bf7p f7_ps 0 v = v(cmin) + (v(thr_f7) + v(acc_f7))/2
bf7n f7_ns 0 v = v(cmin) - (v(thr_f7) + v(acc_f7))/2
rf7p f7_ps f7_p 100
rf7n f7_ns f7_n 100
bf7x x_f7 0 v = v(f7_p) - v(f7_n)
xf7 f7_p f7_n r15 r1 vcm trk trkb phi2d stb q_f7 qb_f7 ib_comp 0 vdd 0 comp
xf7g t1_7 qb_f7 0 vdd 0 sg13g2_nor2_2
xf7w t1_7 0 cparasitic c=10f

* q0
bq0thr thr_q0 0 v = v(r5) - v(r11)
cq0acc acc_q0 0 1p
rq0acc acc_q0 0 1T
bq0acc 0 acc_q0 i = -40u*v(rate)*tanh(20*(v(t2_0)/max(v(vdd), 0.5) - 0.5))
bq0p q0_ps 0 v = v(vcm) + (v(thr_q0) + v(acc_q0))/2
bq0n q0_ns 0 v = v(vcm) - (v(thr_q0) + v(acc_q0))/2
rq0p q0_ps q0_p 100
rq0n q0_ns q0_n 100
bq0x x_q0 0 v = v(q0_p) - v(q0_n)
xq0 q0_p q0_n r5 r11 vcm qtrk qtrkb phi2d stb q_q0 qb_q0 ib_comp 0 vdd 0 comp
xq0g t2_0 qb_q0 vdd 0 sg13g2_inv_2
xq0w t2_0 0 cparasitic c=10f

* q1
bq1thr thr_q1 0 v = v(r7) - v(r9)
cq1acc acc_q1 0 1p
rq1acc acc_q1 0 1T
bq1acc 0 acc_q1 i = -40u*v(rate)*tanh(20*(v(t2_1)/max(v(vdd), 0.5) - 0.5))
bq1p q1_ps 0 v = v(vcm) + (v(thr_q1) + v(acc_q1))/2
bq1n q1_ns 0 v = v(vcm) - (v(thr_q1) + v(acc_q1))/2
rq1p q1_ps q1_p 100
rq1n q1_ns q1_n 100
bq1x x_q1 0 v = v(q1_p) - v(q1_n)
xq1 q1_p q1_n r7 r9 vcm qtrk qtrkb phi2d stb q_q1 qb_q1 ib_comp 0 vdd 0 comp
xq1g t2_1 qb_q1 vdd 0 sg13g2_inv_2
xq1w t2_1 0 cparasitic c=10f

* q2
bq2thr thr_q2 0 v = v(r9) - v(r7)
cq2acc acc_q2 0 1p
rq2acc acc_q2 0 1T
bq2acc 0 acc_q2 i = -40u*v(rate)*tanh(20*(v(t2_2)/max(v(vdd), 0.5) - 0.5))
bq2p q2_ps 0 v = v(vcm) + (v(thr_q2) + v(acc_q2))/2
bq2n q2_ns 0 v = v(vcm) - (v(thr_q2) + v(acc_q2))/2
rq2p q2_ps q2_p 100
rq2n q2_ns q2_n 100
bq2x x_q2 0 v = v(q2_p) - v(q2_n)
xq2 q2_p q2_n r9 r7 vcm qtrk qtrkb phi2d stb q_q2 qb_q2 ib_comp 0 vdd 0 comp
xq2g t2_2 qb_q2 vdd 0 sg13g2_inv_2
xq2w t2_2 0 cparasitic c=10f

* q3
bq3thr thr_q3 0 v = v(r11) - v(r5)
cq3acc acc_q3 0 1p
rq3acc acc_q3 0 1T
bq3acc 0 acc_q3 i = -40u*v(rate)*tanh(20*(v(t2_3)/max(v(vdd), 0.5) - 0.5))
bq3p q3_ps 0 v = v(vcm) + (v(thr_q3) + v(acc_q3))/2
bq3n q3_ns 0 v = v(vcm) - (v(thr_q3) + v(acc_q3))/2
rq3p q3_ps q3_p 100
rq3n q3_ns q3_n 100
bq3x x_q3 0 v = v(q3_p) - v(q3_n)
xq3 q3_p q3_n r11 r5 vcm qtrk qtrkb phi2d stb q_q3 qb_q3 ib_comp 0 vdd 0 comp
xq3g t2_3 qb_q3 vdd 0 sg13g2_inv_2
xq3w t2_3 0 cparasitic c=10f

* 1 Tohm from every node to ground carries the bias cell through its turn-on, as in comp_offset. reltol 1e-3
* moved every threshold by less than 0.08 mV from a run at 1e-4 (tt, schematic) and takes less than half the time.
.options method=gear reltol=1e-3 rshunt=1e12
.save v(clk) v(stb) v(vdd) v(vrefp) v(vrefn) v(x_f0) v(x_f1) v(x_f2) v(x_f3) v(x_f4) v(x_f5) v(x_f6) v(x_f7) v(x_q0) v(x_q1) v(x_q2) v(x_q3) v(thr_f0) v(thr_f1) v(thr_f2) v(thr_f3) v(thr_f4) v(thr_f5) v(thr_f6) v(thr_f7) v(thr_q0) v(thr_q1) v(thr_q2) v(thr_q3) v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5) v(t1_6) v(t1_7) v(t2_0) v(t2_1) v(t2_2) v(t2_3)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 20p 520n 0 100p
rusage time
wrdata comparators.dat v(clk) v(stb) v(vdd) v(vrefp) v(vrefn) v(x_f0) v(x_f1) v(x_f2) v(x_f3) v(x_f4) v(x_f5) v(x_f6) v(x_f7) v(x_q0) v(x_q1) v(x_q2) v(x_q3) v(thr_f0) v(thr_f1) v(thr_f2) v(thr_f3) v(thr_f4) v(thr_f5) v(thr_f6) v(thr_f7) v(thr_q0) v(thr_q1) v(thr_q2) v(thr_q3) v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5) v(t1_6) v(t1_7) v(t2_0) v(t2_1) v(t2_2) v(t2_3)
.endc
.end
