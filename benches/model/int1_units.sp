Model parameters of int1 and int2: units as drawn, settling at the end of phi2d and output swings
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/build/phase_load.spice

* supply ramp and bench levels
vdd vdd 0 pwl(0 0 5n {vdd})
vch vch 0 {vdd/2}

* bias and references from their cells
xbias ib_ota1 ib_ota2 ib_comp vcmi vdd 0 bias
xrefs vrefp vcm vrefn r1 r3 r5 r7 r9 r11 r13 r15 vdd 0 refs

* The clock, the codes (unit levels c1_k, c2_k) and the input (kx in units of the span, ex in volts) are
* written below this line by vismash.model_params, because the cycle lengths and patterns are its own.
*@schedule

* Clock through a kit inverter into clkgen, loaded as in the converter. The load less int1 still holds int2's
* switches, so those are counted twice here, a small excess on every phase.
xck clk clk_in vdd 0 sg13g2_inv_4
xcg clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db stb vdd 0 clkgen
xload phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db stb vch vdd 0 phase_load_int1

* codes through kit buffers, as the flash and quant2 gates drive them
bc10 c10 0 v = v(vdd)*v(u1_0)
bc11 c11 0 v = v(vdd)*v(u1_1)
bc12 c12 0 v = v(vdd)*v(u1_2)
bc13 c13 0 v = v(vdd)*v(u1_3)
bc14 c14 0 v = v(vdd)*v(u1_4)
bc15 c15 0 v = v(vdd)*v(u1_5)
bc16 c16 0 v = v(vdd)*v(u1_6)
bc17 c17 0 v = v(vdd)*v(u1_7)
bc20 c20 0 v = v(vdd)*v(u2_0)
bc21 c21 0 v = v(vdd)*v(u2_1)
bc22 c22 0 v = v(vdd)*v(u2_2)
bc23 c23 0 v = v(vdd)*v(u2_3)
xb10 t1_0 c10 vdd 0 sg13g2_buf_2
xb11 t1_1 c11 vdd 0 sg13g2_buf_2
xb12 t1_2 c12 vdd 0 sg13g2_buf_2
xb13 t1_3 c13 vdd 0 sg13g2_buf_2
xb14 t1_4 c14 vdd 0 sg13g2_buf_2
xb15 t1_5 c15 vdd 0 sg13g2_buf_2
xb16 t1_6 c16 vdd 0 sg13g2_buf_2
xb17 t1_7 c17 vdd 0 sg13g2_buf_2
xb20 t2_0 c20 vdd 0 sg13g2_buf_2
xb21 t2_1 c21 vdd 0 sg13g2_buf_2
xb22 t2_2 c22 vdd 0 sg13g2_buf_2
xb23 t2_3 c23 vdd 0 sg13g2_buf_2

* Input through 100 ohm a side. The code part follows this run's own span, so that the residue stays in
* its normal range whatever the reference.
bx x_in 0 v = v(kx)*(v(vrefp) - v(vrefn)) + v(ex)
binp inp_s 0 v = 0.6 + v(x_in)/2
binn inn_s 0 v = 0.6 - v(x_in)/2
rinp inp_s vinp 100
rinn inn_s vinn 100

* integrator with its loops closed
xdut vinp vinn t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t2_0 t2_1 t2_2 t2_3 vop von vop von cm1 cm1
+ vrefp vcm vrefn vcmi ib_ota1 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 int1

* int2 as int1's load, with the same codes; wire and 400 fF stand for quant2's four input capacitors
xint2 vop von t2_0 t2_1 t2_2 t2_3 v2p v2n v2p v2n cm2 cm2 vrefp vcm vrefn vcmi ib_ota2
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 int2
xwp vop 0 cparasitic c=10f
xwn von 0 cparasitic c=10f
xw2p v2p 0 cparasitic c=10f
xw2n v2n 0 cparasitic c=10f
xq2p v2p 0 cap_cmim w=16.4u l=16.4u m=1
xq2n v2n 0 cap_cmim w=16.4u l=16.4u m=1

* reltol 1e-4, because the settling error is read to 1e-4 of a step
.options method=gear reltol=1e-4
.options pivrel=0.1
.save v(vdd) v(clk) v(phi1d) v(phi2d) v(vop) v(von) v(vinp) v(vinn) v(vrefp) v(vrefn)
.save v(vcm) v(v2p) v(v2n) v(cm1) v(cm2)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
*@tran
rusage time
*@measures
wrdata int1_units.dat v(clk) v(phi1d) v(phi2d) v(vop) v(von) v(v2p) v(v2n) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vcm) v(vdd)
.endc
.end
