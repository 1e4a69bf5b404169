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
left out (`--samples 0`, so comp_offset gives the nominal comparator only). The table was printed by
`python3 -m vismash.corner_table build/crossed` from the run folder. A limit is shown where a row of
signoff/adc.toml judges the figure at the locked corners; at these corners nothing is judged in CI.

RESULTS

## What failed, and what was done

FAILURES
