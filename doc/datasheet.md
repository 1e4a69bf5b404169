# vismash datasheet

vismash is a baseband ADC for a radio receiver in IHP SG13G2. It is a 0-2 MASH delta-sigma modulator with a
9-level flash first stage and a second-order loop with a 5-level quantizer that converts the flash residue,
scaled by 4. The recombination logic adds the delayed flash code to the second stage's code. At a 40 MHz clock it
resolves a 2.5 MHz band (OSR 8) from one 1.2 V supply. A static bypass pin powers the flash down and leaves a
single-loop modulator for production test.

## Pins

The analog core is the subcircuit `adc` (spice/adc.spice). The recombination logic is the module `recomb`
(rtl/recomb.sv), clocked by the same clk.

| pin | block | direction | description |
|---|---|---|---|
| vinp, vinn | adc | in | differential input, common mode 0.6 V, full scale Vrefp - Vrefn differential peak (0.4 V at 1.2 V) |
| clk | adc, recomb | in | 40 MHz clock, rising edge starts the sampling phase |
| bypass | adc, recomb | in | static; high powers the flash down, forces K1 = 0 and blanks two outputs after a change |
| t1_0 to t1_7 | adc to recomb | out | flash thermometer code, valid from 0.56 to 2.63 ns after the clk fall until the next fall |
| t2_0 to t2_3 | adc to recomb | out | second quantizer thermometer code, same timing |
| rst_n | recomb | in | synchronous reset, active low |
| y[4:0] | recomb | out | output, two's complement, units of Vref/8 (-10 to +10), one clock after the codes are taken |
| vdd, vss | adc | supply | 1.08 to 1.32 V |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V, one supply |
| temperature | -40 to 125 C |
| clock | 40 MHz, 50 % duty |
| input | a -1 dBFS tone is 0.356 V differential peak at 1.2 V |
| reference span | Vrefp - Vrefn = VDD/3, internal (0.36 to 0.44 V); the specification's 0.4 V at every supply is not met yet |

## How it works

Each clock cycle the flash decides on the sampled input and its capacitor DAC (DAC1) subtracts the decision at
the first integrator's virtual ground, so the second loop sees only the residue, four times larger. The second
loop is a second-order modulator with two delaying integrators (b1 = a1 = 0.25, c2 = 2, a2 = 1) and a 5-level
quantizer, so its noise transfer is (1 - z^-1)^2. The recombination logic delays the flash code by two samples
and adds the second stage's code divided by the inter-stage gain: Y = 2 K1(n-2) + K2(n). The flash's
quantization error cancels in Y to the extent that the residue at int1 equals 4 (x - K1 Vref/4); the residue
transfer and DAC-level errors below measure how far it does. One resistor string sets the DAC levels and every
comparator threshold, so a droop of the reference scales both together.

## Results

Every figure below comes from a simulation. The first integrator (int1) runs as extracted from its layout, with
its fingers merged back, and every other block on its schematic. The locked corners are tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, -40 C, wcs passives), ss_hot (ss, 1.08 V, 125 C, wcs) and ff_cold (ff, 1.32 V, -40 C, bcs).

### Whole converter on transistors

One transient of 268 clock cycles a corner (supply ramped from 0, 12 warm-up cycles, a 256-sample record of a
625 kHz tone at -1.06 dBFS of the corner's own span with seeded input noise). The tone starts at the phase where
the ideal loop gives its median 256-sample SNDR, and that median moves with the start phase from 53.9 to 59.8 dB
converting and from 36.8 to 42.0 dB in bypass (128 phases with 8 noise seeds each, `python3 -m vismash.stimulus`
in this session), so the converter's SNDR is the model's peak under Model below. Figures from `.ci/run` on a clean
clone of commit 83b7311. The `.ci/run` of commit 914715c, where the adc bench became a command bench that
replays the model beside the run, printed the same figures at every corner to the digits shown.

| figure | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| SNDR in 2.5 MHz (dB) | at least 46 | 55.3 | 59.1 | 53.6 | 58.3 |
| second-stage input peak, share of the span (%) | at most 60 | 51.0 | 51.3 | 51.0 | 51.9 |
| power from VDD (mW) | at most 4 at tt | 3.36 | 2.23 | 2.71 | 4.23 |
| residue transfer error (%) | within 0.3 | -0.19 | -0.14 | -0.28 | -0.15 |
| DAC-level error (%) | within 0.3 | +0.12 | +0.09 | +0.09 | +0.14 |
| code change after the clk fall (ns) | | 0.85 to 1.71 | 1.34 to 2.63 | 1.33 to 2.30 | 0.56 to 1.01 |
| bypass SNDR at -18.06 dBFS (dB) | at least 32 at tt | 42.2 | | | |

The model, replayed on each run's own sampled input with the block parameters that the adc bench measured
beside the run (`.ci/run` of commit 914715c), agrees with the transistors as follows.

| figure | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| second-stage input rms, model against transistors (dB) | at most 1.5 | 0.019 | 0.061 | 0.056 | 0.036 |
| 256-sample SNDR, model (dB) | | 56.4 | 57.2 | 55.3 | 59.0 |
| 256-sample SNDR, transistors (dB) | | 55.3 | 59.1 | 53.6 | 58.3 |
| residue transfer error, model (%) | | -0.22 | -0.43 | -0.48 | -0.17 |
| residue transfer error, transistors (%) | within 0.3 | -0.19 | -0.14 | -0.28 | -0.15 |

The ideal loop's short-record SNDR moves with the start phase by more than the 0.7 to 1.9 dB between model and
transistors, so those two rows are a function check and the second-stage input rms is the comparison.

![Spectrum of the recombined output at tt](adc_spectrum_tt.png)

![Second-stage input at tt](adc_residue_tt.png)

Both plots are from the tt run of this session, drawn by `python3 -m vismash.adc_post --data RUN/adc.dat --plot
FILE --residue-plot FILE`.

### Blocks on transistors

From `.ci/run` on a clean clone of commit 83b7311 (int1 extracted, the other blocks on their schematics). The
circuits have not changed since; flash_tb now ramps its supply over 20 ns.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| OTA1 DC gain (dB) | at least 55 | 64.6 | 60.0 | 59.0 | 66.9 | int1_loop |
| OTA1 DC gain at ff, 1.08 V, 125 C (dB) | at least 55 | | | | 57.6 | int1_loop |
| int1 phase margin, lowest of four switch states (deg) | at least 60 | 67.7 | 68.5 | 68.1 | 64.1 | int1_loop |
| OTA1 CMFB phase margin (deg) | at least 45 | 71.2 | 77.7 | 81.3 | 67.2 | int1_loop |
| OTA1 output common mode against vcm (mV) | within 5 (not met) | -10.4 | -29.9 | -14.4 | -4.8 | int1_loop |
| int1 settling to 0.1 % from phi2d (ns) | at most 11 | 7.28 | 10.48 | 10.41 | 5.49 | int1_step |
| int1 window margin before phi2d ends (ns) | at least 0.5 (not met) | 3.43 | -0.42 | -0.67 | 5.78 | int1_step |
| int2 phase margin (deg) | at least 60 | 91.6 | 94.4 | 92.1 | 91.2 | int2_loop |
| OTA2 CMFB phase margin (deg) | at least 45 | 84.1 | 84.9 | 87.6 | 84.5 | int2_loop |
| flash decision margin before phi2d (ns) | at least 0.3 | 0.89 | 0.75 | 1.38 | 0.63 | flash_tb |
| comparator offset sigma, 30 mismatch samples (mV) | at most 3 | 0.96 | | | | comp_offset |
| bias start-up after the supply ramp (us) | at most 5 | 0.05 | 0.04 | 0.14 | 0 | bias_start |

### Model

The model (vismash/model.py) runs the loop sample by sample with each integrator's finite gain over its
capacitor sum, int1's settling error at the end of phi2d, the capacitor ratios as the simulator draws them for
the sample, every comparator's threshold on its tap, the span, each integrator's output clip, and an
input-referred noise estimate from .noise (ngspice has no periodic noise analysis, so the noise is an
estimate). Its command bench measures these with its own block benches at the corner and mismatch sample. Peak
SNDR is taken over -12 to +1 dBFS on 8192-sample records with a prime-bin tone near 620 kHz (Hann window). The
figures come from `signoff sim signoff/adc.toml model` in this session, four mismatch samples a corner; the
`.ci/run` of commit 914715c printed the same sixteen values (56.007 to 57.867 dB).

| figure | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| peak SNDR, worst sample (dB) | at least 53, stretch 56 | 57.29 | 56.33 | 56.01 | 57.32 |
| peak SNDR, best sample (dB) | | 57.63 | 57.45 | 57.06 | 57.87 |
| level of the peak (dBFS) | | +1 | 0 to +1 | 0 to +1 | 0 to +1 |
| OTA1 gain over the samples (dB) | | 58.7 to 65.0 | 59.4 to 60.7 | 59.0 to 59.3 | 57.3 to 67.4 |
| OTA2 gain over the samples (dB) | | 38.8 to 39.8 | 39.0 to 40.7 | 35.0 to 35.9 | 38.9 to 40.6 |
| model transfer error (%) | | -0.47 to -0.14 | -0.48 to -0.33 | -0.59 to -0.41 | -0.55 to -0.09 |

The model's transfer error is more negative than the whole run's at the slow corners (-0.14 % and -0.28 % in
the whole runs). One likely cause, not checked yet, is that it takes OTA1's gain as int1_loop's lowest over the
four switch states and the swing extremes, where the converter mostly works near the middle of the swing.

![Model SNDR against input level at tt](model_sndr_level_tt.png)

SNDR against level from the model with the parameters of tt sample 1 (`python3 -m vismash.model_sweeps level
--params RUN/model_params.json`, 16384-sample records). On the same parameters, -1 dBFS tones at 310 kHz,
1.20 MHz and 2.21 MHz give 55.5, 56.1 and 56.3 dB, and an input held at +3 dBFS for 64 cycles recovers 13
cycles after it returns (`make model-sweeps` repeats these at any corner).

### Recombination logic

| figure | limit | result | run |
|---|---|---|---|
| bench mismatches against the Python model (1183 vectors) | 0 | 0 | recomb_tb |
| unknown output bits after reset | 0 | 0 | recomb_tb |
| routing and DRC violations | 0 | 0 | flow |
| worst setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | 9.79 | flow |
| worst hold slack (ns) | at least 0 | 0.16 | flow |

From `signoff sim signoff/adc.toml recomb_tb flow` in this session (215 cells, 3193 um2). The platform's DRC
deck also finds 12 global density rules broken on this block alone, which hold only on a filled die; they are
listed in signoff/pending.

## Layout

![First integrator layout](int1_layout.png)

The first integrator is 45,497 um2 with 3226 fF of wiring, drawn by layout/int1.tcl (doc/layout.md). It passes
the kit's DRC and LVS in signoff/int1.toml.

## Known limitations

The open items are listed in signoff/pending with their best figures. The reference span follows VDD (VDD/3),
so the whole-circuit stimulus is scaled to each corner's span. OTA1's output common mode and int1's window
margin at the slow corners miss the project's own rows. The planted circuit fault that moves a figure of the
model is not built yet.
