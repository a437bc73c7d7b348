# Sampling switch, capacitor array and delay generator

These are the three analog leaf cells around the comparator. Each is an xschem schematic in xschem/ and is netlisted with `make build/xschem/NAME.spice`. The testbenches in benches/blocks wrap the netlist in their own `.subckt` line, because xschem comments out the subcircuit lines of a top-level schematic. Every figure below was printed by the named testbench at the named corner with a plain `.lib` process section (tt, ss or ff). The passive corners were not swapped, so the slow runs use nominal MIM and poly values.

## Delay generator

A res_high_po resistor (W 0.35 um, L 1400 um, about 1.4 MOhm) feeds a diode-connected nfet (W 1 um, L 2 um) with about 0.8 uA at typical. Three stages follow. Each has a minimum inverter whose pull-down runs through a starved nfet (L 2 um) mirrored from the diode, and a follower inverter (L 0.5 um) that limits crowbar current while the slow node ramps. ln_en is buffered from the first stage and trig from the third. The pull-ups are unstarved, so a falling start resets every stage within about 1 ns, whatever point the discharge had reached.

| Device | Size (um) | Reason |
| --- | --- | --- |
| MS1 | 0.6 / 2 | sets T1 |
| MS2, MS3 | 0.74 / 2 | set T2 minus T1 |
| MF1 to MF3 | 0.42 / 0.5 | crowbar current on slow ramps |
| output stage | p 1.0, n 0.5 / 0.15 | drives 30 fF plus 5 fF of wire |

When pd is high, a pfet in series with the resistor opens, an nfet pulls the bias gate to vss, and pdb holds the first stage's node high. The whole chain then sits in its reset state with ln_en and trig low.

| Figure | Typical | Slow | Fast | Target |
| --- | --- | --- | --- | --- |
| T1 (ns) | 6.02 | 7.63 | 6.98 | about 6, at most 10 slow, at least 3 fast |
| T2 (ns) | 15.8 | 18.3 | 18.1 | about 16, at most 25 slow, at least 8 fast |
| ln_en reset after start falls (ns) | 0.61 | 0.87 | 0.42 | about 3 |
| trig reset after start falls (ns) | 0.85 | 1.22 | 0.59 | about 3 |
| Largest output during a 3 ns start pulse (mV) | 0.007 | 0.007 | 0.07 | stays low |
| T1, T2 on the long pulse 6 ns after the short one (ns) | 6.18, 16.1 | 7.85, 18.6 | 7.15, 18.3 | unchanged |
| Power, 11 pulses in 1 us, bias included (uW) | 4.70 | 3.58 | 6.72 | about 5 at typical |
| Supply current in pd, from the transient (uA) | 0.0009 | 0.00007 | 0.068 | under 0.1 at fast |

The testbench drives start through 200 Ohm with 1 ns edges (40 ns, 3 ns and 40 ns pulses, then eleven 30 ns pulses at 60 ns spacing) and loads ln_en with 30 fF and trig with 20 fF. Note that the fast corner gives longer delays than typical. The cause has not been examined yet, and the limits still hold with margin.

## Capacitor array

Each group is one cap_mim_m3_1 instance, 1.35 x 1.35 um, whose MF gives the unit count. The unit reads 4.50 fF at typical. The kit symbol writes MF onto the netlist line, but the model takes its mismatch area from `mult`, so with the stock format a 120-unit group drew the sigma of a single unit. The instances therefore override the format and write `mult=@MF m=@MF`. With tt_mm, six seeds gave a spread of 0.3 % on a 120-unit group before the change and 0.03 % after it.

| Group | Units | Reset level | Pull-up (um) | Pull-down (um) | Wire load |
| --- | --- | --- | --- | --- | --- |
| A1, B1 | 120 | vref, vss | 16.8 | 3.6 | 15 fF |
| A2, B2 | 64 | vref, vss | 8.96 | 1.92 | 8 fF |
| A3, B3 | 32 | vref, vss | 4.48 | 0.96 | 4 fF |
| A4, B4 | 16 | vref, vss | 2.24 | 0.48 | none |
| A5, A6, B5, B6 | 8 | vref, vss | 1.12 | 0.42 | none |
| A7 to A9, B7 to B9 | 4, 2, 1 | vref, vss | 0.56, 0.42, 0.42 | 0.42 | none |
| LSB | 1 | vref | 0.42 | 0.42 | none |
| Dummy | 1 | vss, tied | none | none | none |

Each driver is an inverter whose pfet source and body sit at vref. Its width is 0.14 um a unit for the pfet and 0.03 um a unit for the nfet, with a floor at the 0.42 um minimum. The pfet gets the larger share because it pulls up with only 1.2 V of gate drive. The top net carries 25 fF of estimated wiring.

The testbench feeds vref through 20 Ohm, precharges top to 0.9 V, lets it float, and then switches move 1 (A1 down), move 5 (B5 up) and the LSB unit. top is loaded with 64 fF for the comparator input (40 fF) and the open tgate (24 fF). Settling is counted from the 50 % point of the driver input to the last crossing of a 0.5 LSB (1.17 mV) band.

| Figure | Typical | Slow |
| --- | --- | --- |
| Total capacitance at top (fF) | 2393 | 2393 |
| Parasitic at top, 25 fF wiring and 64 fF load (fF, % of the array) | 89, 3.9 | 89, 3.9 |
| Step of move 1, measured and expected (mV) | -270.79, -270.79 | -270.79, -270.79 |
| Step of move 5, measured and expected (mV) | 18.053, 18.052 | 18.053, 18.052 |
| Step of the LSB, measured and expected (mV) | -2.2566, -2.2566 | -2.2566, -2.2566 |
| top settled to 0.5 LSB, moves 1, 5, LSB (ns) | 1.20, 1.37, 0.19 | 1.56, 1.93, 0.33 |
| Bottom plate settled to 1.17 mV, moves 1, 5, LSB (ns) | 1.40, 2.70, 0.51 | 1.69, 3.60, 0.51 |
| Energy from vref, moves 1, 5, LSB (fJ) | 183, 40.7, 1.46 | 186, 40.5, 1.59 |

The expected step is 1.2 V times the switched units' capacitance over the measured total at top. The total is read from the voltage step that a 10 fC current pulse makes on the floating top plate. At cap low (3.5 fF units, 1.79 pF) the same 89 fF is 5.0 % of the array, right at the limit, so the top wiring must not grow beyond its 25 fF estimate.

## Sampling switch

The switch pairs an nfet_01v8_lvt (W 20 um, nf 4) with a pfet_01v8 (W 48 um, nf 4), both at L 0.15 um. out is the shared drain of the fingers, which halves its junction area on the top plate. The off switch adds about 24 fF to out at typical, which is the share of the top-plate parasitic left after the comparator and the wiring. The testbench holds out 1 mV above a swept input to read the on-resistance, holds 0.3 V and 1.5 V on 1.8 pF while the input moves to the other end, and tracks a 312.5 kHz sine (0.9 V plus 0.6 V peak) into 2.9 pF with a 1 MHz clock at 30 % duty and 1 ns edges.

| Figure | Typical | Slow | Fast | Target |
| --- | --- | --- | --- | --- |
| Largest on-resistance, 0.3 to 1.5 V (kOhm) | 0.265 | 2.96 (at 0.93 V) | 0.106 | |
| On-resistance spread, 0.3 to 1.5 V (kOhm) | 0.214 | 2.90 | 0.058 | at most 0.6 at slow |
| Tracking time constant, 200 Ohm and 2.9 pF included (ns) | 1.35 | 9.18 | 0.89 | well under 39 at slow |
| Droop over 700 ns, held at 0.3 V and 1.5 V (mV) | 0.0006, 0.0000 | 0.0005, -0.001 | 0.0039, -0.003 | under 0.2 at fast |
| Hold step at 0.3 V and 1.5 V, 1.8 pF (mV) | -7.7, +11.5 | -6.2, +10.5 | -9.2, +12.8 | |
| Sampled error, 8 samples, largest and rms (mV) | 7.8, 5.0 | 7.1, 4.9 | 8.7, 5.7 | |

The spread is not met at the slow corner. Near 0.9 V the lvt nfet sees 0.9 V of source-to-body bias with its body at vss, and the pfet has only 0.9 V of gate drive, so both are close to threshold at ss, 1.62 V and 0 C. A scan of sizes at slow gave the following trade between the spread and the capacitance on out.

| nfet / pfet width (um) | 6 / 16 | 12 / 32 | 16 / 40 | 20 / 48 |
| --- | --- | --- | --- | --- |
| Spread at slow (kOhm) | 10.6 | 5.3 | 3.8 | 3.0 |
| Capacitance on out when off (fF) | 7.7 | 15.3 | 19.6 | 23.9 |

The spread falls roughly as the inverse of the width, so 0.6 kOhm would need about five times the present width and about 120 fF on out. That is 10 % of the array at cap low, above the 5 % limit. The sampled error is dominated by signal-dependent charge injection (the hold step above) and by the linear lag of the time constant, and this testbench does not separate the distortion from those two.

## Known gaps

- The tgate on-resistance spread at slow is 2.9 kOhm against 0.6 kOhm. Meeting it needs either a larger top-plate parasitic or a different gate drive, which the plan does not provide.
- Only the process section was switched for the slow and fast runs. The res and cap high and low sections were not applied.
- The tracking error was not split into distortion, gain and offset, and no differential tgate pair was run.
- The delay generator's poly resistor is 1400 um long, which takes a large part of the 1500 um2 budget for the tgates and the delay generator together. A shorter resistor raises the bias current and the power.
- No mismatch runs were made on any of the three blocks.
