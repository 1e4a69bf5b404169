bias start-up from a supply ramp

* supplies: 1 us and 100 us ramps, each with the bias cell on its own source
vdd1 vdd1 0 pwl(0 0 1u {vdd})
vld1 vld1 0 pwl(0 0 1u {vdd})
vdd2 vdd2 0 pwl(0 0 100u {vdd})
vld2 vld2 0 pwl(0 0 100u {vdd})

* fast ramp: bias, the OTA diodes, a 4 um copy of the comparator mirror, and the eight flash
* and four quant2 tails on ib_comp
xfast ib1a ib2a ibca vcmia vdd1 0 bias
vm1a ib1a d1a 0
vm2a ib2a d2a 0
xd1a d1a d1a 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd2a d2a d2a 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmca mca 0 0.5
xmca mca ibca 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtfa vld1 ibca 0 0 sg13_lv_nmos w=16u l=1u ng=1 m=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xtqa vld1 ibca 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* slow ramp: the same loads
xslow ib1b ib2b ibcb vcmib vdd2 0 bias
vm1b ib1b d1b 0
vm2b ib2b d2b 0
xd1b d1b d1b 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd2b d2b d2b 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmcb mcb 0 0.5
xmcb mcb ibcb 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtfb vld2 ibcb 0 0 sg13_lv_nmos w=16u l=1u ng=1 m=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xtqb vld2 ibcb 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.options method=gear reltol=1e-4
.save i(vm1a) i(vm2a) i(vmca) i(vdd1) v(vcmia) i(vm1b) i(vm2b) i(vmcb) v(vcmib)

.control
tran 10n 120u 0 50n
let n = length(time) - 1

* final values of the fast-ramp copy
let ib_ota1_ua = 1e6 * i(vm1a)[n]
let ib_ota2_ua = 1e6 * i(vm2a)[n]
let ib_comp_ua = -1e6 * i(vmca)[n]
let vcmi_mv = 1000 * v(vcmia)[n]
let bias_supply_ua = -1e6 * i(vdd1)[n]
echo "ib_ota1_ua = $&ib_ota1_ua"
echo "ib_ota2_ua = $&ib_ota2_ua"
echo "ib_comp_ua = $&ib_comp_ua"
echo "vcmi_mv = $&vcmi_mv"
echo "bias_supply_ua = $&bias_supply_ua"

* An output has started once it lies within its window around the design target (20, 10 and 10 uA, 0.25 V;
* the cell moves -28 to +35 % over the corners) and within 5 % of its own final value. A cell that never starts
* ends outside its window, so every sample counts as not started and the time runs to the end of the run.
foreach ramp a b
  let late = 0
  foreach output 1 2 3 4
    if $output = 1
      let wave = 1e6 * i(vm1{$ramp})
      let low = 10
      let high = 32
    end
    if $output = 2
      let wave = 1e6 * i(vm2{$ramp})
      let low = 5
      let high = 16
    end
    if $output = 3
      let wave = -1e6 * i(vmc{$ramp})
      let low = 5
      let high = 16
    end
    if $output = 4
      let wave = v(vcmi{$ramp})
      let low = 0.15
      let high = 0.40
    end
    let final = wave[n]
    let outside = (wave lt low) + (wave gt high) + (abs(wave - final) gt 0.05 * abs(final))
    let last = vecmax(time * (outside gt 0))
    if last > late
      let late = last
    end
  end
  let late_{$ramp} = late
end

* fast ramp counted from 90 % of its 1 us rise; slow ramp from its end, because the currents follow vdd over
* its last 10 %
let fast_start_us = 1e6 * (late_a - 0.9u)
let slow_start_us = 1e6 * (late_b - 100u)
let t_start_us = max(fast_start_us, slow_start_us)
foreach name fast_start_us slow_start_us t_start_us
  if $name > 0
    let value = $name
    echo "{$name} = $&value"
  else
    echo "{$name} = 0"
  end
end
let slow_ib_ota1_ua = 1e6 * i(vm1b)[n]
echo "slow_ib_ota1_ua = $&slow_ib_ota1_ua"

* ib_ota1 change from 90 % to 100 % of vdd on the slow ramp
meas tran i90 find i(vm1b) at=90u
let ib_ota1_supply_pct = 100 * (i(vm1b)[n] - i90) / i(vm1b)[n]
echo "ib_ota1_supply_pct = $&ib_ota1_supply_pct"
.endc

.end
