int2 loop gain in every switch state
.include $ROOT/spice/int2.spice
.include $ROOT/spice/quant2.spice
.include $ROOT/build/phase_load.spice

* supply: ramped from 0 for the transient, its DC value for .op and .ac
vdd vdd 0 dc {vdd} pwl(0 0 5n {vdd})
vch vch 0 {vdd/2}

* bias and references from their cells
xbias ib_ota1 ib_ota2 ib_comp vcmi vdd 0 bias
xrefs vrefp vcm vrefn r1 r3 r5 r7 r9 r11 r13 r15 vdd 0 refs

* v1 at its common mode through the source resistance
v1p v1p_s 0 {vdd/2}
v1n v1n_s 0 {vdd/2}
r1p v1p_s v1p 100
r1n v1n_s v1n 100

* 40 MHz clock through a kit inverter into clkgen, loaded as in the converter
vclk clk_in 0 dc 0 pulse(0 {vdd} 14.5n 50p 50p 12.45n 25n)
xck clk clk_in vdd 0 sg13g2_inv_4
xcg clk ck1 ck1b ck1d ck1db ck2 ck2b ck2d ck2db stb vdd 0 clkgen
xload ck1 ck1b ck1d ck1db ck2 ck2b ck2d ck2db stb vch vdd 0 phase_load_int2_quant2

* Phase holds, 0 V in the transient. For .op and .ac the clock is held high, so clkgen drives phase 1,
* and a hold of vdd moves a phase to the other rail: the other three states are reached that way.
vh1 ck1 phi1 0
vh1b ck1b phi1b 0
vh1d ck1d phi1d 0
vh1db ck1db phi1db 0
vh2 ck2 phi2 0
vh2b ck2b phi2b 0
vh2d ck2d phi2d 0
vh2db ck2db phi2db 0

* integrator at mid code (K2 = 0)
xdut v1p v1n vdd vdd 0 0 vop von vfp vfn cmc cmt vrefp vcm vrefn vcmi ib_ota2
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 int2

* load: wire and quant2, whose codes are left open
xwp vop 0 cparasitic c=10f
xwn von 0 cparasitic c=10f
xquant2 vop von r5 r7 r9 r11 vcm ib_comp phi1d phi1db phi2d phi2db stb q2_0 q2_1 q2_2 q2_3 vdd 0 quant2

* loop breaks: series voltage and shunt current injection (Middlebrook), closed in the transient
vtp vfp vop dc 0 ac 0
vtn vfn von dc 0 ac 0
itp 0 vfp dc 0 ac 0
itn 0 vfn dc 0 ac 0
vtc cmt cmc dc 0 ac 0
itc 0 cmt dc 0 ac 0

* Bench-only DC paths, open above a few kHz. Each virtual ground returns to its Ci2 far plate through
* a source that holds the voltage Ci2 carried in the transient, less the swing; cmc returns to the
* outputs through one that holds the sense capacitors' voltage. Both are set after the transient.
vdcp dcp vfp dc {0.25 - vdd/2}
vdcn dcn vfn dc {0.25 - vdd/2}
rdcp dcp xdut.vg_p 100meg
rdcn dcn xdut.vg_n 100meg
vsense shp cmc dc {vdd/2 - 0.45}
rlvp vop shp 10meg
rlvn von shp 10meg

* Bench-only DC paths for nodes held only by capacitors in some state: plates, refresh capacitors,
* quant2's preamp and latch inputs, and the bootstrap capacitors, which hold about vdd while off.
rdtp xdut.top_p vcmi 1G
rdtn xdut.top_n vcmi 1G
rdbp xdut.bot_p vcm 1G
rdbn xdut.bot_n vcm 1G
rdrp xdut.xota.refp vcm 1G
rdrn xdut.xota.refn vcm 1G
rdrbp xdut.xota.refbp vcm 1G
rdrbn xdut.xota.refbn vcm 1G
rdh0p xdut.xh0.plate_p vcm 1G
rdh0n xdut.xh0.plate_n vcm 1G
rdh1p xdut.xh1.plate_p vcm 1G
rdh1n xdut.xh1.plate_n vcm 1G
rdh2p xdut.xh2.plate_p vcm 1G
rdh2n xdut.xh2.plate_n vcm 1G
rdh3p xdut.xh3.plate_p vcm 1G
rdh3n xdut.xh3.plate_n vcm 1G
rq0nearp xquant2.xc0.nearp vcm 1G
rq0nearn xquant2.xc0.nearn vcm 1G
rq0latp xquant2.xc0.latp vcm 1G
rq0latn xquant2.xc0.latn vcm 1G
rq1nearp xquant2.xc1.nearp vcm 1G
rq1nearn xquant2.xc1.nearn vcm 1G
rq1latp xquant2.xc1.latp vcm 1G
rq1latn xquant2.xc1.latn vcm 1G
rq2nearp xquant2.xc2.nearp vcm 1G
rq2nearn xquant2.xc2.nearn vcm 1G
rq2latp xquant2.xc2.latp vcm 1G
rq2latn xquant2.xc2.latn vcm 1G
rq3nearp xquant2.xc3.nearp vcm 1G
rq3nearn xquant2.xc3.nearn vcm 1G
rq3latp xquant2.xc3.latp vcm 1G
rq3latn xquant2.xc3.latn vcm 1G
vbt1 bt1 xdut.xbsp.bot dc {vdd} pwl(0 0 5n {vdd})
lbt1 bt1 xdut.xbsp.top 1G
vbt2 bt2 xdut.xbsn.bot dc {vdd} pwl(0 0 5n {vdd})
lbt2 bt2 xdut.xbsn.top 1G

.options method=gear reltol=1e-4

* Raise pivrel from 1e-3, because with OTA2's inputs swapped (the planted fault) the transient stopped at
* its first time points at ss_cold with a timestep too small, and the row gave no value instead of failing.
.options pivrel=0.1
.nodeset v(vop)={vdd/2} v(von)={vdd/2} v(xdut.vg_p)=0.25 v(xdut.vg_n)=0.25 v(cmc)=0.45 v(cmt)=0.45
.nodeset v(xbias.nb)=0.3 v(xbias.pb)={vdd - 0.6} v(xbias.vg)={vdd - 0.6} v(xbias.su)=0
.nodeset v(xcg.ab)=0 v(xcg.a)={vdd} v(xcg.p1)={vdd} v(xcg.p2)=0 v(xcg.p1d)={vdd} v(xcg.fb1)={vdd}
.nodeset v(xcg.q1)=0 v(xcg.q2)=0 v(xcg.q3)=0 v(xcg.p2d)=0 v(xcg.fb2)=0 v(xcg.sn)=0 v(xcg.sp)={vdd} v(stb)=0
.nodeset v(xcg.p1n)=0 v(xcg.p1q)={vdd} v(xcg.p1r)=0 v(xcg.p1dn)=0 v(xcg.p1dq)={vdd} v(xcg.p1dr)=0
.nodeset v(xcg.p2n)={vdd} v(xcg.p2q)=0 v(xcg.p2r)={vdd} v(xcg.p2dn)={vdd} v(xcg.p2dq)=0 v(xcg.p2dr)={vdd}
.nodeset v(ck1)={vdd} v(ck1b)=0 v(ck1d)={vdd} v(ck1db)=0 v(ck2)=0 v(ck2b)={vdd} v(ck2d)=0 v(ck2db)={vdd}
.save v(vop) v(von) v(vfp) v(vfn) v(cmc) v(cmt) v(xdut.vg_p) v(xdut.vg_n) v(vcm) v(ib_ota2) v(vdd)
.save i(vtp) i(vtn) i(vtc)

.control
* Run the clock for eleven cycles from the supply ramp, with a looser tolerance than .ac needs
option reltol=1e-3
tran 20p 278n 0 200p
option reltol=1e-4
let vocm = (v(vop) + v(von))/2
let sense = vocm - v(cmc)
let cicm = (v(xdut.vg_p) + v(xdut.vg_n))/2 - vocm

* Read the output common mode, the sense-capacitor and the Ci2 voltage at the ends of phase 2
* (0.2 ns before clk rises) and phase 1 (0.2 ns before clk falls) of the last three cycles
meas tran vcm_t find v(vcm) at=276.8n
meas tran ib_t find v(ib_ota2) at=276.8n
meas tran cm2_0 find vocm at=226.8n
meas tran cm2_1 find vocm at=251.8n
meas tran cm2_2 find vocm at=276.8n
meas tran cm1_0 find vocm at=214.3n
meas tran cm1_1 find vocm at=239.3n
meas tran cm1_2 find vocm at=264.3n
meas tran s2_0 find sense at=226.8n
meas tran s2_1 find sense at=251.8n
meas tran s2_2 find sense at=276.8n
meas tran s1_0 find sense at=214.3n
meas tran s1_1 find sense at=239.3n
meas tran s1_2 find sense at=264.3n
meas tran c2_0 find cicm at=226.8n
meas tran c2_1 find cicm at=251.8n
meas tran c2_2 find cicm at=276.8n
meas tran c1_0 find cicm at=214.3n
meas tran c1_1 find cicm at=239.3n
meas tran c1_2 find cicm at=264.3n

* The switched-capacitor CMFB approaches its level by a fixed ratio a cycle, so extrapolate each
* quantity from its last three values; keep the last value if the steps do not shrink geometrically.
foreach q cm2 cm1 s2 s1 c2 c1
  let step1 = {$q}_1 - {$q}_0
  let step2 = {$q}_2 - {$q}_1
  let {$q} = {$q}_2
  if abs(step1) > 50u
    let ratio = step2/step1
    if ratio > 0
      if ratio < 0.9
        let {$q} = {$q}_2 + step2*ratio/(1 - ratio)
      end
    end
  end
end
let err2 = (cm2 - vcm_t)*1e3
let err1 = (cm1 - vcm_t)*1e3
let last_step = (cm2_2 - cm2_1)*1e3
let err = err2
if abs(err1) > abs(err2)
  let err = err1
end
echo "out_cm_error_phi2_mv = $&err2"
echo "out_cm_error_phi1_mv = $&err1"
echo "out_cm_last_step_mv = $&last_step"
echo "out_cm_error_mv = $&err"
set s1 = "$&s1"
set s2 = "$&s2"
set c1 = "$&c1"
set c2 = "$&c2"
set ib_tran = "$&ib_t"

meas tran vsup find v(vdd) at=276.8n
set sup = "$&vsup"

set gain_low = 1000
set pm_low = 1000
set cm_pm_low = 1000
set states = ( phi1 phi2 phi2d open )
foreach k 1 2 3 4
  set state = $states[$k]

  * hold the phases for this state, and the DC paths at the levels of the transient
  foreach hold vh1 vh1b vh1d vh1db vh2 vh2b vh2d vh2db
    alter $hold dc = 0
  end
  if $k > 1
    alter vh1 dc = $sup
    alter vh1b dc = -$sup
    alter vh1d dc = $sup
    alter vh1db dc = -$sup
  end
  if $k = 2
    alter vh2 dc = -$sup
    alter vh2b dc = $sup
  end
  if $k = 3
    alter vh2 dc = -$sup
    alter vh2b dc = $sup
    alter vh2d dc = -$sup
    alter vh2db dc = $sup
  end
  if $k = 1
    set ci = $c1
    alter vsense dc = $s1
  else
    set ci = $c2
    alter vsense dc = $s2
  end
  alter vdcp dc = $ci
  alter vdcn dc = $ci

  * check the operating point against the transient
  op
  let cm_shift = ((v(vop) + v(von))/2 - v(vcm))*1e3
  let ib_shift = (v(ib_ota2) - $ib_tran)*1e3
  echo "op_cm_error_{$state}_mv = $&cm_shift"
  echo "op_bias_shift_{$state}_mv = $&ib_shift"

  * gain with v2 at either swing extreme
  alter vtp acmag = 0.5
  alter vtn acmag = 0.5
  alter @vtn[acphase] = 180
  set sides = ( high low )
  foreach j 1 2
    set side = $sides[$j]
    if $j = 1
      alter vdcp dc = $ci - 0.12
      alter vdcn dc = $ci + 0.12
    else
      alter vdcp dc = $ci + 0.12
      alter vdcn dc = $ci - 0.12
    end
    ac dec 2 10 100
    let g = db((v(vop) - v(von))/(v(xdut.vg_n) - v(xdut.vg_p)))
    meas ac gs find g at=10
    echo "gain_{$state}_{$side}_db = $&gs"
    if gs < $gain_low
      set gain_low = "$&gs"
    end
  end
  alter vdcp dc = $ci
  alter vdcn dc = $ci

  * Inject the differential and the common-mode test signals together; the circuit is symmetric,
  * so each loop sees only its own.
  alter vtc acmag = 1
  ac dec 20 10 10g
  set vplot = $curplot
  let tv = -(v(vop) - v(von))/(v(vfp) - v(vfn))
  let ctv = -v(cmc)/v(cmt)
  let g = db((v(vop) - v(von))/(v(xdut.vg_n) - v(xdut.vg_p)))
  meas ac g10 find g at=10
  echo "gain_{$state}_db = $&g10"
  if g10 < $gain_low
    set gain_low = "$&g10"
  end

  * then the currents
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter vtc acmag = 0
  alter itp acmag = 0.5
  alter itn acmag = 0.5
  alter @itn[acphase] = 180
  alter itc acmag = 1
  ac dec 20 10 10g
  let iy = i(vtp) - i(vtn)
  let ti = iy/(1 - iy)
  let t = ({$vplot}.tv*ti - 1)/(2 + {$vplot}.tv + ti)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0
  meas ac phc find tph at=fc
  * fold into [-180, 180): a loop that feeds back with the wrong sign starts near +180 degrees, and its
  * unwrapped margin of about 270 degrees would otherwise pass
  let margin = 180 + phc
  let margin = margin - 360*floor((margin + 180)/360)
  let fmhz = fc/1e6
  let ciy = i(vtc)
  let cti = ciy/(1 - ciy)
  let ct = ({$vplot}.ctv*cti - 1)/(2 + {$vplot}.ctv + cti)
  let ctdb = db(ct)
  let ctph = 180/pi*cph(ct)
  meas ac cfc when ctdb=0
  meas ac cphc find ctph at=cfc
  let cmargin = 180 + cphc
  let cmargin = cmargin - 360*floor((cmargin + 180)/360)
  let cfmhz = cfc/1e6
  echo "pm_{$state}_deg = $&margin"
  echo "crossover_{$state}_mhz = $&fmhz"
  echo "cm_pm_{$state}_deg = $&cmargin"
  echo "cm_crossover_{$state}_mhz = $&cfmhz"
  if margin < $pm_low
    set pm_low = "$&margin"
  end
  if cmargin < $cm_pm_low
    set cm_pm_low = "$&cmargin"
  end
  alter itp acmag = 0
  alter itn acmag = 0
  alter itc acmag = 0
end

* lowest over the states and the swing
echo "dc_gain_db = $gain_low"
echo "pm_deg = $pm_low"
echo "cm_pm_deg = $cm_pm_low"
.endc
.end
