* whole-converter transient, shared by adc.sp and adc_bypass.sp
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/quant2.spice
.include $ROOT/spice/adc.spice

.param period=25n ramp=100n clock_delay=0.5n

* Scale the input as the references scale, so that it sits near level_dbfs of each corner's own span. The
* factor was set from the span averaged over the cycle (0.992 to 0.995 of vdd/3 with the 1.2 mA string); the
* post-processing measures the span where v1 is sampled, which is vdd/3, and prints the level that the run
* really had against it (input_dbfs, -1.06 dBFS).
.param span_factor=0.993
.param amplitude={pow(10, level_dbfs/20)*span_factor*vdd/3}
.param first_sample={clock_delay + warmup*period + period/2}
.param tstop={clock_delay + (warmup + record)*period + 1n}
.param phase_deg={(start_phase - 2*3.14159265358979*625k*first_sample)*180/3.14159265358979}

* supply from zero, so that no operating point is assumed
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddbench vddbench 0 {vdd}

* clock through kit inverters (bench side, own supply)
vclk clk_source 0 pulse(0 {vdd} {clock_delay} 50p 50p {period/2 - 50p} {period})
xclk1 clk_bar clk_source vddbench 0 sg13g2_inv_2
xclk2 clk clk_bar vddbench 0 sg13g2_inv_4

* input: sine, seeded per-sample noise changing mid-phi2, 100 ohm a side
vsinp sinp 0 sin(0.6 {amplitude/2} 625k 0 0 {phase_deg})
vsinn sinn 0 sin(0.6 {-amplitude/2} 625k 0 0 {phase_deg})
vnoisep noisyp sinp trrandom(1 {period} {clock_delay + 0.7*period} {noise_sigma} 0)
vnoisen noisyn sinn trrandom(1 {period} {clock_delay + 0.7*period} {noise_sigma} 0)
rsourcep noisyp inp 100
rsourcen noisyn inn 100
vbypass bypass 0 {bypass_level}

xadc inp inn clk bypass t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t2_0 t2_1 t2_2 t2_3 vdd 0 adc

* recombination logic inputs and their wiring
xl10 t1_0 0 cparasitic c=10f
xl11 t1_1 0 cparasitic c=10f
xl12 t1_2 0 cparasitic c=10f
xl13 t1_3 0 cparasitic c=10f
xl14 t1_4 0 cparasitic c=10f
xl15 t1_5 0 cparasitic c=10f
xl16 t1_6 0 cparasitic c=10f
xl17 t1_7 0 cparasitic c=10f
xl20 t2_0 0 cparasitic c=10f
xl21 t2_1 0 cparasitic c=10f
xl22 t2_2 0 cparasitic c=10f
xl23 t2_3 0 cparasitic c=10f

* Loosen reltol and the step limit, and factor with KLU, for a whole-circuit run of 268 cycles. The four
* int1_step transfers move by 3 uV or less at these settings, against reltol 1e-4 and 40 ps.
.options method=gear reltol=1e-3 klu
.tran 1n {tstop}
.csparam tstop={tstop}
.control
save v(clk) v(inp) v(inn) v(xadc.v1p) v(xadc.v1n) v(xadc.vrefp) v(xadc.vrefn) v(vdd) i(vdd) v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5) v(t1_6) v(t1_7) v(t2_0) v(t2_1) v(t2_2) v(t2_3)
* Pause at every tenth of the run to report progress, because a whole run takes over an hour. A stop
* condition stays true once met, so each is deleted before the next is set.
let pause_at = tstop / 10
stop when time > $&pause_at
run
let part = 1
repeat 9
  let percent = 10 * part
  echo "progress: $&percent % of the transient"
  delete all
  let part = part + 1
  if part < 10
    let pause_at = part * tstop / 10
    stop when time > $&pause_at
  end
  resume
end
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(clk) v(inp) v(inn) v(xadc.v1p) v(xadc.v1n) v(xadc.vrefp) v(xadc.vrefn) v(vdd) i(vdd) v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5) v(t1_6) v(t1_7) v(t2_0) v(t2_1) v(t2_2) v(t2_3)
.endc
