Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation only. Each finding below
was fixed in the plan, and each names the bench or test that now shows it. A second reading of the plan added
the cases S1 to S3. No limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The DAC units draw about 5.6 uA from the reference string. With a separate, unloaded string for the flash
       taps, Vrefp - Vrefn droops 3.5 to 4.5 % against the thresholds, and at 0.349 V input the residue reaches
       60 % of Vref2.
     - blocks u_range
     - One rppd string carries Vrefp, Vcm, Vrefn and every threshold tap, so droop scales thresholds and DAC
       levels together. Mirrored comparators share each tap, so their kicks cancel.
     - refs_load (loaded span and tap error, four corners); adc.u_peak_pct
   * - R2
     - At 1.08 V a folded cascode swings 0.30 to 0.73 V, but the first loop scaling needed 0.74 V (v1) and 0.84 V
       (v2) a side. With v2 clipped the ideal loop loses 6.6 dB.
     - blocks SNDR at ss
     - Loop scaled to b1 = a1 = 0.25, c2 = 2, a2 = 1 with quant2 thresholds halved (same NTF), so v1 swings
       0.14 V and v2 0.24 V differential. Output CM at Vcm, stacks of at most 0.3 V.
     - int1_loop and int2_loop print gain at CM and at the swing extremes, every corner
   * - R3
     - At about 21 us per device and time point, 450 to 820 devices cost 6 to 11 s a cycle, so 320 cycles exceed
       a 30-minute bench time-out.
     - blocks CI
     - Budget from a counted netlist and a 10-cycle timing run. Knobs in order: device count, maximum step,
       saved nodes, warm-up cut to the measured settling. Bench minutes set.
     - 10-cycle timing run in doc/cpu.md; CI wall time per landing
   * - R4
     - 625 kHz is fs/64, so a 256-sample SNDR depends on the start phase (50 to 55 dB with Hann). A 50 dB row
       would pass or fail by luck.
     - transistor SNDR rows
     - Fixed estimator (Hann, three signal bins, noise in bins 2 to N/16), seeded input noise, and a start phase
       fixed at the median of the ideal loop's phase sweep. Rows are function checks with margin.
     - adc.sndr_db and adc_bypass.sndr_db, beside the ideal loop's figure on the same samples (ideal_sndr_db);
       vismash.stimulus repeats the sweep
   * - R5
     - With beta 0.22 and gm 1.2 mS the first integrator needs 14 ns to settle to 0.1 % at ss_hot.
     - blocks int1_settling
     - Input scaling raises beta to 0.29, and OTA1's gm is sized at ss_hot with wcs capacitors (at least
       1.45 mS).
     - int1_step.settle_ns, every corner
   * - R6
     - With the switches held in phi2 and the loops opened, the virtual grounds and the CMFB node touch only
       capacitors and gates, so the loop benches have no operating point.
     - blocks loop rows
     - Bench-only DC paths close the DC loops while the AC loop gain is read.
     - int1_loop, int2_loop
   * - R7
     - Short-channel transmission gates at mid-rail are off at ss, 1.08 V, -40 C. DAC plates then stall 0.1 V
       short of Vcm and leave a memory of the last code.
     - blocks SNDR at ss_cold
     - Mid-rail switches are long-channel devices or bootstrapped. Virtual-ground switches are NMOS with at
       least 0.15 V overdrive.
     - int1_step prints reset error and switch resistance at every corner; adc at ss_cold
   * - R8
     - If Cs transfers on phi2 and DAC1 lands 0.8 ns later, the virtual ground first sees the whole input and
       int1 slews, missing 0.1 % in 11 ns.
     - blocks int1_settling
     - Cs and DAC1 both transfer on phi2d, placed after the flash's slowest decision. Settling is measured from
       phi2d.
     - int1_step with clkgen's phases; flash_tb decision time; adc at ss_cold
   * - R9
     - DAC1 unit mismatch of 0.17 % gives in-band harmonics of -65 to -68 dBc at the 90th percentile, not -80.
     - costs margin
     - C1 = 75 fF (0.14 % sigma). The model draws unit values per mismatch sample. DWA is the next step.
     - model.sndr_peak_db, four samples a corner (model not built yet)
   * - R10
     - The ideal figures and the finite-gain leak were stated loosely.
     - costs margin
     - Budget restated from the ideal loop's long-record figure, leak taken as Ctotal/(Ci1 A).
     - model (not built yet); ideal loop tests in tests/test_measurement.py
   * - S1
     - The loop benches hold the switches in phi2 only. In phi1 the first loop has beta near 0.8 while OTA1
       drives Cs2, so its phase margin can be lower in phi1 than in phi2.
     - blocks phase margin rows
     - Both loop benches run both phases, and pm_deg and cm_pm_deg print the lower of the two.
     - int1_loop, int2_loop
   * - S2
     - At fs/64 the 256-sample record repeats 64 input values, so a threshold moved into a gap between samples
       leaves every code unchanged and u_peak_pct blind to it.
     - u_range can pass on a wrong threshold
     - flash_tb ramps the input slowly through every threshold of the transistor flash on the transistor refs,
       so it sees every input value that any start phase could sample. Each threshold is placed against the
       DAC1 levels, span/4 apart, from the same run's string, which carries the comparators but not the DAC
       units. The worst residue, span/8 plus the largest misplacement, is printed as a share of the span.
     - flash_tb.residue_peak_pct, every corner, in the project's row u_range_any_phase (at most 60 %)
   * - S3
     - The clock edge that hands t1 and t2 to the recombination logic was not stated.
     - q1 stops cancelling if codes are captured while they change
     - Stated: phi1 ends on the falling clk edge, both quantizers strobe there, and the logic registers on the
       rising edge, half a period later. The codes change 0.73 to 2.86 ns after the clk fall over the four
       corners, so they are stable from 9.6 ns before the rising edge to 13.2 ns after it. The flow is to take
       this window as its input delays.
     - adc.code_delay_min_ns and code_delay_max_ns at every corner; the flow is not built yet (code_window in
       signoff/pending)

Review of the first cut
=======================

The first whole circuit was reviewed on its schematic, by reading its netlists and benches and running its short
benches one corner at a time. Every row was met at the four locked corners then. The findings below are places
where a bench was kinder than the converter, or where a corner inside the specification's ranges failed. Each
names the bench, row or test that now shows it, and its state.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - int1_loop held two switch states. With every switch open, OTA1 lost its load and had 40.8 deg of phase
       margin at ss_hot.
     - row met only by the bench
     - The loop benches take phi1, phi2 before phi2d, phi2d and all switches open, and print the lowest margin.
       OTA1 has 96 fF across its outputs whenever phi2d is low.
     - int1_loop.pm_deg and cm_pm_deg, int2_loop.pm_deg and cm_pm_deg, every corner
   * - V2
     - Every block bench ran on ideal bias currents and vcmi, and on ideal references.
     - rows optimistic
     - The block benches instantiate the bias and refs cells and clkgen with the converter's phase loads
       (build/phase_load.spice, summed from the converter's netlists by vismash.phaseload).
     - int1_loop, int2_loop, int1_step, flash_tb, comp_offset, clkgen_tb; tests/test_phaseload.py
   * - V3
     - int1_step moved the codes 0.4 and 1.0 ns after the clk fall, earlier than the converter's 1.7 to 2.9 ns.
     - row optimistic
     - int1_step takes t1 from the flash and t2 from quant2, so the codes move when the comparators decide.
     - int1_step.code_delay_t1_up_ns and the settling rows
   * - V4
     - phi2d stays high only 9.73 ns at ss_hot, less than the 11 ns of the settling row.
     - hides a failure
     - Project row: int1 settles at least 0.5 ns before phi2d ends. The reference string now runs at 1.2 mA
       with 2 pF a node, which brought the settling under 11 ns at every corner; the margin is still short by
       0.9 to 1.2 ns at the ss corners (int1_step on the extracted int1, CI run of commit 83b7311;
       doc/failures.md).
     - int1_step.window_margin_ns (row int1_window_margin, listed in signoff/pending)
   * - V5
     - The flash decided 1 mV in 1.86 to 1.96 ns at ss_cold, with phi2d rising 1.89 ns after the strobe.
     - timing fault
     - Project row: the flash decides a 0.3 mV overdrive at least 0.3 ns before phi2d rises.
     - flash_tb.decision_margin_ns (row flash_decision_margin)
   * - V6
     - OTA1 read 53.8 dB at ff, 1.08 V, 125 C, inside the specification's ranges.
     - binding row fails
     - Wider sinks and cascodes and a revised booster bias give 57.6 dB there. The case is a project row.
     - row ota1_dc_gain_ff_hot_low (int1_loop at ff_cold with vdd 1.08 V and 125 C)
   * - V7
     - The CMFB switches' charge put OTA1's output common mode 63 mV high, and int1_loop forced the ideal level.
     - hides a failure
     - Dummy switches on the CMFB node. The loop benches find the level in a clocked run and read gain there.
     - int1_loop.out_cm_error_mv (row ota1_out_cm)
   * - V8
     - bias_start could not fail on a cell that never started, and printed tiny times without a prefix.
     - check that cannot fail
     - Every output must lie in a window around its design target, on the fast and the slow ramp; a true zero
       prints as 0, and the times are listed in the bench's as_printed.
     - bias_start.t_start_us; fault bias_startup_wrong_node
   * - V9
     - The references follow VDD, so the fixed input was +0.36 dBFS at the ss corners and -1.47 dBFS at ff_cold.
     - deviation from the specification
     - The input follows the span, and the run prints its level against the span it measured. A first
       bandgap-held string met the span within -0.65 to +0.84 % but cost int1 its window at both slow corners,
       so it is not in the converter yet (doc/failures.md).
     - adc.input_dbfs; refs_supply_independent in signoff/pending
   * - V10
     - Extracted finger by finger, int1's 198 MOS become 457 and the whole run would time out; the Makefile ran
       the configurations one after another.
     - blocks CI
     - The build merges parallel fingers of Magic's netlist (vismash.merge_fingers), and the configurations run
       side by side. Every int1 row and every whole-circuit row runs on the extracted, merged int1.
     - tests/test_merge_fingers.py; signoff/int1.toml; the int1 cell of signoff/adc.toml; whole-run minutes in
       doc/cpu.md
   * - V11
     - Releasing bypass asynchronously can leave latch states that spoil one or two samples.
     - mode change
     - rtl/recomb.sv takes bypass through a two-register synchroniser and puts out 0 for the two samples
       after every change, and for the three edges after reset. The vectors from the Python reference hold
       bypass changes at several phases.
     - recomb_tb.failures and x_outputs (rows recomb_bench and recomb_reset); fault recomb_flash_delay_one;
       tests/test_recomb_vectors.py
   * - V12
     - comp_offset and flash_tb copied tt and ss_cold edges only, and clkgen_tb loaded phi2d lightly.
     - rows optimistic
     - Edges come from clkgen at each corner under the converter's phase load.
     - clkgen_tb, flash_tb, comp_offset
   * - V13
     - OTA2 reads 37.5 dB at ff, 1.08 V, 125 C, and no row holds it.
     - costs model margin
     - The model carries OTA2's gain, which its own bench measures with int2_loop at every corner and mismatch
       sample, as the pole and gain error of the second integrator.
     - model.ota2_gain_db and sndr_peak_db (rows sndr_model and sndr_model_stretch); tests/test_model.py
   * - V14
     - make ran 80 to 95 minutes and printed nothing until the end.
     - user
     - The whole run prints its progress every tenth of the transient, and make passes it on.
     - make on a clean clone
   * - V15
     - make stopped with exit 2 before the spectrum, because open rows make signoff sim exit non-zero, and only
       CI installed matplotlib.
     - main job fails
     - make sets up its own packages, judges the run by its waveform and ends with the figures and the spectrum.
     - make on a clean clone
   * - V16
     - In whole runs the residue differs from the digital residue by a transfer error of -1.44 % and a DAC-level
       error of 1.04 % at ss_cold.
     - costs the binding margin
     - adc prints both, the DAC2a level and the error at each code, from one regression. Most of the error came
       from the reference span drooping through phi2d, which the 1.2 mA string removes, and the rest of the
       DAC-level error from the regression's reference, now the span at the sampling instants
       (doc/failures.md).
       The model takes the capacitor ratios, OTA1's gain and int1's settling error from block benches, and the
       adc bench prints the model's transfer and DAC-level errors (model_transfer_error_pct,
       model_dac_level_error_pct) beside the whole run's, from the same regression.
     - adc.transfer_error_pct and dac_level_error_pct (rows residue_transfer and residue_dac_level);
       tests/test_cancellation.py; adc.model_transfer_error_pct and model_dac_level_error_pct
