# Crossed corners

The locked corners pair slow devices with low supply and fast devices with high supply. The specification's
ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI,
with `make crossed` (benches/crossed.toml, which adds these corners to signoff/adc.toml).

| corner | devices | supply | temperature | passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 125 C | bcs |
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |
| tt_hot_low | tt | 1.08 V | 125 C | typical |

The first integrator runs as extracted from its layout and every other block on its schematic, with mismatch
left out (`--samples 0`, so comp_offset gives the nominal comparator only). bias_start, refs_load, bootsw_tb,
clkgen_tb and comp_offset ran in `make crossed` on commit d1af911. int1_loop, int2_loop, int1_step and flash_tb
ran again on commit 1a09d30 (`make crossed CROSSED_BENCHES="int1_loop int2_loop int1_step flash_tb"`), because
in the first run int1_loop stopped at its first time point at four corners and the others hit their time
limit while whole-circuit runs held the cores. Neither commit changed the blocks of the other run. The table
was printed by `python3 -m vismash.corner_table` from the two run folders. A limit is shown where a row of
signoff/adc.toml judges the figure at the locked corners; at these corners nothing is judged in CI.

| bench | figure | limit | ff_hot_low | ss_cold_high | tt_wcs | tt_bcs | tt_hot_low |
|---|---|---|---|---|---|---|---|
| bias_start | t_start_us | <= 5 | 0.003916 | 0.004063 | 0.05083 | 0.01831 | 0.1492 |
| bias_start | ib_ota1_ua |  | 27.08 | 15.82 | 17.87 | 22.3 | 23.8 |
| bias_start | ib_comp_ua |  | 15.03 | 8.55 | 9.928 | 12.22 | 13.06 |
| bias_start | vcmi_mv |  | 298.7 | 223.4 | 247.7 | 252.4 | 291.4 |
| refs_load | span_mv |  | 358.7 | 437.7 | 397.9 | 398.5 | 358.4 |
| refs_load | tap_error_mv |  | 0.1503 | 0.2019 | 0.06774 | 0.04895 | 0.1822 |
| bootsw_tb | ron_max_ohm |  | 85.73 | 50.31 | 61.9 | 65.24 | 90.95 |
| bootsw_tb | track_err_mv |  | 0.2861 | 0.2044 | 0.2516 | 0.2164 | 0.3346 |
| bootsw_tb | hold_step_mv |  | -18.12 | -18.85 | -17.23 | -19.78 | -15.57 |
| clkgen_tb | p1d_to_p2_ns |  | 0.4171 | 0.4043 | 0.4246 | 0.4243 | 0.5245 |
| clkgen_tb | p2d_to_p1d_ns |  | 0.9378 | 0.7904 | 0.8691 | 0.8688 | 1.127 |
| clkgen_tb | stb_to_p2d_ns |  | 1.823 | 1.412 | 1.603 | 1.605 | 2.13 |
| clkgen_tb | p2_to_p2d_ns |  | 1.363 | 0.9988 | 1.161 | 1.161 | 1.569 |
| int1_loop | dc_gain_db | >= 55 | 57.64 | 67.61 | 64.77 | 64.31 | 59.18 |
| int1_loop | pm_deg | >= 60 | 66.36 | 67.07 | 69.27 | 66.11 | 67.51 |
| int1_loop | cm_pm_deg | >= 45 | 72.37 | 70.12 | 71.53 | 70.84 | 78.35 |
| int1_loop | out_cm_error_mv | >= -5, <= 5 | 3.166 | -17.66 (miss) | -9.813 (miss) | -11.12 (miss) | -6.786 (miss) |
| int2_loop | dc_gain_db |  | 33.27 | 42.36 | 39.4 | 39.49 | 34.67 |
| int2_loop | pm_deg | >= 60 | 91.67 | 91.5 | 91.51 | 91.74 | 91.81 |
| int2_loop | cm_pm_deg | >= 45 | 89.2 | 82.58 | 83.95 | 84.24 | 87.22 |
| int1_step | settle_ns | <= 11 | 20.18 (miss) | 7.94 | 8.301 | 6.328 | 8.161 |
| int1_step | window_margin_ns | >= 0.5 | -9.675 (miss) | 2.973 | 2.414 | 4.388 | 2.006 |
| comp_offset | offset_mv | <= 3 | 0.09507 | 0.18 | 0.1913 | 0.1882 | 0.09861 |
| flash_tb | decision_margin_ns | >= 0.3 | 1.114 | 0.7198 | 0.8713 | stopped | 1.252 |
| flash_tb | residue_peak_pct | <= 60 | 50.62 | 50.81 | 50.57 | stopped | 50.62 |

## What failed, and what was done

Every block works at every crossed corner except in the three cases below, and the gain and phase margins of
both integrators hold with room to spare (OTA1 57.6 dB at ff_hot_low, the lowest; 66 deg the lowest margin).

- OTA1's output common mode is off by -17.7 mV at ss_cold_high and by -6.8 to -11.1 mV at the tt corners. It
  misses in the same direction at the locked corners, where it is a listed row (ota1_out_cm).
- int1_step at ff_hot_low settles its first step (up, with no DAC change) in 20.2 ns, with a slow tail, while
  its other three steps settle in 5.6 to 6.6 ns. The cause is not found, and the case is listed in
  signoff/pending (crossed_int1_step_ff_hot_low).
- flash_tb at tt_bcs stopped 18 ns into the run with a timestep too small at the bias cell's start-up node.
  It is a failure of the bench's transient, not a result. With pivrel raised to 0.1 it stopped at the same
  point. With the supply ramped over 20 ns instead of 10 ns (`signoff sim benches/crossed.toml flash_tb
  --corner tt_bcs` on a copy of commit e6ab6b4) it ran through: decision margin 0.90 ns, worst residue 50.7 %.
  At the locked corner ss_cold the 20 ns ramp stopped the run at 19.3 ns in the same node (`.ci/run` of
  commit 914715c), so the bench keeps its 10 ns ramp, and the case is listed in signoff/pending
  (crossed_flash_tt_bcs).

The crossed corners stay outside CI and are not rows of signoff/adc.toml.
