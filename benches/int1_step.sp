int1 settling after the largest normal steps, with the codes from the flash and quant2
.include $ROOT/spice/int1.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/quant2.spice
.include $ROOT/build/phase_load.spice

* supply ramp and bench levels
vdd vdd 0 pwl(0 0 5n {vdd})
rh1 vdd vhalf 100k
rh2 vhalf 0 100k
vch vch 0 {vdd/2}

* bias and references from their cells
xbias ib_ota1 ib_ota2 ib_comp vcmi vdd 0 bias
xrefs vrefp vcm vrefn r1 r3 r5 r7 r9 r11 r13 r15 vdd 0 refs

* Clock through a kit inverter into clkgen, loaded as in the converter: five 40 MHz cycles from the
* ramp, then 40 MHz cycles that set up the codes, each followed by a measured cycle whose clk stays
* low for 25 ns, so that its final value is known.
vclk clk_in 0 pwl(0 0 14.5n 0 14.55n {vdd} 26.95n {vdd} 27n 0 39.5n 0 39.55n {vdd} 51.95n {vdd}
+ 52n 0 64.5n 0 64.55n {vdd} 76.95n {vdd} 77n 0 89.5n 0 89.55n {vdd} 101.95n {vdd} 102n 0 114.5n 0
+ 114.55n {vdd} 126.95n {vdd} 127n 0 139.5n 0 139.55n {vdd} 151.95n {vdd} 152n 0 164.5n 0
+ 164.55n {vdd} 189.45n {vdd} 189.5n 0 202n 0 202.05n {vdd} 214.45n {vdd} 214.5n 0 227n 0
+ 227.05n {vdd} 251.95n {vdd} 252n 0 264.5n 0 264.55n {vdd} 276.95n {vdd} 277n 0 289.5n 0
+ 289.55n {vdd} 314.45n {vdd} 314.5n 0 327n 0 327.05n {vdd} 339.45n {vdd} 339.5n 0 352n 0
+ 352.05n {vdd} 376.95n {vdd} 377n 0)
xck clk clk_in vdd 0 sg13g2_inv_4
xcg clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db stb vdd 0 clkgen
xload phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db stb vch vdd 0 phase_load_int1_codes

* Input and v2 in units of the thresholds that the comparators store at the end of phi2d: each tap
* difference (r9 - r7 = u, 0.05 V of a 0.4 V span; r11 - r5, r13 - r3 and r15 - r1) is held by a
* bench sampler on phi2d, because the outer taps still droop by about 10 mV when phi2d ends. Levels
* are set 1 ns into phase 1. Each measured level sits 0.1 u (about 5 mV) on the far side of the
* threshold whose bit changes in that cycle, so that comparator decides late. The short cycles
* before them set the previous codes. During the first five cycles v2 follows 2 v1, which brings v1
* back near zero after the cycles in which the comparators decide while the bias still starts.
*   cycle            x             K1   v2            K2   v1 step
*   set-up 1         1.5 u         1    2 u           1    -1.5 u
*   mid code, up     u - 0.1 u     0    -3 u - 0.1 u  -2   +3 u (t1_4 falls, t2_0 falls)
*   set-up 2         -2 u          -1   0             0    0
*   mid code, down   -u + 0.1 u    0    3 u + 0.1 u   2    -3 u (t1_3 rises, t2_3 rises)
*   set-up 3         7.8 u         4    0             0    -0.2 u
*   K1 = 3, along    7 u - 0.1 u   3    -3 u - 0.1 u  -2   +3 u (t1_7 falls, t2_0 falls)
*   set-up 4         4 u           2    0             0    0
*   K1 = 3, against  5 u + 0.1 u   3    3 u + 0.1 u   2    -3 u (t1_6 rises, t2_3 rises)
* In the last two the residue runs along and against the input, so Cs and DAC1 charge meet in both
* orders; a DAC1 unit with the wrong sign would move these steps by 2 u.
vmx mx 0 pwl(0 0 128n 0 128.2n 1.5 153n 1.5 153.2n 0.9 190.5n 0.9 190.7n -2 215.5n -2 215.7n -0.9
+ 253n -0.9 253.2n 7.8 278n 7.8 278.2n -0.1 315.5n -0.1 315.7n 4 340.5n 4 340.7n 0.1)
vm7 m7 0 pwl(0 0 278n 0 278.2n 1 315.5n 1 315.7n 0)
vm5 m5 0 pwl(0 0 340.5n 0 340.7n 1)
vm2 m2 0 pwl(0 0 128n 0 128.2n 2 153n 2 153.2n -0.1 190.5n -0.1 190.7n 0 215.5n 0 215.7n 0.1
+ 253n 0.1 253.2n 0 278n 0 278.2n -0.1 315.5n -0.1 315.7n 0 340.5n 0 340.7n 0.1)
vm3 m3 0 pwl(0 0 153n 0 153.2n -1 190.5n -1 190.7n 0 215.5n 0 215.7n 1 253n 1 253.2n 0 278n 0
+ 278.2n -1 315.5n -1 315.7n 0 340.5n 0 340.7n 1)
vfb fb 0 pwl(0 1 127n 1 127.2n 0)
.model hold sw vt=0.55 vh=0.05 ron=100 roff=1e12
bthr1 thr1 0 v = v(r9) - v(r7)
bthr3 thr3 0 v = v(r11) - v(r5)
bthr5 thr5 0 v = v(r13) - v(r3)
bthr7 thr7 0 v = v(r15) - v(r1)
shold1 thr1 held1 phi2d 0 hold
shold3 thr3 held3 phi2d 0 hold
shold5 thr5 held5 phi2d 0 hold
shold7 thr7 held7 phi2d 0 hold
chold1 held1 0 1p
chold3 held3 0 1p
chold5 held5 0 1p
chold7 held7 0 1p
bx x_in 0 v = v(mx)*v(held1) + v(m7)*v(held7) + v(m5)*v(held5)
bv2 v2_in 0 v = v(m2)*v(held1) + v(m3)*v(held3) + 2*v(fb)*(v(vop) - v(von))
binp inp_s 0 v = 0.6 + v(x_in)/2
binn inn_s 0 v = 0.6 - v(x_in)/2
rinp inp_s vinp 100
rinn inn_s vinn 100
bv2p v2p_s 0 v = v(vch) + v(v2_in)/2
bv2n v2n_s 0 v = v(vch) - v(v2_in)/2
rv2p v2p_s v2p 100
rv2n v2n_s v2n 100

* flash and quant2 make the codes; kit inverters stand for int2's DAC2b inputs on t2
xflash vinp vinn r1 r3 r5 r7 r9 r11 r13 r15 vcm ib_comp 0 phi1d phi1db phi2d phi2db stb
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 vdd 0 flash
xquant2 v2p v2n r5 r7 r9 r11 vcm ib_comp phi1d phi1db phi2d phi2db stb t2_0 t2_1 t2_2 t2_3 vdd 0 quant2
xt2l0 t2l_0 t2_0 vdd 0 sg13g2_inv_1
xt2l1 t2l_1 t2_1 vdd 0 sg13g2_inv_1
xt2l2 t2l_2 t2_2 vdd 0 sg13g2_inv_1
xt2l3 t2l_3 t2_3 vdd 0 sg13g2_inv_1

* integrator with its loops closed
xdut vinp vinn t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t2_0 t2_1 t2_2 t2_3 vop von vop von cm1 cm1
+ vrefp vcm vrefn vcmi ib_ota1 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 int1

* load: wire to int2 and a copy of int2's Cs2 branch
xwp vop 0 cparasitic c=10f
xwn von 0 cparasitic c=10f
xs2bsp vop s2bp phi1d phi1db vdd 0 bootsw
xs2bsn von s2bn phi1d phi1db vdd 0 bootsw
xs2p0 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p1 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p2 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p3 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p4 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p5 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p6 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p7 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2n0 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n1 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n2 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n3 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n4 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n5 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n6 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n7 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2tp s2tp phi1 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2tn s2tn phi1 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2shn s2bp phi2d s2bn 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2shp s2bp phi2db s2bn vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* copies of the mid-rail switches at a bench level, 1 uA through each, for their on-resistance
xrr rr_a vdd vch 0 int1_reset w=2u
irr 0 rr_a 1u
xrs rs_a rs_b vdd 0 vdd 0 int1_short
vrs rs_b 0 0.6
irs 0 rs_a 1u

* reltol 1e-3: at tt every printed figure stays within 0.03 ns and 0.02 % of a run at 1e-4
.options method=gear reltol=1e-3
.save v(vdd) v(vop) v(von) v(clk) v(phi2d) v(vhalf) v(vch) v(vcm) v(vrefp) v(vrefn) v(vinp) v(vinn) v(rr_a) v(rs_a)
.save v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5) v(t1_6) v(t1_7) v(t2_0) v(t2_1) v(t2_2) v(t2_3)
.save v(xdut.bot_p) v(xdut.bot_n)
.save v(xdut.xu0.plate_p) v(xdut.xu1.plate_p) v(xdut.xu2.plate_p) v(xdut.xu3.plate_p)
.save v(xdut.xu4.plate_p) v(xdut.xu5.plate_p) v(xdut.xu6.plate_p) v(xdut.xu7.plate_p)
.save v(xdut.xu0.plate_n) v(xdut.xu1.plate_n) v(xdut.xu2.plate_n) v(xdut.xu3.plate_n)
.save v(xdut.xu4.plate_n) v(xdut.xu5.plate_n) v(xdut.xu6.plate_n) v(xdut.xu7.plate_n)
.save v(xdut.xh0.plate_p) v(xdut.xh1.plate_p) v(xdut.xh2.plate_p) v(xdut.xh3.plate_p)
.save v(xdut.xh0.plate_n) v(xdut.xh1.plate_n) v(xdut.xh2.plate_n) v(xdut.xh3.plate_n)

* copies of int1's MIM units (Cs, Ci1 and DAC1 7 um, DAC2a 4.95 um) for the ideal transfer
xunit7 unit7 0 cap_cmim w=7u l=7u m=1
xunit495 unit495 0 cap_cmim w=4.95u l=4.95u m=1
runit7 unit7 0 1G
runit495 unit495 0 1G

.control
tran 10p 377n 0 50p
rusage time
let v1 = v(vop) - v(von)
let vocm = (v(vop) + v(von))/2
let x = v(vinp) - v(vinn)
let span = v(vrefp) - v(vrefn)
meas tran vsup find v(vdd) at=375n
let half = vsup/2

* unit capacitances of this run, read from the bench's own copies of the units, because the devices of an
* extracted int1 are renumbered
let cs = 8*@c.xunit7.c1[capacitance]
let ci = 8*@c.xunit7.c1[capacitance]
let cu1 = @c.xunit7.c1[capacitance]
let cu2 = @c.xunit495.c1[capacitance]

* phi2d window of the short cycles, from its rise to its fall, and the shortest
let window = 1
foreach fall 139.5n 202n 264.5n 327n
  meas tran open_at when v(phi2d)=$&half rise=1 from=$fall
  meas tran close_at when v(phi2d)=$&half fall=1 from=$&open_at
  if close_at - open_at < window
    let window = close_at - open_at
  end
end
let window_ns = window*1e9
echo "phi2d_window_ns = $&window_ns"

* each measured cycle: clk fall, intended K1 and K2, and the bits whose change it times
let settle_max = 0
let settle_final_max = 0
let code_late = 0
let code_errors = 0
let transfer_worst = 0
let transfer_end_worst = 0
let window_error_worst = 0
let ref_error_worst = 0
let droop_worst = 0

* copy the DAC plates into vectors of their own, because signoff renames a drawn int1's inner nets
* only where they are written out
let pp_xu0 = v(xdut.xu0.plate_p)
let pn_xu0 = v(xdut.xu0.plate_n)
let pp_xu1 = v(xdut.xu1.plate_p)
let pn_xu1 = v(xdut.xu1.plate_n)
let pp_xu2 = v(xdut.xu2.plate_p)
let pn_xu2 = v(xdut.xu2.plate_n)
let pp_xu3 = v(xdut.xu3.plate_p)
let pn_xu3 = v(xdut.xu3.plate_n)
let pp_xu4 = v(xdut.xu4.plate_p)
let pn_xu4 = v(xdut.xu4.plate_n)
let pp_xu5 = v(xdut.xu5.plate_p)
let pn_xu5 = v(xdut.xu5.plate_n)
let pp_xu6 = v(xdut.xu6.plate_p)
let pn_xu6 = v(xdut.xu6.plate_n)
let pp_xu7 = v(xdut.xu7.plate_p)
let pn_xu7 = v(xdut.xu7.plate_n)
let pp_xh0 = v(xdut.xh0.plate_p)
let pn_xh0 = v(xdut.xh0.plate_n)
let pp_xh1 = v(xdut.xh1.plate_p)
let pn_xh1 = v(xdut.xh1.plate_n)
let pp_xh2 = v(xdut.xh2.plate_p)
let pn_xh2 = v(xdut.xh2.plate_n)
let pp_xh3 = v(xdut.xh3.plate_p)
let pn_xh3 = v(xdut.xh3.plate_n)

let level_err = 0
let level_err_end = 0
let short_err = 0
set names = ( up down up_dac1 down_dac1 )
set falls = ( 164.5n 227n 289.5n 352n )
set bits1 = ( t1_4 t1_3 t1_7 t1_6 )
set bits2 = ( t2_0 t2_3 t2_0 t2_3 )
set k1s = ( 0 0 3 3 )
set k2s = ( -2 2 -2 2 )
foreach n 1 2 3 4
  set name = $names[$n]
  set fall = $falls[$n]
  let t_fall = $fall
  let t_start = t_fall - 0.2n
  let t_end = t_fall + 24.5n
  meas tran clk_at when v(clk)=$&half fall=1 from=$&t_start
  meas tran rise_at when v(phi2d)=$&half rise=1 from=$&t_start
  let t_close = rise_at + window

  * code times after the clk fall, and the codes at the end of the cycle
  set bit1 = $bits1[$n]
  set bit2 = $bits2[$n]
  meas tran bit1_at when v($bit1)=$&half cross=1 from=$&clk_at
  meas tran bit2_at when v($bit2)=$&half cross=1 from=$&clk_at
  let delay1 = (bit1_at - clk_at)*1e9
  let delay2 = (bit2_at - clk_at)*1e9
  echo "code_delay_t1_{$name}_ns = $&delay1"
  echo "code_delay_t2_{$name}_ns = $&delay2"
  if delay1 > code_late
    let code_late = delay1
  end
  if delay2 > code_late
    let code_late = delay2
  end
  let ones1 = 0
  foreach bit t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7
    meas tran level find v($bit) at=$&t_end
    let ones1 = ones1 + (level gt half)
  end
  let ones2 = 0
  foreach bit t2_0 t2_1 t2_2 t2_3
    meas tran level find v($bit) at=$&t_end
    let ones2 = ones2 + (level gt half)
  end
  let k1 = ones1 - 4
  let k2 = ones2 - 2
  let k1_want = $k1s[$n]
  let k2_want = $k2s[$n]
  if k1 <> k1_want
    let code_errors = code_errors + 1
  end
  if k2 <> k2_want
    let code_errors = code_errors + 1
  end

  * step from the settled end of phase 1 to the end of the long phase 2
  meas tran v1_start find v1 at=$&t_start
  meas tran v1_end find v1 at=$&t_end
  meas tran x_sampled find x at=$&t_start
  meas tran span_end find span at=$&t_end
  let step = v1_end - v1_start
  let band = abs(step)*0.001
  let step_mv = step*1e3
  echo "step_{$name}_mv = $&step_mv"

  * The references recover from the DAC charge for tens of ns after phi2d rises, and v1 follows
  * them. Settling is counted against the final value less the part of the DAC charge that the
  * span still has to add after each instant, so that it measures int1 and not the refs.
  let dac_weight = 2*(cu1*k1 + cu2*k2)/ci
  let track = v1_end - (span - span_end)*dac_weight
  let err = abs(v1 - track) - band
  meas tran settled_at when err=0 cross=LAST from=$&rise_at to=$&t_end
  let settle = (settled_at - rise_at)*1e9
  let err_final = abs(v1 - v1_end) - band
  meas tran final_at when err_final=0 cross=LAST from=$&rise_at to=$&t_end
  let settle_final = (final_at - rise_at)*1e9
  echo "settle_{$name}_ns = $&settle"
  echo "settle_to_final_{$name}_ns = $&settle_final"
  if settle > settle_max
    let settle_max = settle
  end
  if settle_final > settle_final_max
    let settle_final_max = settle_final
  end

  * transfer against the ideal step from this run's capacitors, input and span: at the end of the
  * long phase 2 with the span there, and where phi2d ends in a 40 MHz cycle with the span at that
  * instant; and how far the span still is from its final value at that instant
  let ideal = (cs*x_sampled - 2*cu1*span_end*k1 - 2*cu2*span_end*k2)/ci
  meas tran v1_close find v1 at=$&t_close
  meas tran span_close find span at=$&t_close
  let ideal_close = (cs*x_sampled - 2*cu1*span_close*k1 - 2*cu2*span_close*k2)/ci
  let transfer = 100*(step - ideal)/ideal
  let transfer_end = 100*(v1_close - v1_start - ideal_close)/ideal_close
  let window_error = 100*(v1_close - v1_end)/step
  let ref_error = -100*(span_close - span_end)*dac_weight/step
  let droop = (span_close - span_end)*1e3
  echo "transfer_error_{$name}_pct = $&transfer"
  echo "transfer_error_window_{$name}_pct = $&transfer_end"
  echo "settle_error_window_{$name}_pct = $&window_error"
  echo "span_error_window_{$name}_pct = $&ref_error"
  echo "span_droop_window_{$name}_mv = $&droop"
  if abs(transfer) > abs(transfer_worst)
    let transfer_worst = transfer
  end
  if abs(transfer_end) > abs(transfer_end_worst)
    let transfer_end_worst = transfer_end
  end
  if abs(window_error) > abs(window_error_worst)
    let window_error_worst = window_error
  end
  if abs(ref_error) > abs(ref_error_worst)
    let ref_error_worst = ref_error
  end
  if droop < droop_worst
    let droop_worst = droop
  end

  * DAC plates against the reference their code selects, late in phase 2 and where phi2d ends
  foreach w 1 2
    if $w = 1
      let t_at = t_end
    else
      let t_at = t_close
    end
    meas tran ref_high find v(vrefp) at=$&t_at
    meas tran ref_low find v(vrefn) at=$&t_at
    foreach bus 1 2
      if $bus = 1
        let units = 8
        set prefix = xu
      else
        let units = 4
        set prefix = xh
      end
      let bit = 0
      while bit < units
        set index = "$&bit"
        meas tran code find v(t{$bus}_{$index}) at=$&t_at
        meas tran plate_p find pp_{$prefix}{$index} at=$&t_at
        meas tran plate_n find pn_{$prefix}{$index} at=$&t_at
        let high = code gt half
        let want_p = high*ref_high + (1 - high)*ref_low
        let want_n = high*ref_low + (1 - high)*ref_high
        let dev = abs(plate_p - want_p)*1e3
        if abs(plate_n - want_n)*1e3 > dev
          let dev = abs(plate_n - want_n)*1e3
        end
        if $w = 1
          if dev > level_err
            let level_err = dev
          end
        else
          if dev > level_err_end
            let level_err_end = dev
          end
        end
        let bit = bit + 1
      end
    end
  end

  * bottom plates of Cs apart where phi2d ends
  let gap = v(xdut.bot_p) - v(xdut.bot_n)
  meas tran bot_gap find gap at=$&t_close
  if abs(bot_gap)*1e3 > short_err
    let short_err = abs(bot_gap)*1e3
  end
end

* DAC plates against vcm just before phase 1 ends, after mid code and after K1 = 3
let reset_err = 0
foreach when 226.9n 351.9n
  meas tran vcm_end find v(vcm) at=$when
  foreach unit xu0 xu1 xu2 xu3 xu4 xu5 xu6 xu7 xh0 xh1 xh2 xh3
    foreach side p n
      meas tran plate find p{$side}_{$unit} at=$when
      let dev = abs(plate - vcm_end)*1e3
      if dev > reset_err
        let reset_err = dev
      end
    end
  end
end

* mid-rail switches and output common mode at the end
meas tran rr_v find v(rr_a) at=375n
meas tran rs_v find v(rs_a) at=375n
meas tran ch_v find v(vch) at=375n
meas tran cm_v find vocm at=376.5n
meas tran vcm_v find v(vcm) at=376.5n
let ron_reset = (rr_v - ch_v)/1u
let ron_short = (rs_v - 0.6)/1u
let cm_err = (cm_v - vcm_v)*1e3
let margin = window_ns - settle_max
meas tran v1_warm find v1 at=139.3n
let v1_warm_mv = v1_warm*1e3

echo "v1_after_warmup_mv = $&v1_warm_mv"
echo "code_delay_max_ns = $&code_late"
echo "code_errors = $&code_errors"
echo "transfer_error_pct = $&transfer_worst"
echo "transfer_error_window_pct = $&transfer_end_worst"
echo "settle_error_window_pct = $&window_error_worst"
echo "span_error_window_pct = $&ref_error_worst"
echo "span_droop_window_mv = $&droop_worst"
echo "settle_to_final_ns = $&settle_final_max"
echo "dac_reset_error_mv = $&reset_err"
echo "dac_level_error_mv = $&level_err"
echo "dac_level_error_window_mv = $&level_err_end"
echo "bottom_short_error_mv = $&short_err"
echo "ron_reset_ohm = $&ron_reset"
echo "ron_short_ohm = $&ron_short"
echo "out_cm_error_mv = $&cm_err"

* A cycle with other codes than intended measures another step, so leave the settling out
if code_errors = 0
  echo "settle_ns = $&settle_max"
  echo "window_margin_ns = $&margin"
else
  echo "error: the comparators gave other codes than intended, so settling is not reported"
end
.endc
.end
