# Design failures

Each entry gives what failed, its cause and the fix. Attempts at a limit that is still missed are kept here too.

## clkgen

- The clkgen bench stopped with "timestep too small" at ss_cold when vdd was at its full value from t = 0,
  because the operating point of the standard-cell loop does not converge at ss, -40 C. Benches now ramp the
  supply from 0.
- One inv_16 a phase gave 132 ps edges at tt and 188 ps at ss_cold into 0.3 pF. Four inv_16 in parallel with an
  inv_16 pre-driver give 59 ps at tt and 87 ps at ss_hot.
- That change left 63 ps between a phase and its complement, because one inv_16 drove the extra stage. Doubling
  that stage brought the skew to 38 ps at tt.
- With stb rising 0.24 ns after phi1d and the flash and quant2 ending it with an and2 on phi2db, a 0.3 mV flash
  decision at ss_cold ended 1.89 to 1.98 ns after stb while phi2d rose 1.97 ns after it (margin -0.01 ns, on the
  bias cell's current with the converter's phase and DAC1 loads, a scratch run with clkgen in the loop). stb is
  now a nor3 of phi1, clk and phi2d. It rises when phi1 falls, level with phi1d (-30 to +4 ps at the four
  corners), and falls when phi2d rises, so the comparators take it without a gate. stb to phi2d grew from 1.93 to
  2.16 ns at ss_cold, and flash_tb's decision margin is 0.63 to 1.40 ns at the four corners. The phi2d window moved
  by 1 to 5 ps (clkgen_tb under the converter's phase load, schematic).

## bias

- With the source resistor made of two 5 kohm units the core ran at twice its current (ib_ota1 40 uA). Four units
  of 4.6 kohm set it to 20 uA.
- The start-up pull-down (MS2, 2/1 um) could not hold its node against the pull-up (MS1, 0.5/10 um). The node sat
  at 0.23 to 0.28 V at ff_cold, the start-up device stayed partly on, and ib_ota1 read 23.8 uA and moved 18 % for a
  10 % supply change. MS2 was widened to 8 um and MS1 lengthened to 20 um: the node is below 6 mV, and ib_ota1
  reads 19.5 uA and moves 4.2 %.
- Without decoupling on the PMOS gate line, the supply ramp coupled the core on, so it started even with the
  start-up device removed and bias_start did not show the start-up branch at work. 1 pF from that line to vdd
  fixed it: without the start-up device the cell now takes 1.5 us to start at tt and 74 us at ss_cold.

- bias_start counted a cell as started once ib_ota1 stayed within 5 % of its own final value, so a cell
  that never started (final value 0.05 uA) passed at 0 us, and the slow ramp was printed but not judged. Every
  output (ib_ota1, ib_ota2, the comparator mirror and vcmi) must now lie in a window around its design target
  as well, on both ramps. With the start-up device's drain moved to the NMOS gate line (the planted fault
  bias_startup_wrong_node) the fast ramp reads 119.1 us at tt, the end of the run.

## refs_load bench

- 10/1 um transmission gates on the taps injected their own channel charge (0.97 mV tap error, 35 mV ripple and
  4.4 % droop at tt). Tap switches of 1/2 um fixed it. The bench's DAC switches then had to grow to 10/20 um at
  L = 0.5 um, because 4/8 um left the DAC plates 6.5 mV short of their level at ss_cold.

## bootsw

- W = 12 um gave 102 ohm at 0.8 V input at ss_cold. 14 um gives 88 ohm.

## ota1, ota2, int1, int2

- Single fingers wider than about 20 um model a |Vth| of 0.55 V instead of 0.36 V, so the first OTA's tail and
  sources carried 1 to 5 uA. Every device is now split into fingers of 6 um or less.
- A plain folded cascode reached only 38 to 44 dB, because the NMOS intrinsic gain is about 20 and the sinks sat
  near triode. Each NMOS cascode is now regulated by a one-transistor booster with a PMOS load, and the PMOS
  cascode bias leaves about 0.25 V on the PMOS sources: 58.6 to 65.3 dB (int1_loop, four corners).
- With a feedback factor near 0.8 in phi1 the phase margin was 55.7 degrees at ff_cold. Shorter NMOS cascodes
  (L = 0.3 um) and a smaller booster give 70 to 74 degrees.
- The first int1 netlist stepped with the wrong sign. vg_p now feeds the OTA's inverting input, with Ci1 from vg_p
  to vfp.
- Charge injection of the CMFB switches put the output common mode 52 mV high at tt. Switches of 0.5/0.5 um and
  75 fF refresh capacitors bring it to +23 mV at tt, but ff_cold is still +57 mV.
- Switch resistance on the transfer path made int1 settle in 11.9 ns at ss_hot. Wider top-plate switches
  (8 to 16 um) and bottom-plate short (10 to 20 um), doubled DAC1 switches, a 30 fF CMFB sense capacitor and a
  smaller PMOS cascode give 9.7 ns.
- The loop benches' operating point failed on floating plates, and gate leakage through 1 Gohm DC paths moved it
  by up to 0.1 V. The benches now use 100 Mohm and 10 Mohm DC paths with level shifts, and inductors to hold the
  bootstrap capacitors.
- int1_step's transient operating point failed at ss_cold. The supply now ramps from 0, inside the first phi1.
- Measuring the step from the value at the rise of phi2d picked up the phi2 disturbance. The step is measured
  from the settled end of the previous phi2.
- OTA2's fold node sat at 0.08 V, giving 28 dB. A narrower cascode bias diode (0.3/1 um) puts it at 0.13 to
  0.24 V: 38 to 41 dB.

- int1_loop held two switch states on ideal bias and pulled the output common mode to its ideal level through
  10 Mohm. It now runs clkgen, the bias and refs cells for eleven cycles, holds the sense-capacitor and Ci1
  voltages of that run in its DC paths and takes all four states. With clkgen in the deck every operating
  point needed source stepping (10 to 14 s each). Holding the clock high, moving phases to the other rail with
  series holds and giving clkgen's nodes nodesets cut that to 2 to 3 s; a corner takes about 2 minutes.
- With every switch open, Cs2, the plates and the refresh capacitors leave OTA1, and the loop crossed at
  1.37 GHz with 36.6 deg at tt (int1_loop, schematic). With the first resized OTA, sense capacitors of 63 and
  96 fF instead of 30 fF gave 54 and 57 deg. A 96 fF capacitor across the outputs, switched in by 8u
  long-channel NMOS whenever phi2d is low, gives 65.5 to 71.4 deg at the four corners and 68.5 deg at ff,
  1.08 V, 125 C. It is off in phi2d, so the integration does not see it. With 4u switches that state stayed at
  62.5 deg at ff, 1.08 V, 125 C.
- At ff, 1.08 V, 125 C the booster held the fold node at a bare Vgs of 0.16 V against a sink Vdsat of 0.26 V:
  53.8 dB, 52.7 dB at the swing. A level-shifted booster (a PMOS follower into its gate) turned the spread
  round, from 0.02 V at ss, -40 C to 0.22 V at ff, 125 C. A long-channel booster (6/2 um) held the fold node
  between 0.24 and 0.36 V, but its slow loop cost 50 deg at 750 MHz. A narrower short booster (6/0.5 um,
  0.24 to 0.37 V), 36u sinks, 24u NMOS cascodes, 120u PMOS cascodes and a 2u Mpbc give 57.6 dB there at the
  swing extremes and 59.2 to 66.9 dB at the four corners (int1_loop, schematic).
- The CMFB switches left their channel charge on cmc when phi1 fell: +22 mV at tt and +63 mV at ff, 1.08 V,
  125 C. Attempt 1, transmission gates: -2 mV at the end of phase 2 and -8 mV at the end of phase 1 at tt.
  Attempt 2, 0.15u switches: +2 and -7 mV at tt. Attempt 3, kept: 0.3u dummies on phi1b and the diode Mb0
  sized to the current that the sinks really carry. It gives -1.6 mV at tt, -7.2 mV at ss_hot, +12.6 mV at
  ff_cold and -20.8 mV at ss_cold (int1_loop, schematic). The rest is the sinks, at the fold node, against Mb0
  at its own Vgs, and the PMOS sources running short at low Vds. A regulated replica of Mb0 (three more MOS)
  left an 18 mV spread and was dropped. The CM row stays pending.
- With the bias cell's current at ss, 125 C, clkgen's loaded edges and codes from the flash and quant2, the
  first cut settled in 9.5 to 9.9 ns against a 9.77 ns window, with ideal references in a scratch copy of
  int1_step (not a bench). The wider sinks and cascodes cost 0.9 ns there. 72u input devices and a 144u tail
  (about 360 uA at tt) give 8.5 to 8.8 ns for three of the four steps in the same copy; the first measured
  step there still drifts by 0.2 mV after 9 ns and reads 15 ns.
- On the refs cell, int1_step's settle_ns reads 20.0 to 20.4 ns at the four corners, because v1 follows the
  reference span while it recovers from the DAC charge (see "Residue transfer and DAC-level errors"). The
  settling is counted against the final value less what the span's recovery still adds, but the integrator's
  lag behind the moving span stays in it. The settling row and the window row stay pending until the
  reference holds still through phi2d.
- int1_step's codes now come from the flash and quant2. Levels 0.05 u past a threshold did not flip bit 7
  after a set-up cycle at 7.8 u, because the outer taps are still about 10 mV low when phi2d ends; the bench
  holds each tap difference on phi2d and sets its levels from those. At ss_cold the comparators gave random
  codes while the bias started, and v1 stood at 135 mV when the set-up cycles began, so v2 now follows 2 v1 for
  the first five cycles. quant2's bit 0 did not fall at ff_cold after a set-up cycle at 4 u, so that cycle uses
  2 u.
- At ss, 1.32 V, -40 C, v1 still stood at 298 mV after the five start-up cycles of int1_step, so that corner's
  steps start outside v1's range; their codes are right, and the figures there are not the design's.
- OTA2's CMFB has the same switch charge: int2_loop reads +48.8 mV at ff_cold at the end of phase 2 and
  -20.7 mV at ss_cold at the end of phase 1 (schematic). No row holds it and it is not changed.
- The loop benches took the phase margin as 180 degrees plus the unwrapped phase at crossover. With OTA2's
  inputs swapped (the planted fault), int2_loop printed 272 to 280 degrees and the row passed. On the extracted
  int1 the phi2 and phi2d states printed 440 to 457 degrees, which are 80 to 97 degrees. Both benches now fold
  every margin into [-180, 180), and the swapped OTA reads -88 degrees at tt.

## DAC units

- A first cut with 8 MOS a unit shared one vrefp and one vrefn switch on phi2d and steered each plate by its code.
  A code change after phi1 kicked the floating plates through the steering gates: with six units changing 0.5 ns
  before phi2d at ss_cold the virtual grounds moved 0.12 V apart, and the step settled in 9.35 ns instead of
  7.64 ns. Each plate now has its own transmission gate on phi2d to a steering node that is always driven to vrefp
  or vrefn, which leaves less than 5 mV.
- Transmission gates with the PMOS four times the NMOS (24/6 um) pulled the virtual-ground common mode from 0.25 to
  0.10 V at phi2d (ss_hot). Equal 12/12 um gates hold it at 0.17 V and settle faster.
- With DAC1 switching directly on phi2d, the 20 um bottom-plate short made the Cs transfer the slowest path. A
  30 um short settles the mid-code step at ss_hot in 9.57 ns instead of 9.76 ns.
- int1_step first stepped only around mid code, which hid settling that depends on whether the Cs or the DAC1
  charge arrives first. The previous DAC needed 10.40 ns at ss_hot when the residue opposes the input, which does
  not fit phi2d's 9.7 ns. Two steps with K1 = +3 were added, and settle_ns is the slowest of the four.
- The bench's fixed 0.35 V input against references that scale with vdd gave an 80 mV residue at 1.08 V. The input
  now scales with vdd.

- With the refs cell in int1_step, the DAC plates are within 0.08 to 0.54 mV of their reference where phi2d
  ends in a 40 MHz cycle, and the bottom plates of Cs within 0.02 mV of each other. The span there is still 10
  to 13 mV short of its value 11 ns later. Against the span at that instant, int1's transfer at the end of the
  window is off by -1.2 % (ff_cold) to -3.3 % (ss_hot) for the K1 = 3 steps, because v1 lags the recovering
  span (int1_step, schematic).

## comp, flash, quant2

- With plain input capacitors into an NMOS preamp, the pair's gate loads the preamp side (about 23 fF), and the
  input-referred offset stayed at 2.5 to 3.2 mV sigma for 100 to 150 fF capacitors. The preamp offset is now stored
  on capacitors at the preamp output during the reference phase: 1.02 mV sigma over 30 samples at tt
  (comp_offset, schematic).
- With the far plates floating at the strobe (trk on phi1d), their switch charge scaled with the input and moved
  the +0.05 V threshold by -22 mV. The far plates now follow the input until phi2d.
- A NAND SR latch on the StrongARM outputs loads them by its held state, which gave about 11 mV of hysteresis.
  Inverters and a NOR latch bring it to -0.08 mV.
- Latch inputs reset to vdd gave an offset sigma of 13.6 mV (16 samples). They are reset to vcm.
- After a previous input of +-0.35 V the threshold moved 1.9 mV at tt and 3.4 mV at ss_hot, from slow resets and a
  kick when the latch reset was released. Wider reset switches (3/0.3 and 2/0.3 um), a strobe that ends at phi2d
  and an equaliser across the latch bring this memory to 0.09 mV or less at tt, ss_hot and ff_cold, and 0.47 mV at
  ss_cold.
- With the gated strobe, the latch's inner nodes ended 30 mV apart after the last decision at ss_cold. A PMOS
  precharge fixed it but slowed a 1 mV decision to 2.0 ns. An NMOS equaliser on ref gives 1.44 to 1.64 ns.
- Far-plate switches opening together with the resets read as a 0.5 % threshold gain (+1.63 mV at 0.35 V). One
  buffer of delay on trk brings it to +0.55 mV.
- 30 fF from the strobe to lift the latch common mode gave a 0.97 ns decision at ss_cold, but the offset sigma rose
  to 2.46 mV. Dropped.
- flash_tb with the real clkgen did not finish in 19 minutes. The bench now copies clkgen's edge times.
- With reltol 1e-3 and a 0.5 ns step limit, taken to fit four corners into CI, flash_tb stopped at ss_cold
  with a timestep too small on phi2d, 1.46 us into the run, so u_range_any_phase had no value there. A 0.2 ns
  limit runs through at every corner (CI on the schematic).
- At ss_cold the first decision cycles fell inside the bias start-up (10 uA charging about 1 pF of tail gates), so
  flash_tb's decision-time test was moved to the end of the run.
- flash_tb with clkgen in the loop for the whole run, on the bias cell and the converter's phase and DAC1 loads,
  took 20 to 21 minutes a corner, and comp_offset did not finish one sample in 5 minutes. Both decks now run
  clkgen alone first under the converter's whole phase load, copy that corner's edges of stb, phi2d and phi2db
  into their phase sources, and reload without it (alterparam and reset). flash_tb takes 8 to 9 minutes a
  corner and one comp_offset sample about a minute.
- With the phases from ideal sources, flash_tb stopped with a timestep too small in the bias cell's core at its
  turn-on at ss_hot (70 ns after the supply ramp), once at ss_cold 655 ns in, at tt_wcs 1.6 ns into a 2 ns supply
  ramp, and again at tt_wcs 2.3 us in with 1 Tohm shunts. The benches now ramp the supply over 10 ns, and
  flash_tb puts 10 Gohm from every node to ground (rshunt). The shunts also took ff_cold from 22 to 9 minutes.
- At ss_hot the comparator bias line was still 3.8 mV short of its final value 300 ns after the supply ramp. The
  flash bench now waits 16 cycles (0.8 mV short at ss_hot) and prints the drift over its threshold run.
- The comparator's tail mirror (12 um) and latch pair (8 um) were single fingers. Each is now two fingers, with
  the latch pair's drain shared.
- A plain comparator for quant2 (the latch on the input capacitors, no preamp and no offset storage), meant to
  save 6 MOS, 2 resistors and 2 MIM a comparator and the preamp current, decided the +0.05 V threshold 7 mV high
  at tt. The latch's strobe kicks the floating input plates by about 100 mV, and the far plates recover through
  switches that sit at different voltages. Switches three times wider left 3 mV. It was not put into quant2.

## Whole-circuit run time

- The first CI run failed its spec check after 61 minutes. At reltol 1e-4 and a 0.1 ns step limit the circuit
  takes about 56 s a cycle (doc/cpu.md), so its 296-cycle whole-circuit runs could not end within their
  60-minute limit.
- Attempt 1: reltol 1e-3 and a 0.5 ns step limit, checked on int1_step (transfers within 3 uV), gave 22 s a cycle.
- Attempt 2: KLU, clkgen's four parallel output inverters merged into one device of 64 fingers (1009 to 953 MOS),
  a 1 ns step limit and 12 warm-up cycles instead of 40 gave 17 to 20 s a cycle in 16-cycle runs. The whole
  runs then took 85 to 95 minutes a corner in CI on the schematic.
- Attempt 3: reltol 2e-3, trtol 15, chgtol 1e-12 and trapezoidal integration were each faster, but each changed
  the first integrator's transfer (doc/cpu.md), so none was taken. The 45-minute budget is still missed and
  stays listed in signoff/pending. The comparators are half of the devices, and a NAND output latch, which
  would save 48 of them, was already rejected for its hysteresis.
- The whole run now pauses at every tenth to print its progress. The first version set all nine stop
  conditions at once, and a condition stays true once met, so the run stopped at every step after the first
  and wrote only the first tenth of the waveform. Each condition is now deleted before the next is set; a
  64-sample run at ss_cold gives the same residue errors within 0.02 % with and without the pauses.

## Residue transfer and DAC-level errors

- The adc run regresses the measured second-stage input on the digital residue, K1, K2 and the input's slope.
  In 64-sample runs on the schematic the transfer error is -0.90 % at tt and -0.63 % at ss_cold and the DAC-level
  error -0.05 % and +1.09 %, against 0.3 %. The same input path steps 49.92 mV for a 50 mV input (-0.16 %) in
  int1_step at tt, also with the bias and refs cells and the converter's phase loads, so the extra transfer loss
  comes from the converter's surroundings and is not found yet.
- The reference span swings through every cycle: 397.6 mV when phi2 starts and 383.4 mV when it ends at tt
  (356.0 and 340.2 mV at ss_cold), because the DAC units draw about 170 fC a cycle from 6 pF on each node and the
  string recovers with an 11 ns time constant. In int1_step on the refs cell, a K1 step keeps v1 moving for
  34 ns while the reference recovers.
- Attempt 1: four times the decoupling (24 pF a node) cut the ripple to 8 mV and the fit's remainder from
  2.5 to 1.4 mV rms at tt, with the transfer error at -0.66 % and the DAC-level error at +0.43 %. At ss_cold the
  larger capacitors had not settled within the 12 warm-up cycles (second-stage input peak 96 %), so the change
  was not kept.

- Attempt 2, on int1_settling and the window margin (int1_step on the extracted int1, schematic refs). The
  recovery time constant is set by the string's resistance seen from vrefp and vrefn and by the decoupling, and
  less decoupling lets the larger droop decay sooner. Each variant below ran at ss_cold:

  | string current | decoupling a node | settling (ns) | window margin (ns) |
  |---|---|---|---|
  | 150 uA (before) | 6 pF | 20.4 | -10.4 |
  | 600 uA | 6 pF | 15.6 | -5.5 |
  | 450 uA | 3 pF | 15.6 | -5.6 |
  | 600 uA | 3 pF | 13.5 | -3.4 |
  | 900 uA | 3 pF | 11.4 | -1.4 |
  | 900 uA | 2 pF | 11.1 | -1.1 |
  | 1.2 mA (kept) | 2 pF | 10.5 | -0.4 |

  With 600 uA and 3 pF, 25 % and 50 % more OTA1 bias current gave 12.9 and 12.5 ns, but 50 % more cut OTA1's
  gain at ff, 1.08 V, 125 C to 52.7 dB, so the OTA bias was not changed. The string now draws 1.2 mA, which
  costs about 1.3 mW more than before. In the kept variant the span droops by 0.014 mV over the phi2d window
  against 13.7 mV before, and the slowest step is the one where DAC1 steps down with the input.
- Attempt 3, on the window margin at ss_hot (int1_step, extracted int1): 1.5 mA through the string with 2 pF
  settled in 10.34 ns, and 1.2 mA with 1.5 pF in 10.39 ns, against 10.41 ns for the kept 1.2 mA and 2 pF. The
  slowest step there is now the input step with no DAC change, so OTA1 sets the remaining 0.6 to 0.7 ns, and
  the string was left at 1.2 mA. int1_window_margin stays in signoff/pending.
- Result of the stiffer string in whole runs (signoff run of commit 6fe2d80 in a clean clone, extracted int1,
  input at -1.35 dBFS because the stimulus still used the old span factor): the transfer error is -0.19 % at
  tt, -0.13 % at ss_cold, -0.25 % at ss_hot and -0.15 % at ff_cold, against -0.90 % and -0.63 % before, so the
  transfer loss came from the references' recovery. At ss_cold the recombined SNDR rose from 53.6 dB, 3.3 dB
  under the ideal loop on the same samples, to 57.3 dB against the ideal loop's 56.8 dB, so the two errors
  explained all of that gap. The DAC-level error is still -0.53 % at tt, -0.66 % at ss_cold, -0.68 % at ss_hot
  and -0.41 % at ff_cold. The error at each code grows by about 2.4 mV a flash step, and by about 3 mV more at
  K1 = +-3, as if DAC1 delivered about 0.5 % less charge than its share of Cs. DAC2a's level reads -1.35 to
  -1.52 % in the same runs. Most of both came from the regression's reference span (next section).
- With the stimulus back at -1.00 dBFS of the span (span factor 0.993), 64-sample runs on the extracted int1
  gave a transfer error of -0.19 % at tt and -0.31 % at ss_hot, against -0.19 % and -0.25 % at -1.35 dBFS, so
  the transfer loss grows with the input level at ss_hot.

## Crossed corners

- The first run of `make crossed` shared the machine with a whole sign-off at nice 19: int1_step, int2_loop and
  flash_tb hit their time limits at most corners, and int1_loop stopped at its first time point at four corners
  (the hold-inductor start that pivrel now carries). They were run again on their own; doc/crossed.md has both.
- flash_tb stops at tt with bcs passives 18 ns into the run (timestep too small at the bias cell's start-up
  node). pivrel of 0.1 did not help; a 20 ns supply ramp did, and is still to be run at the locked corners.
- int1_step at ff, 1.08 V, 125 C settles its first step in 20.2 ns with a slow tail. Not mended.

## Reference of the residue regression

- The DAC-level error of -0.4 to -0.7 % was mostly the post-processing's own. It took the span as its mean over
  the record, which holds the dip of 1 to 2 ns while the DAC units draw their charge at the start of phi2d
  (397.4 mV against 400.0 mV at the sampling instants at tt). The DAC units, the flash taps and quant2's taps
  act on the settled string, so a K1 step of the digital residue was 0.65 % too small. adc now takes the span
  sampled where v1 is sampled, at the end of phi2. On the waveforms of the commit 6fe2d80 runs this gives a
  DAC-level error of +0.08 to +0.13 % at the four corners (against -0.41 to -0.68 %), the same transfer error,
  and a DAC2a level of -0.70 to -0.80 % (against -1.35 to -1.52 %). It also moves the printed input level: the
  stimulus's span factor of 0.993 was set from the cycle mean and now puts the tone at -1.06 dBFS.

## Extracted first integrator in the converter's runs

- int1_step stopped on the extracted int1 with "no such vector" for every DAC plate. signoff renames an inner
  net of a drawn block (xdut.xu0.plate_p becomes xdut.xu0_plate_p) only where the name is written out in the
  deck, and the bench built the names in its loops. It now copies each plate into a vector of its own by its
  written-out name and reads those.
- int1_loop in signoff/adc.toml stopped at its first time point at ss_cold (timestep too small on a hold
  inductor's branch), so three int1 rows gave no value in the make test run of commit 6fe2d80. signoff/int1.toml
  had carried it with pivrel = 0.1 in its own options; the bench now sets pivrel itself, so every configuration
  runs it the same way.
- In the same run the planted OTA2 fault was not counted as caught: with the inputs swapped, int2_loop stopped
  at ss_cold instead of printing a failing margin, and a row with no value is an error, not a fail. int2_loop now
  sets pivrel = 0.1 as well, and reads -88 deg there.
- LVS of int1 failed in a clean clone with "the schematic holds ideal elements" (xbsp/XC2, xbsn/XC2): when the
  schematic wire loads left spice/int1.spice, the Makefile stopped filtering cparasitic out of the LVS
  schematic, and bootsw keeps a wire load of its own. The filter is back, and only affects the LVS schematic.

## refs (supply-independent reference)

The string now runs from vdd through 22 units to vrefp, 16 units to vrefn and 16 units to vss. A PMOS (MC)
adds the current that holds vrefp at a bandgap voltage (vbg, about 0.8 V). MC mirrors a replica string at 1/32
of the current, whose own loop holds it at vbg, so no loop watches vrefp and the DAC kicks are answered by the
string and its decoupling alone. Figures below are from scratch runs of the refs cell on its schematic unless a
bench is named.

- The first cut held vrefp itself at vbg with a 1 MHz loop. It met the span in scratch runs (397.9 to
  403.5 mV) but took about 1 us to settle after the supply ramp, where int1_step starts its first step at
  128 ns. A faster loop would integrate each DAC kick's error and return it over its own time constant
  (about 6 mV for 7 ns at 24 MHz, estimated, not simulated). A replica string that the DAC never touches
  replaced it.
- The Banba core balances at any current while both HBTs are off (qa = qb through the two RCA/RCB resistors
  only). With the start-up released at vbg of about 0.27 V it stayed there (vbg 0.27 V). The release now needs
  vbg above about Vth + 0.1 V.
- The core amplifier first had an input pair of W/L = 10 in weak inversion. Its drain sat 40 mV above its
  source at 1.08 V, the gain was about 20, and qa - qb read 7 mV (span +1.8 %). A pair of W/L = 2 and load
  PMOS of the same finger width as the core mirrors fixed it (0.03 mV).
- The start-up pull-down (MS3) returned to vss and leaked about 0.2 uA out of pg at ff, 125 C. qa - qb read
  -4.6 to -7.1 mV and the span moved 15 mV over the supply range. MS3 now returns to nb, which cuts it off once
  the core runs.
- A single-stage span amplifier could not take pc low enough at 1.08 V (its input pair sat in triode), and
  the span read -2 % at ss, 125 C. A two-stage amplifier (PMOS second stage) holds vr within 1 mV of vbg.
- With a 2 pF pg capacitor to vdd and a 1 um start-up pull-down, the core went through two or three start-up
  cycles (vbg 0.95, 0.35, 0.76 V) and took 250 to 370 ns. pg's capacitor now returns to vss, so pg starts low
  and the core starts with the supply, and the start-up device is wider. Smaller pg capacitors (0.5 to 1 pF)
  made the core loop ring or oscillate.
- flash_tb at tt stopped at 0.92 us with a timestep too small in Q2 ("the temperature limiting function
  received NaN"). Self-heating is now off in both HBTs (selft = 0, a project symbol that passes it); at 10 uA
  it warms them by under 0.1 K.
- With the Miller-compensated replica amplifier, the span in refs_load at tt still moved 0.119 mV in the last
  3 ns of phi2d (0.011 mV with the old string). With MC's gate held by an ideal source it moved 0.043 mV:
  the kicks reach pc through MC and the Miller stage returned them over tens of ns. 2 pF from pc to vdd
  (CC) brought it to 0.041 mV.
- A current-mirror amplifier with pc as its only slow node did not need CC, but its gain left vr 2 to 14 mV
  from vbg (span up to +2.2 %), so the Miller stage with CC was kept.
- int1_step with this refs cell (signoff sim on the extracted int1, schematic refs): the window margin reads
  3.60 ns at tt (3.43 ns with the old string in the same session), -1.77 ns at ss_cold (-0.42 ns) and
  -10.59 ns at ss_hot (-0.67 ns). Both ss corners miss, so the cell is not ready for the converter.
- At ss_hot the first step (about 140 ns after the 5 ns supply ramp) takes 20.3 ns, because the reference is
  still starting (int1_step's ref_high reads 796.8 and 793.2 mV in that step, against 798.5 to 799.1 mV in the later ones). The three later steps settle in 9.38,
  8.74 and 10.30 ns against 10.41 ns for the slowest step with the old string. refs_start gives 0.12 to 0.17 us
  from the end of a 5 ns ramp at the four corners, so the core and the replica loop must start faster, or the
  converter benches must start the reference earlier. Neither was done. Smaller pg capacitors (1.0 and 1.3 pF)
  and a larger Miller capacitor made ff_cold ring and took longer.
- At ss_cold the slowest step is DAC1 stepping down (11.83 ns against 10.48 ns). The same run with vbg scaled
  to 0.9 (vrefp 0.72 V and vcm 0.54 V at 1.08 V, the old string's levels) gave a margin of -0.50 ns and
  10.56 ns for that step. So about 1.3 ns of the loss comes from the levels that the specification asks for
  (0.8, 0.6 and 0.4 V at 1.08 V, -40 C) acting on int1's switches and OTA, and about 0.1 ns from the cell.
- flash_tb with this refs cell: at tt the decision margin is 0.90 ns (0.89 ns with the old string) and the
  second-stage input peak 50.7 %. At ss_hot the run gave no value (the flip and strobe measures found
  nothing). The cause was not looked into.
- Because both slow corners lose window margin and flash_tb stops at ss_hot, the converter keeps the VDD/3
  string in this landing, and refs_supply_independent stays listed in signoff/pending with this attempt's
  figures. Two ways remain open: a correction that adds current at vrefp and takes the same current out at
  vrefn, so the span is held at 0.4 V while vcm stays at VDD/2 where int1's switches and OTA are sized, and a
  core that starts within the first 100 ns.
## Recombination logic and its flow

- The first flow run gave 14 violations from the platform's KLayout deck, all global density rules. With the
  flow's fill on (USE_FILL = 1) 12 remain (Metal1 to Metal5, Activ and their fill rules, 35 % or more). They can
  only hold on the whole die after its fill, so flow/run.sh runs the deck a second time without them and prints
  them apart; they stay listed in signoff/pending (flow_density).
- flow/report.tcl stopped on sta::worst_slack_corner, which this OpenROAD does not have (it uses scenes). It now
  reads each corner's paths with find_timing_paths -scenes.
- The vector reader's $sscanf with %h accepted "zz" as a value. The bench now rejects X and Z, extra fields and
  values out of range with $fatal.

## Model and its bench

- Unit ratios regressed from 16 random-pattern cycles of int1 (20 ps maximum step, reltol 1e-4) were still
  running after more than 7 minutes of CPU. The bench now reads each MIM unit's value as the simulator draws it
  for the sample (`@c...[capacitance]`, found by its nets) and adds the extraction's wiring capacitance.
- The comparator search at reltol 1e-4 took 4.6 minutes. At reltol 1e-3 the thresholds stayed within 0.08 mV
  at tt and it took 2.0 minutes.
- With 3 warm-up cycles, int1's output common mode was still at 0.97 to 1.04 V during the long steps at ss_hot,
  and the bench stopped with "field 'dac2a_ratio' must be positive". Starting from int1_loop's nodesets did not
  help. It now runs 8 warm-up cycles.
- A separate deck for int2's swing cost 140 s. int2 now sits in int1_units as int1's real load.
- The long-step path transfers are poorly separated, because the input's and DAC1's charge nearly cancel: at tt
  they read +0.71 % (input) and +0.67 % (DAC1) with a 235 uV fit remainder, and up to 4.8 mV with mismatch. Put
  in the model, they made its transfer error +0.48 % at tt against -0.19 % in the whole run; left out, it reads
  -0.23 %. They are printed and do not enter the model.
- The comparator search failed in all four mismatch runs through signoff: a binary search from 4 mV could not
  reach offsets near 5 mV, one from 6 mV was sent off by a wrong first decision at ss_hot, and at nominal ss_hot
  one comparator's decisions shifted about 0.3 mV with history. It is now a 1 mV walk for 10 cycles, then
  0.25 mV for 6 (520 ns).
- One sample at one corner costs about 12.4 minutes of one core, against the plan's 3 to 5: the two loop benches
  take about 4 minutes on the extracted int1, int1_units about 5 and the comparators about 3.5.
- A planted Cs unit left unconnected on one side (the via3 under one unit left out of layout/int1.tcl) never
  reaches a simulation: the build's extraction runs LVS first and stops (36 MIM in the layout against 35 in the
  schematic, top_p and top_n unmatched), so make layout fails in the fault's copy. A slip that moves a figure
  of the model has to sit in a block that the build does not compare against a layout.

## Whole run as a command bench

- After the adc bench became a command bench, make printed no progress during the whole run (review item
  V14): scripts/convert_tt.sh read ngspice's log, which the command writes through Python's buffer, so the
  progress lines reached the file only at the end. It now reads the command's own log, where each progress
  line arrives as it comes, and the ngspice log is flushed at each progress line. Seen on `make` in a clean
  clone of commit 914715c.
- `.ci/run` on a clean clone of commit 914715c failed on two items. The flow bench stopped in ORFS with "No
  rule to make target 2_1_floorplan.sdc": under make test the script inherited make's -k and -j flags, and
  ORFS raced its own rules; it passed alone through signoff sim. flow/run.sh now unsets MAKEFLAGS before it
  calls ORFS, and a run under `make -k -j 4 flow` passes (a copy without the fix fails the same way). flash_tb
  at ss_cold stopped at 19.3 ns with a timestep too small at the bias cell's node nb, after its supply ramp had
  been lengthened from 10 to 20 ns for the crossed corner tt_bcs. The bench is back to its 10 ns ramp.
