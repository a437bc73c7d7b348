# Sampling switch, capacitor array and delay generator

These are the three analog leaf cells around the comparator. Each is an xschem schematic in xschem/ and is netlisted with `make build/xschem/NAME.spice`. The testbenches in benches/blocks wrap the netlist in their own `.subckt` line, because xschem comments out the subcircuit lines of a top-level schematic. Every figure below was printed by the named testbench at the named corner. The capacitor array testbench uses a plain `.lib` process section (tt, ss or ff), so its slow runs use nominal MIM and poly values. The sampling switch and delay generator testbenches apply the full sign-off corners.

## Delay generator

The delay generator raises ln_en T1 after the rising start and trig T2 after it, and gives the comparator vmid, the level to which the FIA's nodes are joined in reset. T1 closes the low-power window, so it must follow the FIA, whose current is set by the stack of a pfet_01v8 and an nfet_01v8_lvt threshold across the supply and collapses at the slow corner. T1 is therefore built without the poly resistor. Its first stage is starved by 2.86 times the current of a replica of that stack (a pfet 0.42/2 diode over an lvt nfet 0.42/0.8 diode, 0.75 uA at typical, 0.16 uA at slow and 2.1 uA at fast), and its second stage is starved by an nfet at full gate drive into a 40 fF MOS capacitor, which compresses the spread. The two window stages that set T2 minus T1 are starved, as before, from the res_high_po bias (W 0.35 um, L 1400 um) into a diode-connected nfet. vmid is the top of a long nfet diode (1/10) near its zero-temperature-coefficient bias, fed through a second resistor leg of 690 um and tapped 10 um above the diode, with a 16 x 16 um MIM capacitor on it. Each stage has an unstarved pull-up, so a falling start resets every stage within about 2 ns, whatever point the discharge had reached.

| Device | Size (um) | Reason |
| --- | --- | --- |
| MRP, MRN | pfet 0.42 / 2, lvt nfet 0.42 / 0.8 | replica of the FIA's stack |
| MS1 | lvt 1.2 / 0.8 | 2.86 times the replica current, the tracking part of T1; 1.2 rather than 1.26 um gives the comparator's reset the half nanosecond it takes at slow before the reservoir connects |
| MS2, MC2 | 0.42 / 4 at vdd, MOS capacitor 2 / 2.5 | the rest of T1, without the resistor |
| MS3, MS4 | 0.9 / 2 | set T2 minus T1 from the resistor bias |
| R3A, R3B, MV | 690 um and 10 um of res_high_po, nfet 1 / 10 | vmid near 0.9 V at every corner |
| CMID | 16 x 16 um MIM, 0.53 pF | holds vmid while the comparator's joined nodes take a few fC from it |
| output stages | p 1.0, n 0.5 / 0.15 | drive 30 fF plus 5 fF of wire |

When pd is high, a pfet in series with both resistor legs opens, nfets pull every bias gate and vmid to vss, the replica's top is held at vdd, and pdb holds the first stage's node high. The whole chain then sits in its reset state with ln_en and trig low, and no static current flows.

The testbench (`sh delay_gen_tb.sh typical slow fast` in benches/blocks, at any section of corners.lib) drives start through 200 Ohm with 1 ns edges (40 ns, 3 ns and 40 ns pulses, eleven 30 ns pulses at 60 ns spacing, one in pd and one 1 us after pd falls), loads ln_en with 30 fF, trig with 20 fF and vmid with 5 fF, draws 4 fC packets of alternating sign from vmid as each decision ends, and measures vmid's source resistance with a 100 nA step. Its corners apply the passives' sections as well. The table was printed by it on the schematic of commit 78e5115.

| Figure | Typical | Slow | Fast | Fast, 1.62 V | Fast, passives high | Slow, passives low |
| --- | --- | --- | --- | --- | --- | --- |
| T1 (ns) | 6.59 | 14.23 | 4.77 | 7.71 | 4.77 | 14.23 |
| T2 (ns) | 13.85 | 23.26 | 12.09 | 14.84 | 14.46 | 21.33 |
| T2 minus T1 (ns) | 7.26 | 9.04 | 7.32 | 7.13 | 9.69 | 7.10 |
| ln_en, trig reset after start falls (ns) | 1.22, 1.49 | 1.86, 2.21 | 0.89, 1.09 | 1.17, 1.43 | 0.89, 1.09 | 1.86, 2.21 |
| vmid while running (V) | 0.905 | 0.884 | 0.934 | 0.862 | 0.884 | 0.921 |
| vmid ripple with the 4 fC packets (mV) | 11.9 | 10.4 | 13.7 | 13.5 | 10.5 | 13.6 |
| vmid source resistance (kOhm) | 128 | 142 | 120 | 134 | 140 | 121 |
| Supply current, eleven pulses in 1 us (uA) | 5.33 | 3.87 | 7.89 | 4.89 | 7.36 | 4.30 |
| Supply current in pd (nA) | 0.91 | 0.06 | 63.1 | 32.0 | 63.1 | 0.06 |

A 3 ns start pulse lifts neither output by more than 0.07 mV, T1 after ten decisions and 1 us after pd equals the first T1, and vmid is back within 0.08 mV 1 us after pd falls. The previous chain, biased from the resistor alone, gave T1 of 5.94, 8.24 and 6.03 ns at typical, slow and fast on the same testbench, which moved by x1.39 from typical to slow while the FIA's decision moved by about x2.2.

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

The switch is a bootstrapped nfet_01v8_lvt (MSAMPLE, W 3 um, L 0.15 um). While en is high, a boost capacitor (CBOOST, cap_mim_m3_1 of 8 x 8 um, about 133 fF) sits between in and the gate of MSAMPLE, so the gate drive stays between 0.80 and 0.93 of vdd over the whole input range and every corner. The on-resistance then varies only through the body effect of MSAMPLE, and a small pfet_01v8 in parallel (MKEEP, W 1 um, gate on enb) flattens the top of the range. The switch adds under 3 fF to out while it holds, against 24 fF for the transmission gate it replaces.

In hold (en low), MCHARGE charges boost_top to vdd, MGROUND pulls boost_bottom to vss, and a stack of three nfets holds switch_gate at vss. When en rises, MPASS_ON pulls pass_gate down to boost_bottom and MPASS connects boost_top to switch_gate. As switch_gate rises, MCHARGE turns off and MINPUT lifts boost_bottom to in, which carries switch_gate to in plus that gate drive. MPASS_HOLD keeps pass_gate at boost_bottom once the input is too high for MPASS_ON to follow. When en falls, MPASS_OFF lifts pass_gate to vdd, which turns MPASS off, and the stack discharges switch_gate in about 1 ns.

| Device | Type | W / L (um) | Function and reason for the size |
| --- | --- | --- | --- |
| MSAMPLE | nfet_01v8_lvt | 3 / 0.15 | the switch, 0.38 kOhm at slow and 2.8 fF on out. A wider switch only adds charge injection. |
| MKEEP | pfet_01v8 | 1 / 0.15 | carries inputs above about 0.7 V when the boost is lost, and flattens the on-resistance near 1.5 V |
| CBOOST | cap_mim_m3_1 | 8 x 8 | boost capacitor, about ten times the load on switch_gate |
| MCHARGE | pfet_01v8, nwell on boost_top | 2 / 0.15 | recharges boost_top within the hold |
| MGROUND | nfet_01v8 | 0.42 / 1 | weak, so boost_bottom falls only after MSAMPLE is off |
| MINPUT | nfet_01v8 | 0.42 / 0.15 | connects boost_bottom to in, gate on switch_gate |
| MPASS | pfet_01v8, nwell on boost_top | 0.42 / 1 | long, so switch_gate rises over 1 to 2.5 ns and the hold edge draws little from boost_top |
| MPASS_ON | nfet_01v8 | 0.42 / 0.15 | pulls pass_gate to boost_bottom when en rises |
| MPASS_HOLD | nfet_01v8 | 0.42 / 0.15 | holds pass_gate at boost_bottom, gate on switch_gate |
| MPASS_OFF | pfet_01v8 | 0.42 / 0.35 | lifts pass_gate when en falls. L 0.35 keeps its leakage below that of MGROUND. |
| MDISCHARGE_TOP | nfet_01v8 | 1 / 0.15 | top of the discharge stack, gate on boost_top |
| MDISCHARGE_MID | nfet_01v8 | 1 / 0.15 | middle of the stack, gate at vdd |
| MDISCHARGE | nfet_01v8 | 0.42 / 0.15 | bottom of the stack, gate on enb, sets the fall of switch_gate |

The estimated wire loads are 10 fF on in, 3 fF on switch_gate, 4 fF on boost_top (the nwell of MCHARGE and MPASS and its route) and 3 fF on boost_bottom.

Note that switch_gate and boost_top rise above vdd while the switch tracks, to 2.93 V at slow, 3.07 V at typical and 3.10 V at fast. The gates of MSAMPLE, MINPUT, MPASS_HOLD and MDISCHARGE_TOP are therefore up to 3.1 V above their body (vss), although their gate-source and gate-drain voltages stay within vdd. The nwell of MCHARGE and MPASS is reverse biased against the substrate by as much.

The discharge stack has three devices because a single cascode with its gate at vdd cannot hold its source above vdd minus a threshold, so with switch_gate at 2.9 V its drain-source voltage exceeds 1.98 V at slow. With the top gate on boost_top, stack_upper follows switch_gate while tracking, and the drop is shared. The order of the edges also matters. switch_gate must turn MCHARGE off before boost_bottom rises, or boost_top stays at vdd and CBOOST discharges, which is why MINPUT takes its gate from switch_gate. At the hold edge, any current drawn from boost_top while MSAMPLE still conducts pulls boost_bottom, and through MINPUT the input, down, and the resulting error depends on the input. MPASS is long to keep that current small, and MGROUND is long so that boost_bottom falls only after MSAMPLE is off.

### Testbench

Run the testbench at one corner with

```
benches/blocks/tgate_tb.sh slow
```

The script netlists the schematic, selects the corner in benches/blocks/corners.lib, runs ngspice from benches/blocks and prints the figures. The corners are those of sign-off, with the passive corners applied, and the array capacitance on out follows the corner.

| Corner | Process | vdd (V) | Temperature (C) | Resistors and capacitors | Array on out (pF) |
| --- | --- | --- | --- | --- | --- |
| typical | tt | 1.8 | 27 | nominal | 2.3 |
| slow | ss | 1.62 | 0 | high | 2.9 |
| fast | ff | 1.98 | 70 | low | 1.8 |

The bench holds out 1 mV above and below an input that ramps from 0.3 to 1.5 V at 0.2 V/us while tracking, and takes the on-resistance from the difference of the two currents. It measures the capacitance on out by an ac analysis while holding. Five copies hold 0.3, 0.6, 0.9, 1.2 and 1.5 V through 200 Ohm, and the two end copies then see their input swap while they hold for 700 ns. A differential pair tracks a 312.5 kHz sine of 0.6 V peak a side with a 1 MHz clock and 1 ns edges. The 16 held samples (5 cycles) are fitted with an offset, the fundamental and the third harmonic, and the residual holds every harmonic. Two more pairs repeat the sine after an unbounded power-down (from the operating point with en high) and after a supply ramp with en high. The parameter skew delays enb behind en, as the logic's buffer does.

| Figure | Typical | Slow | Fast | Target |
| --- | --- | --- | --- | --- |
| On-resistance, lowest and highest over 0.3 to 1.5 V (kOhm) | 0.315, 0.330 | 0.350, 0.379 | 0.303, 0.327 | |
| On-resistance spread (kOhm) | 0.015 | 0.028 | 0.024 | at most 0.6 at slow |
| Tracking time constant, 200 Ohm and array included (ns) | 1.22 | 1.68 | 0.95 | under 39 at slow |
| Spread of the time constant (ns) | 0.034 | 0.082 | 0.043 | under 2 at slow |
| Gate drive at 0.3, 0.9 and 1.5 V (V) | 1.66, 1.61, 1.57 | 1.51, 1.47, 1.43 | 1.78, 1.68, 1.58 | |
| Rise of switch_gate from 0.9 to 2.1 V (ns) | 1.37 | 2.52 | 1.03 | |
| Capacitance on out while holding, out at 0.3, 0.9 and 1.5 V (fF) | 2.64, 2.40, 2.33 | 2.84, 2.58, 2.52 | 2.45, 2.20, 2.14 | about 25 at most |
| Hold step at 0.3, 0.6, 0.9, 1.2 and 1.5 V (mV) | -1.95, -2.02, -1.99, -1.93, -1.86 | -1.24, -1.30, -1.30, -1.26, -1.20 | -2.85, -2.89, -2.79, -2.65, -2.49 | no worse than before |
| Spread of the hold step over the inputs (mV) | 0.16 | 0.10 | 0.40 | small |
| Droop over 700 ns, held at 0.3 and 1.5 V (mV) | under 0.001 | under 0.001 | 0.003, 0.002 | under 0.2 at fast |
| Sampled sine, residual after offset and fundamental (mV rms) | 0.023 | 0.019 | 0.038 | |
| Sampled sine, third harmonic (dBc) | -91.4 | -93.1 | -87.4 | |
| Sampled sine, lag of the fundamental (ns) | 1.02 | 1.35 | 0.89 | |
| Sampled sine, error against the ideal, largest and rms (mV) | 2.39, 1.69 | 3.16, 2.25 | 2.16, 1.50 | |
| Power of both switches from vdd, and from en and enb (uW) | 0.134, 0.026 | 0.099, 0.016 | 0.165, 0.028 | about 3 with the clock buffers |
| Supply current of both switches held on (nA) | 0.020 | 0.016 | 0.036 | |
| switch_gate after an unbounded power-down, inputs 0.3 and 1.5 V (V) | 1.76, 1.76 | 1.48, 1.47 | 1.98, 1.98 | |
| First sample after an unbounded power-down, against steady clocking (mV) | 0.35 | 6.3 | 0.31 | |
| First sample after power-up with en high, against steady clocking (mV) | 468 | 569 | 317 | |
| Second sample after either (mV) | under 0.01 | under 0.01 | 0.021 | |
| Largest gate-source, gate-drain or drain-source voltage in the sine run (V) | 1.85 | 1.69 | 2.02 | 1.98 |

The sampled error against the ideal sine is almost all the lag of about 1 ns, a fixed delay that does not distort. With enb 0.3 ns behind en the residual is 0.029 mV at slow and 0.044 mV at fast.

The same testbench, with the drive, power-down and device-voltage sections removed, gave the following for the previous transmission gate (nfet_01v8_lvt 20 um with pfet_01v8 48 um).

| Figure | Previous, typical | Previous, slow | Previous, fast |
| --- | --- | --- | --- |
| On-resistance spread (kOhm) | 0.219 | 2.96 | 0.060 |
| Capacitance on out, out at 0.9 V (fF) | 23.9 | 25.7 | 22.2 |
| Hold step at 0.3 and 1.5 V (mV) | -6.24, +9.38 | -4.08, +7.04 | -8.84, +12.93 |
| Sampled sine, residual (mV rms) | 0.346 | 1.87 | 0.880 |
| Sampled sine, third harmonic (dBc) | -68.1 | -54.6 | -60.0 |

### Power-down and power-up

In a long power-down the boost capacitor slowly loses its charge, and the switch settles where its leakage currents balance. The operating point with en high shows that state. switch_gate then sits at or somewhat below vdd (1.47 V at slow), so MSAMPLE conducts as a plain nfet for the lower inputs and MKEEP takes the upper ones. The first sample after release is within 6.3 mV of steady clocking at slow, and the first hold recharges CBOOST.

When vdd ramps up with en high, CBOOST starts empty and boost_bottom rises with boost_top, so MPASS stays off and MSAMPLE does not conduct. Only MKEEP tracks, and the first sample is wrong by 317 to 569 mV. The first hold charges CBOOST, and every later sample is right. The wake bench of the whole ADC counts its first conversion one clock after release, after a hold has charged CBOOST.

### Device voltages

At typical and slow every gate-source, gate-drain and drain-source voltage stays under 1.98 V, although several exceed the slow corner's own 1.62 V by up to 75 mV during the clock edges. At fast the largest is 2.02 V, between switch_gate and boost_top (MCHARGE, MPASS and MDISCHARGE_TOP), with 2.01 V on MPASS_ON, MPASS_HOLD and MDISCHARGE_MID. These last under 1 ns at each rising en, when the edges of en and enb couple switch_gate about 30 mV below vss while boost_top is about 15 mV above vdd.

The two boost capacitors take 128 um2 of MIM. With the thirteen small devices and two nwells, each switch is estimated at about 200 um2, which leaves room for the delay generator in the 1,500 um2 budget. No layout has been drawn.

## Known gaps

- Only the process section was switched for the slow and fast runs of the capacitor array. The res and cap high and low sections were not applied there.
- The sampling switch testbench drives en and enb from ideal 1 ns ramps, not from the logic's clkinv_4 and clkbuf_4. The whole ADC runs with the bootstrapped switch in every whole-ADC bench, whose figures are in the README.
- The capacitor array testbench still loads top with 24 fF for the tgate, which now adds under 3 fF.
- At the fast corner the sampling switch exceeds 1.98 V by up to 45 mV for under 1 ns at each rising en.
- The delay generator's poly resistor is 1400 um long, which takes a large part of the 1500 um2 budget for the tgates and the delay generator together. A shorter resistor raises the bias current and the power.
- No mismatch runs were made on any of the three blocks.
