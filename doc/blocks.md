# Blocks and interfaces

The converter is built from seven leaf cells drawn in xschem (design/NAME.sch, netlisted by `make netlist` into
build/xschem/NAME.spice) and five hand-written SPICE levels above them (spice/NAME.spice). This page fixes the
ports, levels and timing that the blocks share. A change here changes every block that uses the net.

## Conventions

- One supply: `vdd` (1.08 to 1.32 V) and `vss` (0 V). Every bulk goes to `vdd` or `vss`, except the n-well
  of the two PMOS in bootsw that touch the boost capacitor, which is tied to its top plate because that node
  rises to about vin + vdd.
- Devices are `sg13_lv_nmos` and `sg13_lv_pmos` through the project symbols design/sym/lv_nmos.sym and
  lv_pmos.sym, which require `as`, `ad`, `ps` and `pd` on every instance. For one finger, use
  `as = ad = w * 0.34u` and `ps = pd = 2 * (w + 0.34u)`.
- Capacitors are `cap_cmim` (1.5 fF/um2), one instance per matched unit, never `m` on a matched unit.
  Resistors are `rppd`. Long nets carry the kit's `cparasitic` wire load (xschem `cap_cpara`).
- Digital gates are kit standard cells (`sg13g2_*`), included from the kit's SPICE.
- A bus bit is a separate port named NAME_i (t1_0 to t1_7, t2_0 to t2_3). Bit 0 is the lowest threshold.
- Differential signals are around 0.6 V. A differential voltage is p minus n.

## Levels

| net | nominal | source |
|---|---|---|
| vrefp, vcm, vrefn | 2/3, 1/2 and 1/3 of VDD (0.8, 0.6, 0.4 V) | refs |
| r1, r3, ..., r15 | vrefn + k (vrefp - vrefn) / 16 for tap rk | refs |
| vcmi | 0.25 V, OTA1 and OTA2 input common mode (virtual ground) | bias |
| ib_ota1 | 20 uA sourced into ota1's `ibias` | bias |
| ib_ota2 | 10 uA sourced into ota2's `ibias` | bias |
| ib_comp | gate voltage of a diode-connected NMOS (W = 4 um, L = 1 um) carrying 10 uA | bias |

The bias cell is a constant-gm reference, so its currents and vcmi follow temperature and process. In
bias_start on the schematic, ib_ota1 is 14.4 uA at ss_cold and 21.1 uA at ss_hot, and vcmi is 0.20 V at ss_cold
and 0.28 V at ss_hot.

A current port such as `ibias` of an OTA ends in a diode-connected NMOS to `vss` inside the OTA. A comparator
mirrors its preamp tail from `ib_comp` with one NMOS of W = 12 um, L = 1 um, so `ib_comp` drives twelve such
gates. Each comparator has a 101 fF input capacitor a side. It hangs on the tap while phi2d is high and on the
input, in series with the floating preamp side, while phi2d is low.

Full scale is Vref = vrefp - vrefn = 0.4 V differential peak. A flash or quant2 threshold t (differential) is
formed by a comparator whose `rp` and `rn` sit on taps with rp - rn = t:

| threshold | rp | rn | used by |
|---|---|---|---|
| +0.35 / -0.35 V | r15 / r1 | r1 / r15 | flash bits 7 / 0 |
| +0.25 / -0.25 V | r13 / r3 | r3 / r13 | flash bits 6 / 1 |
| +0.15 / -0.15 V | r11 / r5 | r5 / r11 | flash bits 5 / 2, quant2 bits 3 / 0 |
| +0.05 / -0.05 V | r9 / r7 | r7 / r9 | flash bits 4 / 3, quant2 bits 2 / 1 |

Each tap drives the `rp` of one comparator and the `rn` of its mirror, so their charge kicks cancel.

## Clocking

`clk` is the 40 MHz input (T = 25 ns). Its rising edge starts phi1 and its falling edge ends it. The recombination
logic registers t1 and t2 on the rising edge of `clk`, half a period after the codes were decided.

| phase | high during | use |
|---|---|---|
| phi1 | clk high, falls first | sampling: top plates of Cs (to vcmi), Cs2, DAC resets, CMFB refresh |
| phi1d | clk high, falls about 0.2 ns after phi1 | bottom-plate (input) sampling switches, bootsw |
| stb | from the fall of phi1d to the next rise of phi1 | comparator strobe: low resets, high decides |
| phi2 | clk low, rises about 0.4 ns after phi1d falls | integration: top plates to the virtual grounds |
| phi2d | rises about 1.2 ns after phi2, falls with phi2 | charge transfer: Cs, Cs2 bottom plates, DAC1, DAC2a, DAC2b |

Every phase has its complement (phi1b, phi1db, phi2b, phi2db). The sample index n is the fall of phi1. Both
quantizers strobe on stb, so t1 and t2 change after the fall of clk and stay valid until the next fall. In the
adc runs on the schematic they change 1.09 to 1.57 ns after the fall at tt and 0.73 to 2.86 ns over the four
corners (code_delay_min_ns and code_delay_max_ns). phi2d is placed after the flash's slowest decision (ss,
1.08 V, -40 C), so the virtual ground only
ever sees the residue. In flash_tb on the schematic, t1 follows the rise of stb by 0.86 ns at tt and 1.79 ns at
ss_cold for a 1 mV overdrive (0.75 and 1.45 ns for 10 mV). With the edge times of clkgen_tb, phi2d rises 1.46
and 1.99 ns after stb. The flash resets its latches when phi2d rises, so a decision that is not complete by
then keeps the previous code. The settling time of the first integrator counts from the rise of phi2d. In
clkgen_tb on the schematic, phi2d stays high for 10.7 ns at tt and only 9.7 ns at ss_hot, which is the time the
first integrator really has.

## Ports

| cell | ports, in order |
|---|---|
| ota1, ota2 | vip vin vop von vcmo cmc cmt ibias phi1 phi1b phi2 phi2b vdd vss |
| comp | inp inn rp rn vcm trk trkb ref stb qp qn ibias pd vdd vss |
| bias | ib_ota1 ib_ota2 ib_comp vcmi vdd vss |
| refs | vrefp vcm vrefn r1 r3 r5 r7 r9 r11 r13 r15 vdd vss |
| bootsw | vin vout clk clkb vdd vss |
| clkgen | clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db stb vdd vss |
| int1 | vinp vinn t1_0 ... t1_7 t2_0 ... t2_3 vop von vfp vfn cmc cmt vrefp vcm vrefn vcmi ibias phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss |
| int2 | v1p v1n t2_0 ... t2_3 vop von vfp vfn cmc cmt vrefp vcm vrefn vcmi ibias phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss |
| flash | vinp vinn r1 r3 r5 r7 r9 r11 r13 r15 vcm ib_comp bypass phi1d phi1db phi2d phi2db stb t1_0 ... t1_7 vdd vss |
| quant2 | v2p v2n r5 r7 r9 r11 vcm ib_comp phi1d phi1db phi2d phi2db stb t2_0 ... t2_3 vdd vss |
| adc | vinp vinn clk bypass t1_0 ... t1_7 t2_0 ... t2_3 vdd vss |

In ota1 and ota2, `vcmo` is the wanted output common mode (vcm), `cmc` is the CMFB network's output and `cmt` the
gate of the current source it controls. In int1 and int2, `vop`/`von` is the OTA output and `vfp`/`vfn` the far
plate of the integrating capacitor. adc.spice joins vo to vf and cmc to cmt by wires, so a bench can open either
loop. In comp, `trk` high connects the far plates of the input capacitors to `inp`/`inn` and `trk` low connects
them to `rp`/`rn`. `ref` high resets the preamp side of the input capacitors and the latch inputs to `vcm`, which
stores the preamp's offset. `trk` must switch after `ref`, and `stb` must fall when `ref` rises. `qp` is high when
inp - inn > rp - rn, and `pd` high powers the preamp down. Flash and quant2 drive `ref` from phi2d, `trk` from
phi2db through a buffer, and `stb` from stb gated by phi2db, so a decision must be complete when phi2d rises.
They do not use phi1d and phi1db.

## Recombination logic

rtl/recomb.sv registers t1 and t2 on the rising edge of `clk`, in the middle of the codes' valid window, and
forms Y = 2 K1(n-2) + K2(n) with K1 = ones(t1) - 4 and K2 = ones(t2) - 2. The output `y[4:0]` is two's
complement in units of Vref/8 (-10 to +10).

| port | direction | meaning |
|---|---|---|
| clk | in | the converter's 40 MHz clock |
| rst_n | in | synchronous reset, active low |
| bypass | in | the converter's static bypass pin, asynchronous to clk |
| t1[7:0] | in | flash thermometer bits, bit 0 the lowest threshold |
| t2[3:0] | in | quant2 thermometer bits |
| y[4:0] | out | recombined output, signed |

Edge n is the rise of clk that takes the codes strobed at the clk fall before it.

| event | output |
|---|---|
| t1(n), t2(n) taken at edge n | Y(n) appears after edge n+1 and holds until edge n+2 |
| bypass seen at edge m-1 (two-register synchroniser) | K1 = 0 from sample m on; Y(m) and Y(m+1) are 0 |
| every edge with rst_n low | all registers cleared; with e0 the first edge with rst_n high, y stays 0 after e0, e0+1 and e0+2 |

The flow times t1 and t2 with input delays of 0.56 to 2.63 ns after the clk fall, the code window that the adc
runs printed on the extracted int1 (CI of commit 83b7311), and bypass as a false path into its synchroniser.
