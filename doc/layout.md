# First integrator layout

The first integrator (int1) is drawn by one Magic script, layout/int1.tcl, from the kit's device
generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim) and the kit's sg13g2_inv_1, read as drawn from the
standard-cell GDS. The script places every device and draws every wire itself. It matches the
subcircuit int1 of spice/int1.spice with ota1 and bootsw as netlisted from design/ota1.sch and
design/bootsw.sch, without the wire loads (cparasitic) of the schematic.

![int1 layout](int1_layout.png)

## Floorplan

The transistors sit in rows, and the rows are stacked from the bottom up:

| row | contents |
|---|---|
| ota_n1 | OTA1 bias NMOS (Mb0 to Mb2) and the CMFB switches Ms1 to Ms8 |
| ota_n2 | NMOS cascodes, boosters and sinks, mirrored about the row centre (Mnc1 Mbn1 Msink1, Msink2 Mbn2 Mnc2) |
| ota_p1 | PMOS cascodes at the ends and the input pair in common centroid (Min1 Min2 Min2 Min1, four fingers each) |
| ota_p2 | PMOS bias, booster loads, sources and the 24-finger tail, mirrored about the tail |
| sw_n | NMOS of both bootstrapped switches, the four top-plate switches and the NMOS of the bottom-plate short |
| sw_p | PMOS of the bootstrapped switches (each boost pair in its own n-well on its capacitor's top plate) and of the short |
| inv | one sg13g2_inv_1 under each DAC unit, for the code complement |
| dac | the twelve DAC units (xu0 to xu7, then xh0 to xh3), each with its NMOS, a ptap and an n-well with its PMOS |

The MIM array lies above the DAC row. The OTA1 capacitors stand to the right of the OTA rows, and
the two 16 um bootstrap capacitors to the right of the switch rows.

Each row has a routing channel below and above it. A channel holds horizontal Metal3 tracks, one for
each net named in the script's channel plan. Drains and sources rise on Metal2 into the channel
above their row, from one column of each set of fingers, and the fingers of a set are joined by a
Metal3 strap just above the device. Gates are joined on Metal1 by the generator, and a via stack
under the gate contacts drops on Metal4 into the channel below. Because the two directions use
different layers, a channel never has to order its stubs. A net that appears in more than one
channel gets a vertical Metal4 trunk at the left edge of the block. Every row carries its own
substrate or well taps, no more than about 15 um apart.

## MIM array

Every Cs, DAC1, DAC2a and Ci1 unit is a separate cap_cmim instance, 56 units in 8 columns and 7 rows,
inside a ring of 34 dummy units. The upper half is placed as in the table below, and the lower half is
its point mirror about the array centre with the p and n sides swapped. Within the upper half each
kind has the same mean position on the p and the n side, so every p group and its n group share one
centroid, the array centre.

| row | units (column 0 to 7) |
|---|---|
| 6 | Cs p, DAC1 p (xu0), DAC1 n (xu4), Cs n, Cs n, DAC1 n (xu5), DAC1 p (xu1), Cs p |
| 5 | Cs n, DAC2a p (xh0), DAC2a n (xh2), Cs p, Cs p, DAC2a n (xh3), DAC2a p (xh1), Cs n |
| 4 | Ci1 p, Ci1 n, Ci1 n, Ci1 p, Ci1 p, Ci1 n, Ci1 n, Ci1 p |
| 3 | columns 4 to 7: DAC1 p (xu2), DAC1 n (xu6), DAC1 n (xu7), DAC1 p (xu3) |

Top plates (top_p, top_n, vg_p, vg_n) are joined on two TopMetal2 tracks over each row and on
TopMetal1 trunks at the sides of the array. Bottom plates leave on Metal4 tracks under their column.
The dummies' plates are joined on Metal5 and TopMetal1 and tied to vss. The DAC2a units (4.95 um) are
moved 0.7 um towards their top-plate track.

## Ports

Every port of int1 is labelled in the top cell, on its Metal4 trunk or on its Metal3 track, in the
subcircuit's order. phi1b and phi2b reach no device, because ota1 does not use them, so they are
labelled on short pieces of Metal3 of their own.

## Rebuilding

```
make netlist     # the schematic netlists that the layout and the bench need
make layout      # draws, extracts and merges: build/int1/
signoff run signoff/int1.toml -j 2
$PYTHON_EXE layout/int1_png.py   # doc/int1_layout.png
```

`make layout` runs layout/int1.tcl in Magic (build/int1/int1.gds), assembles the LVS schematic
(build/int1/int1_schematic.spice), runs `signoff extract` for Magic's netlist
(build/extracted/int1.spice) and merges its fingers into build/int1/int1_merged.spice with
`python3 -m vismash.merge_fingers`. Magic writes one device a finger, and signoff simulates the
netlist named as `extracted` in signoff/int1.toml, so the merged one is the one simulated. Each set of
parallel MOS (same model, gate, bulk, drain and source in either order, and length) becomes one device
with the widths, junction areas and perimeters summed and ng set to the number of fingers. Every
capacitor and every other line is kept.

The OTA1 devices are listed once, in the table at the head of layout/int1.tcl, with their finger width,
length, finger count and nets. When ota1.sch changes, you edit that table and, for a new device or
net, the OTA rows and the channel plan.

## Results

All figures below come from one `signoff run signoff/int1.toml -j 2` (SIGNOFF PASS) on the layout as
drawn by this revision of layout/int1.tcl, after commit b2f6729. The row was judged on the extracted and
merged netlist, with the revision of benches/int1_loop.sp that was in the working tree at the time (it
was being rewritten, so its figures can move with the bench).

| check | result |
|---|---|
| DRC, the kit's KLayout decks (main and maximal; density and antenna rules not run) | 0 violations |
| LVS, Magic and netgen | circuits match uniquely |
| MOS in Magic's extraction, one a finger | 457 |
| MOS in the merged netlist (the schematic has 198) | 198 |
| wiring capacitance, Magic's netlist and the merged one | 3421 fF and 3421 fF |
| area of the bounding box | 82,541 um2 (350 x 236 um) |

| figure (int1_loop, extracted int1) | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| OTA1 DC gain (dB), the configuration's row | at least 55 | 62.79 | 62.27 | 57.05 | 64.86 |
| int1 phase margin (deg), printed but not judged here | none | 82.2 | 67.8 | 67.6 | 99.8 |
| OTA1 CMFB phase margin (deg), printed but not judged here | none | 72.4 | 78.6 | 80.1 | 69.4 |

The extraction puts far more wiring on the switched nodes than the schematic's wire loads did: 110 fF
on vg_p and 128 fF on vg_n (10 fF in the schematic), 154 fF on top_p and 159 fF on top_n (15 fF).
These nets run on trunks from the OTA and switch rows up to the array. The settling bench int1_step
has not been run on the extracted netlist.

The planted fault tests/faults/int1_layout_missing_cap_via.patch leaves out the via under the
top-plate pad of the OTA1 and bootstrap capacitors. In the same run it was caught by LVS (130 nets in
the layout, 124 in the schematic).
