# vismash: 0-2 MASH baseband ADC in IHP SG13G2

vismash is the baseband ADC of a radio receiver, a 0-2 MASH delta-sigma modulator in IHP SG13G2. A 9-level flash
converts the input first. Its capacitor DAC subtracts the flash code at the first integrator's virtual ground, and
a second-order loop with a 5-level quantizer converts the residue, scaled by 4. The two codes are recombined
digitally, so the output is the input delayed by two samples plus the second loop's shaped noise divided by 4.
The converter samples at 40 MHz and resolves a 2.5 MHz band (OSR 8) from one 1.2 V supply. A static bypass pin
powers the flash down and leaves a single-loop modulator for production test.

```
 vinp/vinn ──┬──────────────► Cs (8 x 75 fF a side) ─┐
             │                                        ▼ virtual ground
             │   ┌─────────┐ t1[7:0] ┌───────┐   ┌──────┐ v1 ┌──────┐ v2 ┌────────┐ t2[3:0]
             └──►│ flash   ├────────►│ DAC1  ├──►│ int1 ├───►│ int2 ├───►│ quant2 ├──┬──►
                 │ 8 comp  │         │8 units│ - │ OTA1 │    │ OTA2 │    │ 4 comp │  │
                 └─────────┘         └───────┘   └──────┘    └──────┘    └────────┘  │
                      │                    DAC2a ▲ (a1)      DAC2b ▲ (a2)            │
                      │                          └──────────────────┴────────────────┘
                      └── t1 ──────────────► recombination: Y = 2 K1(n-2) + K2(n) ─► Y
  bias (constant gm, start-up) · refs (one string: DAC levels and every threshold) · clkgen · bootsw
```

## Results

The first integrator (int1) runs as extracted from its layout, with its fingers merged back, and every other
block on its schematic. The figures come from `.ci/run` on a clean clone of commit 83b7311 (SIGNOFF OPEN for
signoff/adc.toml, SIGNOFF PASS for signoff/int1.toml, 52 minutes, with `make` on a second clone beside it), at
the locked corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 125 C) and ff_cold (ff,
1.32 V, -40 C). The whole-circuit figures come from one transient of 268 clock cycles a corner, a 256-sample
record of a 625 kHz tone at -1.06 dBFS with seeded input noise. The tone starts at the phase where the ideal loop
gives its median 256-sample SNDR, which moves with the start phase from 53.9 to 59.8 dB converting and from 36.8
to 42.0 dB in bypass (`python3 -m vismash.stimulus`), so the converter's SNDR is the model's peak given below.
The spectra were drawn from the waveforms of the same transients in the CI run of commit 1b1fc88, which differs
only in the post-processing's reference span.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| SNDR in 2.5 MHz, recombined | at least 46 dB | 55.3 | 59.1 | 53.6 | 58.3 | adc |
| SNDR of the ideal loop on the same input samples | none | 55.3 | 55.7 | 56.5 | 54.7 | adc |
| second-stage input peak, share of the span | at most 60 % | 51.0 | 51.3 | 51.0 | 51.9 | adc |
| worst residue over every start phase | at most 60 % | 50.9 | 50.8 | 50.6 | 51.2 | flash_tb |
| power from VDD (mW) | at most 4 mW at tt | 3.36 | 2.23 | 2.71 | 4.23 | adc |
| residue transfer error (%) | within 0.3 % | -0.19 | -0.14 | -0.28 | -0.15 | adc |
| DAC-level error (%) | within 0.3 % | +0.12 | +0.09 | +0.09 | +0.14 | adc |
| code change after the clk fall (ns) | none | 0.85 to 1.71 | 1.34 to 2.63 | 1.33 to 2.30 | 0.56 to 1.01 | adc |
| bypass SNDR, -18.06 dBFS | at least 32 dB at tt | 42.2 | | | | adc_bypass |
| OTA1 DC gain (dB) | at least 55 | 64.6 | 60.0 | 59.0 | 66.9 | int1_loop |
| OTA1 DC gain at ff, 1.08 V, 125 C (dB) | at least 55 | | | | 57.6 | int1_loop |
| int1 phase margin, lowest of four switch states (deg) | at least 60 | 67.7 | 68.5 | 68.1 | 64.1 | int1_loop |
| OTA1 CMFB phase margin (deg) | at least 45 | 71.2 | 77.7 | 81.3 | 67.2 | int1_loop |
| OTA1 output common mode against vcm (mV) (1) | within 5 mV | -10.4 | -29.9 | -14.4 | -4.8 | int1_loop |
| int1 settling to 0.1 %, from phi2d (ns) | at most 11 | 7.28 | 10.48 | 10.41 | 5.49 | int1_step |
| int1 window margin before phi2d ends (ns) (1) | at least 0.5 | 3.43 | -0.42 | -0.67 | 5.78 | int1_step |
| int2 phase margin (deg) | at least 60 | 91.6 | 94.4 | 92.1 | 91.2 | int2_loop |
| OTA2 CMFB phase margin (deg) | at least 45 | 84.1 | 84.9 | 87.6 | 84.5 | int2_loop |
| flash decision margin before phi2d (ns) | at least 0.3 | 0.89 | 0.75 | 1.38 | 0.63 | flash_tb |
| comparator offset sigma, 30 mismatch samples (mV) | at most 3 | 0.96 | | | | comp_offset |
| bias start-up after the supply ramp (us) | at most 5 | 0.05 | 0.04 | 0.14 | 0 | bias_start |

(1) Not met, and listed in `signoff/pending` with its reason.

Both planted faults were caught in the same run: the bias cell's start-up device on the wrong node
(bias_start reads 119.1 us) and OTA2's inputs swapped (int2_loop reads -87 to -88 deg). The first integrator's
layout passes the kit's DRC and LVS in signoff/int1.toml (45,497 um2, 3226 fF of wiring), and the planted
layout fault is caught by LVS. doc/layout.md describes the floorplan and gives its figures. Each block's
shortest bench was also run at five crossed corners (doc/crossed.md). The whole-circuit runs took 47 to
50 minutes each in that run, and 60 to 64 minutes in `.ci/run` on commit 914715c, which adds the model's runs
(doc/cpu.md). That run printed the same whole-circuit figures at every corner and met the model's rows, but
failed on two items that have been mended since without a new `.ci/run`: the flow bench under make's flags and
flash_tb at ss_cold with a longer supply ramp (doc/failures.md).

The behavioural model takes its parameters from its own block benches at each corner and mismatch sample. In
the `.ci/run` of commit 914715c, four samples a corner, its peak SNDR in 2.5 MHz was 56.0 dB at worst (ss_hot)
and 57.9 dB at best, against the specification's 53 dB (stretch 56 dB). The whole run at tt
through the adc command bench printed the same transistor figures as the table, and the model replayed on its
input gave a second-stage input rms within 0.019 dB of the transistors'. The recombination logic passes its
Icarus benches (no mismatch over 1183 vectors, no unknown output after reset) and the stock OpenROAD flow
(no routing or DRC violation, worst setup slack 9.79 ns and hold slack 0.16 ns with a 5 % derate). The
datasheet (doc/datasheet.md) gives every figure with its run.

![Spectrum of the recombined output at tt](doc/adc_spectrum_tt.png)

The spectrum above is the tt run of the table, and doc/adc_bypass_spectrum_tt.png is the bypass run. Both
were drawn by `python3 -m vismash.adc_post --data RUN/adc.dat --plot FILE` from that run's waveforms.

## Using it

You need the tools of this machine: ngspice, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy
(Matplotlib for the plot), and `signoff`, the sign-off tool that judges every figure against the specification.
Only a run whose last line reads SIGNOFF PASS is signed off. Items that are not met yet are listed in
`signoff/pending`, and a run with only those failing ends SIGNOFF OPEN.

```
make               # converts at tt (about 50 minutes): SNDR, residue range, power and the model replayed, plots in build/
make test          # unit tests, then signoff run on every configuration
make model-sweeps  # model at tt (MODEL_CORNER=...): SNDR against level and frequency, overload recovery
make recomb        # recombination logic in Icarus: vector bench and reset test
make flow          # recombination logic through the stock OpenROAD flow, slow and fast corners
make crossed       # each block's shortest benches at five crossed corners
```

You also need Icarus Verilog, Yosys and OpenROAD with its flow scripts in `$FLOW_HOME` for the logic.

The design is described in doc/: the blocks and their interfaces (doc/blocks.md), the review of the plan
(doc/design_review.rst), the design failures met on the way (doc/failures.md) and the simulation cost
(doc/cpu.md).
