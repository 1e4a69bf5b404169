Flash comparator offset
.include $ROOT/build/phase_load.spice

* the other seven flash comparators' far-plate switches on trk and trkb
.subckt seven_switches trk trkb vch vdd vss
xtrkn vch trk vch vss sg13_lv_nmos w=28u l=0.3u ng=14 m=1 as=9.52p ad=9.52p ps=65.52u pd=65.52u
xtrkp vch trk vch vdd sg13_lv_pmos w=28u l=0.3u ng=14 m=1 as=9.52p ad=9.52p ps=65.52u pd=65.52u
xtrkbn vch trkb vch vss sg13_lv_nmos w=14u l=0.3u ng=14 m=1 as=4.76p ad=4.76p ps=37.52u pd=37.52u
xtrkbp vch trkb vch vdd sg13_lv_pmos w=56u l=0.3u ng=14 m=1 as=19.04p ad=19.04p ps=121.52u pd=121.52u
.ends seven_switches

* The clock generator would cost more than the comparator a cycle, so it runs alone first, under the
* converter's whole phase load. The control block then copies this corner's edges of stb, phi2d and phi2db
* into the parameters below and reloads the deck without it.
.param clock_run = 1
.param stb_delay = 0 stb_rise = 50p stb_fall = 50p stb_width = 1n
.param ref_delay = 0 ref_rise = 50p ref_fall = 50p ref_width = 1n
.param refb_delay = 0 refb_rise = 50p refb_fall = 50p refb_width = 1n

* A 2 ns supply ramp stopped at tt_wcs with a timestep too small in the bias cell's start-up, so it takes 10 ns.
vdd vdd 0 pwl(0 0 10n {vdd})
vch vch 0 pwl(0 0 10n {vdd/2})

.if (clock_run == 1)

* 40 MHz clock through a kit inverter, falling at 17.5 ns + k T
vsrc src 0 pulse({vdd} 0 5n 50p 50p 12.45n 25n)
xin clk src vdd 0 sg13g2_inv_4
xclkgen clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db stb vdd 0 clkgen
xload phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db stb vch vdd 0 phase_load
.save v(vdd) v(stb) v(phi2d) v(phi2db)

.else

* comparator phases with the copied edges, following the supply ramp
vunit_stb unit_stb 0 pulse(0 1 {stb_delay} {stb_rise} {stb_fall} {stb_width} 25n)
vunit_ref unit_ref 0 pulse(0 1 {ref_delay} {ref_rise} {ref_fall} {ref_width} 25n)
vunit_refb unit_refb 0 pulse(1 0 {refb_delay} {refb_fall} {refb_rise} {refb_width} 25n)
bstb stb 0 v = v(vdd)*v(unit_stb)
bref phi2d 0 v = v(vdd)*v(unit_ref)
brefb phi2db 0 v = v(vdd)*v(unit_refb)

* bias cell with the OTA input diodes and the other eleven comparators' tail gates
xbias ib_ota1 ib_ota2 ib_comp vcmi vdd 0 bias
xdiode1 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtails vch ib_comp 0 0 sg13_lv_nmos w=132u l=1u ng=22 m=1 as=44.88p ad=44.88p ps=278.96u pd=278.96u

* references and taps
xrefs vrefp vcm vrefn r1 r3 r5 r7 r9 r11 r13 r15 vdd 0 refs

* Ramp the input through 100 ohm a side: four cycles below the threshold, then 1 mV a cycle for 25 cycles,
* changing in the middle of phi2d. The control block replaces both ramps for the fine pass.
.param xstart = {vdd/24 - 12m}
vinp inp_s 0 pwl(0 {0.6 + xstart/2} 100n {0.6 + xstart/2} 725n {0.6 + (xstart + 25m)/2})
vinn inn_s 0 pwl(0 {0.6 - xstart/2} 100n {0.6 - xstart/2} 725n {0.6 - (xstart + 25m)/2})
rinp inp_s inp 100
rinn inn_s inn 100

* comparator of bit 4, driven and loaded as in the flash
xtrk trk phi2db vdd 0 sg13g2_buf_4
xtrkb trkb phi2d vdd 0 sg13g2_buf_4
xdut inp inn r9 r7 vcm trk trkb phi2d stb qp qn ib_comp 0 vdd 0 comp
xgate t1_4 qn 0 vdd 0 sg13g2_nor2_2
xrest trk trkb vch vdd 0 seven_switches

* DAC1 unit's code input and the recombination wire
xtb t1b_4 t1_4 vdd 0 sg13g2_inv_1
xsp steer_p t1b_4 vrefp vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsn steer_p t1b_4 vrefn 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xnp steer_n t1_4 vrefp vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnn steer_n t1_4 vrefn 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xwire t1_4 0 cparasitic c=10f
.save v(vdd) v(t1_4) v(stb) v(phi2d) v(inp) v(inn) v(r9) v(r7)

.endif

* 1 Tohm from every node to ground carries the bias cell through its turn-on, where the flash bench
* stopped at ss_hot with a timestep too small.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
echo "comp_offset: clock generator, three cycles"
tran 5p 62n 0 20p
meas tran vsup0 find v(vdd) at=10n
let vh0 = vsup0/2
let vlo0 = 0.1*vsup0
let vhi0 = 0.9*vsup0

* Take the edges after the clk fall at 42.5 ns and the rise at 55 ns, one period early. A linear edge
* crosses 10 % to 90 % in 0.8 of its length.
meas tran stb_rise when v(stb)=$&vh0 rise=1 td=40n
meas tran stb_fall when v(stb)=$&vh0 fall=1 td=$&stb_rise
meas tran stb_tr trig v(stb) val=$&vlo0 rise=1 td=40n targ v(stb) val=$&vhi0 rise=1 td=40n
meas tran stb_tf trig v(stb) val=$&vhi0 fall=1 td=$&stb_rise targ v(stb) val=$&vlo0 fall=1 td=$&stb_rise
meas tran ref_rise when v(phi2d)=$&vh0 rise=1 td=40n
meas tran ref_fall when v(phi2d)=$&vh0 fall=1 td=54n
meas tran ref_tr trig v(phi2d) val=$&vlo0 rise=1 td=40n targ v(phi2d) val=$&vhi0 rise=1 td=40n
meas tran ref_tf trig v(phi2d) val=$&vhi0 fall=1 td=54n targ v(phi2d) val=$&vlo0 fall=1 td=54n
meas tran refb_fall when v(phi2db)=$&vh0 fall=1 td=40n
meas tran refb_rise when v(phi2db)=$&vh0 rise=1 td=54n
meas tran refb_tf trig v(phi2db) val=$&vhi0 fall=1 td=40n targ v(phi2db) val=$&vlo0 fall=1 td=40n
meas tran refb_tr trig v(phi2db) val=$&vlo0 rise=1 td=54n targ v(phi2db) val=$&vhi0 rise=1 td=54n
let stb_to_phi2d_ns = 1e9*(ref_rise - stb_rise)
echo "stb_to_phi2d_ns = $&stb_to_phi2d_ns"

* copy them into the comparator's phase sources and drop the clock generator
let stb_r = stb_tr/0.8
let stb_f = stb_tf/0.8
let stb_d = stb_rise - 25e-9 - stb_r/2
let stb_w = stb_fall - stb_rise - stb_r/2 - stb_f/2
let ref_r = ref_tr/0.8
let ref_f = ref_tf/0.8
let ref_d = ref_rise - 25e-9 - ref_r/2
let ref_w = ref_fall - ref_rise - ref_r/2 - ref_f/2
let refb_f = refb_tf/0.8
let refb_r = refb_tr/0.8
let refb_d = refb_fall - 25e-9 - refb_f/2
let refb_w = refb_rise - refb_fall - refb_f/2 - refb_r/2
alterparam stb_delay = $&stb_d
alterparam stb_rise = $&stb_r
alterparam stb_fall = $&stb_f
alterparam stb_width = $&stb_w
alterparam ref_delay = $&ref_d
alterparam ref_rise = $&ref_r
alterparam ref_fall = $&ref_f
alterparam ref_width = $&ref_w
alterparam refb_delay = $&refb_d
alterparam refb_rise = $&refb_r
alterparam refb_fall = $&refb_f
alterparam refb_width = $&refb_w
alterparam clock_run = 0
reset

* find the flip to 1 mV
echo "comp_offset: coarse pass, 1 mV a cycle"
tran 0.1n 740n 0 0.1n
meas tran vsup find v(vdd) at=50n
let vhalf = vsup/2
meas tran tflip when v(t1_4)=$&vhalf rise=1 td=100n
let tlook = tflip - 10n
meas tran tdecide when v(stb)=$&vhalf rise=1 td=$&tlook
let xin = v(inp) - v(inn)
meas tran xcoarse find xin at=$&tdecide

* find it again at 0.1 mV a cycle, from 1.5 mV below
echo "comp_offset: fine pass, 0.1 mV a cycle"
let xa = xcoarse - 1.5m
let xb = xa + 2.5m
let pa = 0.6 + xa/2
let pb = 0.6 + xb/2
let na = 0.6 - xa/2
let nb = 0.6 - xb/2
alter @vinp[pwl] = [ 0 $&pa 100n $&pa 725n $&pb ]
alter @vinn[pwl] = [ 0 $&na 100n $&na 725n $&nb ]
tran 0.1n 740n 0 0.1n
meas tran vsup2 find v(vdd) at=50n
let vhalf2 = vsup2/2
meas tran tflip2 when v(t1_4)=$&vhalf2 rise=1 td=100n
let tlook2 = tflip2 - 10n
meas tran tdecide2 when v(stb)=$&vhalf2 rise=1 td=$&tlook2
let xin2 = v(inp) - v(inn)
meas tran xfine find xin2 at=$&tdecide2

* Subtract this run's own tap difference, so that ladder mismatch does not count as comparator offset.
let tap = v(r9) - v(r7)
meas tran threshold avg tap from=100n to=740n
let threshold_mv = 1000*threshold
let offset_mv = 1000*(xfine - threshold)
echo "threshold_mv = $&threshold_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
