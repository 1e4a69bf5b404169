# Simulation cost

The whole-circuit benches (adc at four corners, adc_bypass at tt) bound the time that CI takes. Each is one
ngspice transient on one thread, from the supply ramp through 12 warm-up cycles and the 256-cycle record.

## Circuit size

Counted on the netlists with `python3 -m vismash.netcount adc build/xschem/*.spice spice/*.spice` and the kit's
standard-cell SPICE:

| level | MOS |
|---|---|
| int1 (OTA1, bootstrapped input switches, Cs, DAC1, DAC2a, drivers) | 202 |
| int2 (OTA2, Cs2, DAC2b) | 100 |
| flash (8 comparators, bypass gating) | 346 |
| quant2 (4 comparators) | 168 |
| clkgen | 116 |
| bias | 15 |
| adc, whole circuit | 947 |

The whole runs now simulate int1 as extracted, with 201 MOS after merging and 1518 wiring capacitors. The
whole circuit also holds 163 MIM capacitors, 85 rppd resistors and 39 wire loads on its schematic. The
comparators hold about half of the MOS. Almost all of the time goes into evaluating the PSP model (about 14 us a device an iteration
here), so the cost scales with the device count times the Newton iterations.

## Cost per clock cycle

Each figure below is the transient analysis time that ngspice's `rusage` printed for a 16-cycle run of the adc
deck (the supply ramp and 16 cycles of 25 ns), on the schematic, while five to eight other simulations shared
the machine's eight cores.

| settings | corner | points a cycle (accepted / rejected) | s a cycle |
|---|---|---|---|
| gear, reltol 1e-4, tmax 0.1 ns | tt | 725 / 244 | 56 |
| gear, reltol 1e-3, tmax 0.5 ns | tt | 250 / 80 | 22 |
| same, KLU | tt | 250 / 79 | 21 |
| same, clkgen's parallel output inverters merged (1009 to 953 MOS) | tt | 260 / 85 | 17.4 |
| same, tmax 1 ns (adopted) | tt | 244 / 85 | 17.0 |
| adopted | ss_hot | 230 / 78 | 17.8 |
| adopted | ss_cold | 248 / 92 | 19.8 |
| adopted | ff_cold | 269 / 93 | 20.3 |

About 240 of the points in each cycle fall within 2 ns of the two clock edges, where the phases, the twelve
comparators and the DAC switches all move. Between edges the step sits at its limit.

The accuracy of each change was checked on int1_step at tt, whose four settled transfers (about 150 mV) move by
3 uV or less between reltol 1e-4 at 40 ps and the adopted settings. Four other settings were faster and were
rejected, because they changed the first integrator's transfer. The error of each residue against
4 (x - y1), over the same 10 samples, is 2.1 mV rms at reltol 1e-4 and 2.4 mV rms at the adopted settings:

| rejected setting | s a cycle at tt | residue error, rms | step error in int1_step |
|---|---|---|---|
| reltol 2e-3 | 13 | 3.8 mV | 20 uV |
| trtol 15 | 17 (against 22 at the same load) | 3.7 mV | 46 uV |
| chgtol 1e-12 | 11 | 7.1 mV, and the codes differ from the first sample | not run |
| trapezoidal integration | 15 | 2.4 mV, but v1 drifts by 150 uV a cycle | not run |

Loosening vntol and abstol saved 3 % and was not taken. The flash bench (flash_tb) uses reltol 1e-3 and KLU
too, with a 0.2 ns step limit, because 0.5 ns stopped at ss_cold with a timestep too small. At tt, seven of its
thresholds stay within 3 uV of the run at reltol 1e-4 and 100 ps, one moves by one 0.25 mV step of its ramp, and
the bench takes 12 minutes instead of 27.

## Whole runs

With the first integrator extracted (its fingers merged back, 201 MOS and 1518 wiring capacitors) and the
reference string at 1.2 mA, the whole runs got faster, not slower. In `.ci/run` on a clean clone of commit
1b1fc88, with `make` running on a second clone beside it, the five whole runs took 48 (ss_hot), 49 (tt), 50
(ff_cold and adc_bypass) and 51 minutes (ss_cold), and the whole CI 54 minutes. The same check on commit
83b7311 took 47 to 50 minutes a whole run and 52 minutes in all. The converter's sign-off now
takes all eight cores, so the block benches run beside the whole runs instead of after them. In an earlier
`make test` on commit 6fe2d80, with six cores for the converter and `make crossed` beside it at nice 19, the
same runs took 53 to 58 minutes. The time points a cycle were not counted for these runs, so the share of the
gain that comes from the references is not known. The runs still miss the plan's 45 minutes, and the miss is
listed in signoff/pending (whole_run_minutes). The benches' limit is 115 minutes.

The earlier schematic runs, for comparison: in `.ci/run` on a clean clone of commit d611add, with nothing else
on the machine, the runs took 85 (ss_hot), 89 (adc_bypass), 90 (tt), 92 (ff_cold) and 95 minutes (ss_cold),
and the whole CI 1 h 36 min. Only the 21 nodes that the post-processing reads are saved, so memory stays
small: a 280-cycle run at tt (reltol 1e-3, a 0.5 ns step limit, before the clkgen merge) peaked at 133 MB.

The warm-up is cut to 12 cycles, counted from the start of the supply ramp. In that 280-cycle run, the first
integrator's output common mode was 6 mV from its final 625 mV after 12 cycles and within 0.5 mV after 16, and
the loaded reference span had settled after 5 cycles.

## Model bench

The model bench measures its block parameters with four decks in turn, on one thread: int1_loop and int2_loop
as they are (about 4 minutes together on the extracted int1), int1_units (about 5) and the comparators (about
3.5), then runs the Python model (under a minute). In this session's `signoff sim` runs, four mismatch samples
at each of the four corners, one sample took 11.3 to 14.2 minutes, against the plan's 3 to 5; the miss is listed
in signoff/pending (model_minutes). The sixteen runs of the sndr_model row add about 200 core-minutes to a
sign-off run. The adc bench runs the same parameter measurement beside its whole transient, on a thread of its
own, so it does not lengthen the whole run but takes a second core for about 12 minutes.

In `.ci/run` on a clean clone of commit 914715c, with `make` on a second clone beside it, the five whole runs
took 60 to 64 minutes, because the model's sixteen runs and the adc bench's parameter runs now share the cores
with them, and the whole CI 87.5 minutes (the converter's spec check 83 minutes, its three faults 4 minutes after it).
