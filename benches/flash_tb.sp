Flash thresholds and decision time
.include $ROOT/spice/flash.spice
.include $ROOT/build/phase_load.spice

* DAC1 unit's code input: its steering devices and complement inverter
.subckt dac1_code t vrefp vrefn vdd vss
xtb tb t vdd vss sg13g2_inv_1
xsp steer_p tb vrefp vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsn steer_p tb vrefn vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xnp steer_n t vrefp vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnn steer_n t vrefn vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xwire t vss cparasitic c=10f
.ends dac1_code

* The clock generator costs as much as the flash a cycle, so it runs alone first, under the converter's
* whole phase load. The control block then copies this corner's edges of stb, phi2d and phi2db into the
* parameters below and reloads the deck without it.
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

* flash phases with the copied edges, following the supply ramp
vunit_stb unit_stb 0 pulse(0 1 {stb_delay} {stb_rise} {stb_fall} {stb_width} 25n)
vunit_ref unit_ref 0 pulse(0 1 {ref_delay} {ref_rise} {ref_fall} {ref_width} 25n)
vunit_refb unit_refb 0 pulse(1 0 {refb_delay} {refb_fall} {refb_rise} {refb_width} 25n)
bstb stb 0 v = v(vdd)*v(unit_stb)
bref phi2d 0 v = v(vdd)*v(unit_ref)
brefb phi2db 0 v = v(vdd)*v(unit_refb)

* bias cell with the OTA input diodes and quant2's four tail gates
xbias ib_ota1 ib_ota2 ib_comp vcmi vdd 0 bias
xdiode1 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtail0 vch ib_comp 0 0 sg13_lv_nmos w=12u l=1u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xtail1 vch ib_comp 0 0 sg13_lv_nmos w=12u l=1u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xtail2 vch ib_comp 0 0 sg13_lv_nmos w=12u l=1u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xtail3 vch ib_comp 0 0 sg13_lv_nmos w=12u l=1u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* references and taps
xrefs vrefp vcm vrefn r1 r3 r5 r7 r9 r11 r13 r15 vdd 0 refs

* Step the input through 100 ohm a side in the middle of phi2d, so that the value set at k T is decided at
* the clk fall that follows. After 16 cycles of start-up, each threshold in turn gets 17 cycles, one at
* 2 mV below it and then a ramp of 0.25 mV a cycle to 2 mV above it. Bits 4 and 3 then get the same ramp down
* from 2 mV above, for their falling thresholds. The last two cycles sit above every threshold, in bypass. The
* control block replaces the input for the decision run.
vinp inp_s 0 pwl(0n {0.6+(-7*vdd/24-2m)/2} 400n {0.6+(-7*vdd/24-2m)/2} 425n {0.6+(-7*vdd/24-2m)/2}
+ 824.8n {0.6+(-7*vdd/24+2m)/2} 825n {0.6+(-5*vdd/24-2m)/2} 850n {0.6+(-5*vdd/24-2m)/2}
+ 1249.8n {0.6+(-5*vdd/24+2m)/2} 1250n {0.6+(-3*vdd/24-2m)/2} 1275n {0.6+(-3*vdd/24-2m)/2}
+ 1674.8n {0.6+(-3*vdd/24+2m)/2} 1675n {0.6+(-vdd/24-2m)/2} 1700n {0.6+(-vdd/24-2m)/2}
+ 2099.8n {0.6+(-vdd/24+2m)/2} 2100n {0.6+(vdd/24-2m)/2} 2125n {0.6+(vdd/24-2m)/2} 2524.8n {0.6+(vdd/24+2m)/2}
+ 2525n {0.6+(3*vdd/24-2m)/2} 2550n {0.6+(3*vdd/24-2m)/2} 2949.8n {0.6+(3*vdd/24+2m)/2}
+ 2950n {0.6+(5*vdd/24-2m)/2} 2975n {0.6+(5*vdd/24-2m)/2} 3374.8n {0.6+(5*vdd/24+2m)/2}
+ 3375n {0.6+(7*vdd/24-2m)/2} 3400n {0.6+(7*vdd/24-2m)/2} 3799.8n {0.6+(7*vdd/24+2m)/2}
+ 3800n {0.6+(vdd/24+2m)/2} 3825n {0.6+(vdd/24+2m)/2} 4224.8n {0.6+(vdd/24-2m)/2} 4225n {0.6+(-vdd/24+2m)/2}
+ 4250n {0.6+(-vdd/24+2m)/2} 4649.8n {0.6+(-vdd/24-2m)/2} 4650n {0.6+(7*vdd/24+10m)/2} 4715n {0.6+(7*vdd/24+10m)/2})
vinn inn_s 0 pwl(0n {0.6-(-7*vdd/24-2m)/2} 400n {0.6-(-7*vdd/24-2m)/2} 425n {0.6-(-7*vdd/24-2m)/2}
+ 824.8n {0.6-(-7*vdd/24+2m)/2} 825n {0.6-(-5*vdd/24-2m)/2} 850n {0.6-(-5*vdd/24-2m)/2}
+ 1249.8n {0.6-(-5*vdd/24+2m)/2} 1250n {0.6-(-3*vdd/24-2m)/2} 1275n {0.6-(-3*vdd/24-2m)/2}
+ 1674.8n {0.6-(-3*vdd/24+2m)/2} 1675n {0.6-(-vdd/24-2m)/2} 1700n {0.6-(-vdd/24-2m)/2}
+ 2099.8n {0.6-(-vdd/24+2m)/2} 2100n {0.6-(vdd/24-2m)/2} 2125n {0.6-(vdd/24-2m)/2} 2524.8n {0.6-(vdd/24+2m)/2}
+ 2525n {0.6-(3*vdd/24-2m)/2} 2550n {0.6-(3*vdd/24-2m)/2} 2949.8n {0.6-(3*vdd/24+2m)/2}
+ 2950n {0.6-(5*vdd/24-2m)/2} 2975n {0.6-(5*vdd/24-2m)/2} 3374.8n {0.6-(5*vdd/24+2m)/2}
+ 3375n {0.6-(7*vdd/24-2m)/2} 3400n {0.6-(7*vdd/24-2m)/2} 3799.8n {0.6-(7*vdd/24+2m)/2}
+ 3800n {0.6-(vdd/24+2m)/2} 3825n {0.6-(vdd/24+2m)/2} 4224.8n {0.6-(vdd/24-2m)/2} 4225n {0.6-(-vdd/24+2m)/2}
+ 4250n {0.6-(-vdd/24+2m)/2} 4649.8n {0.6-(-vdd/24-2m)/2} 4650n {0.6-(7*vdd/24+10m)/2} 4715n {0.6-(7*vdd/24+10m)/2})
rinp inp_s vinp 100
rinn inn_s vinn 100

* set bypass for the last two decisions
vbypass bypass 0 pwl(0 0 4650.1n 0 4650.2n {vdd})

* flash, phi1d and phi1db unused, with each code bit loaded by its DAC1 unit and the recombination wire
xdut vinp vinn r1 r3 r5 r7 r9 r11 r13 r15 vcm ib_comp bypass 0 vdd phi2d phi2db stb
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 vdd 0 flash
xcode0 t1_0 vrefp vrefn vdd 0 dac1_code
xcode1 t1_1 vrefp vrefn vdd 0 dac1_code
xcode2 t1_2 vrefp vrefn vdd 0 dac1_code
xcode3 t1_3 vrefp vrefn vdd 0 dac1_code
xcode4 t1_4 vrefp vrefn vdd 0 dac1_code
xcode5 t1_5 vrefp vrefn vdd 0 dac1_code
xcode6 t1_6 vrefp vrefn vdd 0 dac1_code
xcode7 t1_7 vrefp vrefn vdd 0 dac1_code
.save v(vdd) v(ib_comp) v(stb) v(phi2d) v(vinp) v(vinn) v(vrefp) v(vrefn) v(r1) v(r3) v(r5) v(r7) v(r9) v(r11) v(r13) v(r15)
+ v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5) v(t1_6) v(t1_7)

.endif

* Loosened for four corners in CI: a 0.5 ns step limit stopped at ss_cold with a timestep too small near
* the rise of phi2d, so the limit is 0.2 ns. The bias cell's core stopped the run the same way, at its turn-on at
* ss_hot and 2.3 us in at tt_wcs, until every node got 10 Gohm to ground.
.options method=gear reltol=1e-3 klu rshunt=1e10
.control
set num_threads=1
echo "flash_tb: clock generator, three cycles"
option reltol=1e-4
tran 5p 62n 0 20p
option reltol=1e-3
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

* copy them into the flash's phase sources and drop the clock generator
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

echo "flash_tb: threshold run, ten windows of 17 cycles and two cycles in bypass"
tran 0.2n 4715n 0 0.2n
meas tran vsup find v(vdd) at=50n
let vh = vsup/2

* The comparator bias must have settled before the first window.
meas tran bias_first find v(ib_comp) at=400n
meas tran bias_last find v(ib_comp) at=4600n
let bias_drift_mv = 1000*(bias_last - bias_first)
echo "bias_drift_mv = $&bias_drift_mv"

* take each bit's input at its first rise, less its own tap difference
let x = v(vinp) - v(vinn)
let tap0 = v(r1) - v(r15)
let tap1 = v(r3) - v(r13)
let tap2 = v(r5) - v(r11)
let tap3 = v(r7) - v(r9)
let tap4 = v(r9) - v(r7)
let tap5 = v(r11) - v(r5)
let tap6 = v(r13) - v(r3)
let tap7 = v(r15) - v(r1)
let vspan = v(vrefp) - v(vrefn)
let worst = 0
let worst_placement = 0
let residue_peak_pct = 0
let xflip = vector(8)
let bit = 0
repeat 8
  set b = "$&bit"
  let start = 400e-9 + bit*425e-9 + 20e-9
  let stop = start + 400e-9
  meas tran flip when v(t1_{$b})=$&vh rise=1 td=$&start
  let look = flip - 10e-9
  meas tran strobe when v(stb)=$&vh rise=1 td=$&look
  meas tran xat find x at=$&strobe
  let xflip[bit] = xat
  let tap = tap$&bit
  meas tran threshold avg tap from=$&start to=$&stop
  let error_mv = 1000*(xat - threshold)
  echo "threshold_error_{$b}_mv = $&error_mv"
  if abs(error_mv) > abs(worst)
    let worst = error_mv
  end

  * Place the threshold against the DAC1 levels, steps of span/4, with this window's own span. A threshold
  * moved by e leaves x - y1 at span/8 + |e| on one side, and u is 4 (x - y1) against the span.
  meas tran span avg vspan from=$&start to=$&stop
  let placement = 1000*(xat - (2*bit - 7)*span/8)
  echo "threshold_placement_{$b}_mv = $&placement"
  if abs(placement) > abs(worst_placement)
    let worst_placement = placement
  end
  let residue_pct = 100*4*(span/8 + abs(placement)/1000)/span
  if residue_pct > residue_peak_pct
    let residue_peak_pct = residue_pct
  end
  let bit = bit + 1
end
echo "threshold_error_worst_mv = $&worst"
echo "threshold_placement_worst_mv = $&worst_placement"
echo "residue_peak_pct = $&residue_peak_pct"

* read the bypass code, which must be 00001111 with the input above every threshold
let code = 0
let bit = 0
repeat 8
  set b = "$&bit"
  meas tran level find v(t1_{$b}) at=4710n
  if level > vh
    let code = code + 2^bit
  end
  let bit = bit + 1
end
echo "bypass_code = $&code"

* Falling thresholds of bits 4 and 3, from the downward ramps. The comparator's memory of its last decision
* can move them from the rising ones.
meas tran fall4_flip when v(t1_4)=$&vh fall=1 td=3820n
let look = fall4_flip - 10e-9
meas tran fall4_strobe when v(stb)=$&vh rise=1 td=$&look
meas tran fall4_x find x at=$&fall4_strobe
meas tran fall3_flip when v(t1_3)=$&vh fall=1 td=4245n
let look = fall3_flip - 10e-9
meas tran fall3_strobe when v(stb)=$&vh rise=1 td=$&look
meas tran fall3_x find x at=$&fall3_strobe

* Decision run: bits 4 and 3 about their own thresholds. A threshold lies within the 0.25 mV step before the
* ramp's flip, so each level is set from the middle of that step, rising decisions above the rising threshold
* and falling ones below the falling threshold. Any error there takes overdrive from one side, and the lower
* margin of the two is kept.
let rise4 = xflip[4] - 0.125e-3
let fall4 = fall4_x + 0.125e-3
let rise3 = xflip[3] - 0.125e-3
let fall3 = fall3_x + 0.125e-3
let hysteresis_bit4_mv = 1000*(rise4 - fall4)
let hysteresis_bit3_mv = 1000*(rise3 - fall3)
echo "hysteresis_bit4_mv = $&hysteresis_bit4_mv"
echo "hysteresis_bit3_mv = $&hysteresis_bit3_mv"
let od = 0.3e-3
let x0 = rise4 - 2e-3
let x1 = rise4 + od
let x2 = fall4 - od
let x5 = rise4 + 1e-3
let x6 = fall4 - 1e-3
let x7 = rise4 + 10e-3
let x8 = fall4 - 10e-3
let x9 = fall3 - 2e-3
let x10 = rise3 + od
let x11 = fall3 - od
foreach i 0 1 2 5 6 7 8 9 10 11
  let p$i = 0.6 + x$i/2
  let n$i = 0.6 - x$i/2
end
alter @vinp[pwl] = [ 0 $&p0 400n $&p0 400.2n $&p1 425n $&p1 425.2n $&p2 450n $&p2 450.2n $&p1 475n $&p1 475.2n $&p2 500n $&p2 500.2n $&p5 525n $&p5 525.2n $&p6 550n $&p6 550.2n $&p7 575n $&p7 575.2n $&p8 600n $&p8 600.2n $&p9 625n $&p9 625.2n $&p10 650n $&p10 650.2n $&p11 675n $&p11 675.2n $&p10 700n $&p10 700.2n $&p11 750n $&p11 ]
alter @vinn[pwl] = [ 0 $&n0 400n $&n0 400.2n $&n1 425n $&n1 425.2n $&n2 450n $&n2 450.2n $&n1 475n $&n1 475.2n $&n2 500n $&n2 500.2n $&n5 525n $&n5 525.2n $&n6 550n $&n6 550.2n $&n7 575n $&n7 575.2n $&n8 600n $&n8 600.2n $&n9 625n $&n9 625.2n $&n10 650n $&n10 650.2n $&n11 675n $&n11 675.2n $&n10 700n $&n10 700.2n $&n11 750n $&n11 ]
alter @vbypass[pwl] = [ 0 0 750n 0 ]
echo "flash_tb: decision run, 0.3, 1 and 10 mV about bit 4 and 0.3 mV about bit 3"
tran 0.2n 740n 0 0.2n
meas tran vsup2 find v(vdd) at=50n
let vh = vsup2/2

* Time each decision from stb and against the rise of phi2d. A bit that does not move in its own cycle
* crosses a cycle later or never, so its time is held at a whole period and its margin fails.
let decision = 0*vector(13) + 25
let margin = 0*vector(13) - 25
let k = 0
repeat 13
  let start = 400e-9 + 25e-9*k + 10e-9
  if k < 8
    set b = 4
  else
    set b = 3
  end
  meas tran strobe when v(stb)=$&vh rise=1 td=$&start
  meas tran transfer when v(phi2d)=$&vh rise=1 td=$&strobe
  let limit = strobe + 25e-9
  let flip = limit
  meas tran flip when v(t1_{$b})=$&vh cross=1 td=$&strobe
  if flip > limit
    let flip = limit
  end
  let decision[k] = 1e9*(flip - strobe)
  let margin[k] = 1e9*(transfer - flip)
  let k = k + 1
end

* Cycle 8 takes bit 3 low before its tests and is not timed.
let margin_bit4_rise_ns = min(margin[0], margin[2])
let margin_bit4_fall_ns = min(margin[1], margin[3])
let margin_bit3_rise_ns = min(margin[9], margin[11])
let margin_bit3_fall_ns = min(margin[10], margin[12])
let decision_margin_ns = min(min(margin_bit4_rise_ns, margin_bit4_fall_ns), min(margin_bit3_rise_ns, margin_bit3_fall_ns))
let decision_300uv_ns = max(max(max(decision[0], decision[1]), max(decision[2], decision[3])), max(max(decision[9], decision[10]), max(decision[11], decision[12])))
let decision_1mv_ns = max(decision[4], decision[5])
let decision_10mv_ns = max(decision[6], decision[7])
echo "margin_bit4_rise_ns = $&margin_bit4_rise_ns"
echo "margin_bit4_fall_ns = $&margin_bit4_fall_ns"
echo "margin_bit3_rise_ns = $&margin_bit3_rise_ns"
echo "margin_bit3_fall_ns = $&margin_bit3_fall_ns"
echo "decision_300uv_ns = $&decision_300uv_ns"
echo "decision_1mv_ns = $&decision_1mv_ns"
echo "decision_10mv_ns = $&decision_10mv_ns"
echo "decision_margin_ns = $&decision_margin_ns"
.endc
.end
