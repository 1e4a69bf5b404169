# First integrator layout

The first integrator (int1) is drawn by one Magic script, layout/int1.tcl, from the kit's device
generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim) and the kit's sg13g2_inv_1, read as drawn from the
standard-cell GDS. The script places every device and draws every wire itself. It matches the
subcircuit int1 of spice/int1.spice with ota1 and bootsw as netlisted from design/ota1.sch and
design/bootsw.sch.

![int1 layout](int1_layout.png)

## Floorplan

The MIM array is placed in the middle of the block, with its lower left corner at the origin. Four
stacks of transistor rows and routing channels surround it. OTA1 is to the left, the bootstrapped
switches to the right, and the DAC drivers below and above. The rows left and right of the array are
listed here from the top down:

| row | stack | contents |
|---|---|---|
| L5 | left | PMOS bias (Mpb, Mpbc) and the 24-finger tail Mtail, in one n-well |
| L4 | left | PMOS sources and cascodes (Mps1 Mpc1, Mpc2 Mps2), in one n-well |
| L3 | left | the input pair in common centroid (Min1 Min2 Min2 Min1, six 6 um fingers a half), in one n-well |
| L2 | left | NMOS cascodes, boosters and sinks mirrored about the row centre (Mnc1 Mbn1 Mbp1 Msink1, Msink2 Mbp2 Mbn2 Mnc2), each booster load (Mbp1, Mbp2) in an n-well of its own, then the four top-plate switches (xtpc xtpv xtnv xtnc) at the end nearest the array |
| L1 | left | Crn, Csn and xcmn, the n-side CMFB switches (Ms4 Md4 Ms8 Ms2 Ms6), the bias NMOS Mb0 to Mb2, the p-side CMFB switches (Ms5 Ms1 Ms7 Md3 Ms3), xcmp, the 8 um compensation capacitor xccomp (switched in by xcmp and xcmn), Csp and Crp |
| sw_p | right | the two 16 um bootstrap capacitors at the ends, each with its switch's PMOS beside it (the boost pair m2 and m3 in an n-well on the capacitor's top plate, m10 in an n-well on vdd) |
| sw_n | right | NMOS of both bootstrapped switches (xbsp, xbsn), mirrored about the bottom-plate short (xsh_n, and xsh_p in an n-well of its own) |

The OTA rows are centred on one vertical line (L2 without its top-plate switches) and end 23 um left
of the array, outside the top-plate trunks. The left stack ends level with the top of the array, which
puts the channel above L2 (chL2) between the two Ci1 rows. The switch rows start 4 um right of the
array, and their stack is placed so that the channel between them (chR1) is level with the lower Ci1
row, clear of the Cs buses. The lower stack ends 1 um below the array and the upper stack starts 1 um
above it.

Each DAC unit's switches are split in two halves, one for each plate. A half sits in the driver rows
on the side of the array where its plate is, so there are two rows below the array (D1 next to it, D2
outside) and two above (U1 next to it, U2 outside), each with six halves in the order of their plates'
columns and centred on the array. U1 and D1 hold the halves of the DAC2a units and of the DAC1 units
in the end columns, and U2 and D2 hold the other DAC1 halves. A half holds the reset switch, the
steering NMOS and PMOS and the plate switches, and the half with the p plate also holds the unit's
sg13g2_inv_1 for the code complement.

Every row has a routing channel below and above it. A row's drains, sources and taps go up into the
channel above and its gates go down into the channel below. The upper stack is drawn mirrored, so that
its drains and sources face the array. The channels next to the array (ch_lo and ch_hi) therefore take
the drains and sources of the nearer driver row together with the DAC units' bottom plates.

Each source and drain strip is lifted to Metal2 at its top end, because the generator puts no via1 on
the strips. The strips of one net are strapped on Metal3 just above the device, and one Metal2 stub
from the middle strip of the set runs up to the channel. Gates are joined on Metal1 by the generator.
Its gate vias sit too near the strips at l = 0.5 um, so the script hangs its own via stack below the
gate contacts, and a Metal4 stub runs from there into the gate channel. Because the two directions use
different layers, a channel never has to order its stubs. A capacitor in a row brings both plates up
to the channel above, the bottom plate through a via stack at its corner and the top plate on
TopMetal1 to a pad above the capacitor, where a via stack goes down to the Metal2 stub. Substrate and
well taps are columns within the rows, every n-well has taps of its own, and each tap is tied up to
the channel above.

A channel holds horizontal Metal3 tracks at a 0.5 um pitch. The script fixes the order of the tracks
only in chL2, which carries the input pair's gates and the four top-plate nets. From the bottom, chL2
holds vss, vdd, casn, casp, foldn, foldp, von and vop, then vcmi, top_n, top_p, vg_n and vg_p with an
empty track below each of them (two below vg_p). Every other channel gives each quiet net (vop, von,
foldn, foldp, tail, casn, casp, bot_p, bot_n, vbp, vbpc, cmc, cmt) a track of its own between empty
tracks, and packs the other nets from left to right, several to a track where they are at least 0.5 um
apart.

A net in more than one channel is joined by vertical Metal4 trunks. The supplies, bias lines,
references, common-mode nets, inputs, clocks and codes have their trunks at the outer edges of the
block, 1 um apart, with the bias lines innermost and the clocks and codes outermost. The left stack's
channels reach the trunks left of the OTA rows, and the right and lower stacks' channels reach those
right of the switch and driver rows. In the upper stack's channels the tracks of these nets run to
both edges, so a net that needs both is carried across there. The script stops with an error if such a
net appears in no upper channel. Any other net in more than one channel of a stack gets a trunk of its
own at the free Metal4 column nearest the middle of its pins, with 1 um kept clear on either side, and
the script stops if such a net spans two stacks.

## MIM array

Every Cs, DAC1, DAC2a and Ci1 unit is a separate cap_cmim instance. The 56 units lie in 7 rows and 8
columns at a 9 um pitch, inside a ring of 34 dummy units, so the array is 90 um wide and 81 um high.
The units are 7 um, except DAC2a (4.95 um). DAC1 and DAC2a units are named below by their driver (xu0
to xu7 and xh0 to xh3).

| row | col 0 | col 1 | col 2 | col 3 | col 4 | col 5 | col 6 | col 7 |
|---|---|---|---|---|---|---|---|---|
| 6 | xu0 p | xu4 n | xu1 p | xu5 n | xu6 n | xu2 p | xu7 n | xu3 p |
| 5 | Cs p | xh0 p | xh2 n | Cs n | Cs n | xh3 n | xh1 p | Cs p |
| 4 | Ci1 p | Ci1 p | Ci1 p | Ci1 p | Ci1 n | Ci1 n | Ci1 n | Ci1 n |
| 3 | Cs n | Cs p | Cs p | Cs n | Cs p | Cs n | Cs n | Cs p |
| 2 | Ci1 n | Ci1 n | Ci1 n | Ci1 n | Ci1 p | Ci1 p | Ci1 p | Ci1 p |
| 1 | Cs n | xh1 n | xh3 p | Cs p | Cs p | xh2 p | xh0 n | Cs n |
| 0 | xu3 n | xu7 p | xu2 n | xu6 p | xu5 p | xu1 n | xu4 p | xu0 n |

The script lists the upper half (rows 4 to 6 and columns 4 to 7 of row 3). The lower half is its point
mirror about the array centre, with p and n swapped for every kind except Ci1. In the upper half the p
and n units of Cs, DAC1 and DAC2a have the same mean position, and Ci1 keeps its side in the mirror,
so every group of units (each kind, each side) has its centroid at the array centre. The DAC units
take the outer rows, next to their drivers. Ci1 fills half a row on each side, so its top-plate tracks
cross fewer units.

Each row has two top-plate tracks on TopMetal2, one over the upper and one over the lower half of its
units, reached through TopVia2. The p side takes the upper track in rows 0, 2, 4 and 6, and the n side
in the other rows, so the tracks facing each other across a gap belong to one side. Where they are
also one net (top_p in rows 0 and 1, top_n in rows 5 and 6) they become one track in the gap. The
tracks run left to four TopMetal1 trunks left of the array (top_p nearest, then top_n, vg_n and vg_p,
5 um apart), which drop through a via stack into chL2. The DAC2a units are moved 0.7 um towards their
top-plate track.

The bottom plate of a DAC unit drops on Metal4 into the channel next to the array (ch_lo or ch_hi),
onto its plate net's track. The bottom plates of Cs and Ci1 join Metal3 buses, one per row and side,
that end on Metal4 trunks beside the array. The Ci1 trunks (vfp, vfn) are on the left, and the Cs
trunks (bot_p, bot_n) are on the right and reach chR1. The dummies' plates are joined by rings on
Metal5 and TopMetal1 and tied to vss in ch_lo.

## Ports

Every port of int1 is labelled in the top cell and made a port in the subcircuit's order. A port is
labelled on its trunk at the outer edge (the right one when it has both), else on a trunk of its own
or on its bottom-plate trunk, else on its Metal3 track in the one channel it uses.

| ports | labelled at |
|---|---|
| vdd, vss, vrefp, vrefn, vcm, phi1d, phi2d, phi2db, t1_0 to t1_7, t2_0 to t2_3 | the trunks right of the block |
| ibias, phi1, phi2 | the trunks left of the block |
| vfp, vfn | the Ci1 bottom-plate trunks left of the array |
| vinp, vinn | their tracks in chR1 |
| vop, von, cmc, cmt, vcmi, phi1b | their trunk or track among the OTA rows |
| phi1db | its track in the switch rows |
| phi2b | a short piece of Metal3 of its own below the lower stack, because it reaches no device (ota1 has it as a pin but does not use it) |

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

All figures below come from one `signoff run signoff/int1.toml -j 2` (SIGNOFF PASS), the run of the
commit that brought this floorplan. DRC and LVS were run on its GDS, and the int1_loop row was judged
on the extracted netlist with its fingers merged.

| check | result |
|---|---|
| DRC, the kit's KLayout decks (density and antenna rules not run) | 0 violations |
| LVS, Magic and netgen | circuits match uniquely (265 devices and 35 ports) |
| MOS in Magic's extraction, one a finger | 485 |
| MOS in the merged netlist | 201 |
| wiring capacitance (int1.wiring_fF), capacitance only | 3226 fF |
| area of the bounding box (int1.area_um2) | 45,497 um2 (281.94 x 161.37 um) |

`make layout` printed the bounding box as -106.75 -41.46 175.19 119.91 (um).

| figure (int1_loop, extracted int1) | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| OTA1 DC gain (dB), lowest over the switch states (dc_gain_db) | at least 55 | 64.57 | 59.24 | 58.78 | 66.91 |
| int1 phase margin (deg), all switches open (pm_deg, the lowest) | none | 67.7 | 68.7 | 68.2 | 64.0 |
| int1 phase margin (deg), phi1 | none | 81.0 | 84.4 | 84.6 | 77.1 |
| int1 phase margin (deg), phi2 | none | 82.5 | 84.4 | 85.2 | 80.4 |
| int1 phase margin (deg), phi2d | none | 92.5 | 96.3 | 97.3 | 90.0 |
| OTA1 CMFB phase margin (deg), lowest over the states (cm_pm_deg) | none | 71.0 | 77.4 | 81.9 | 67.2 |
| OTA1 output common-mode error (mV, out_cm_error_mv) | none | -10.2 | -28.9 | -14.2 | -3.9 |

The DC gain is the row int1_drawn_ota1_gain, the project's own, and its lowest value (58.78 dB at
ss_hot) passed. The other figures were printed but not judged. That run printed the phi2 and phi2d
margins unwrapped (440 to 457 deg), so they are given here less 360 deg, as the bench now folds every
margin into one turn about zero.

The wiring of the switched nodes was summed from Magic's netlist of the same GDS
(build/extracted/int1.spice). Each figure is the total of every capacitor with the net on one
terminal, that is the net's capacitance to every other net, so a capacitor between two of these nets
(19.8 fF between bot_p and bot_n) counts for both.

| net | old schematic wire load (fF, to vss) | extracted int1, to every other net (fF) | of which to vss (fF) |
|---|---|---|---|
| vg_p | 10 | 49.9 | 8.2 |
| vg_n | 10 | 50.9 | 6.6 |
| top_p | 15 | 98.9 | 21.0 |
| top_n | 15 | 98.1 | 20.8 |
| vop | 15 | 34.7 | 6.7 |
| von | 15 | 33.5 | 6.2 |
| vfp | none | 33.8 | 13.1 |
| vfn | none | 34.0 | 13.2 |
| bot_p | none | 66.5 | 22.6 |
| bot_n | none | 67.2 | 22.8 |

The schematic's wire loads have been taken out of spice/int1.spice, and the converter's rows in
signoff/adc.toml now run on this extracted and merged int1. The first floorplan's extraction had 110
and 128 fF on vg_p and vg_n and 154 and 159 fF on top_p and top_n. The second pass has less than half
of that on vg_p and vg_n and about 37 % less on top_p and top_n, and the p and n nets of every pair
above are now within 1.2 fF of each other.

The planted fault tests/faults/int1_layout_missing_cap_via.patch leaves out the via4 under the
top-plate pad of every capacitor drawn in a row (the OTA1, compensation and bootstrap capacitors), so
their top plates are open. In the run's faults check it was caught by LVS, which reported "133 nets in
the layout, 126 in the schematic; in the layout, port vop lacks 1 cap_cmim top plate; in the layout,
port von lacks 1 cap_cmim top plate".
