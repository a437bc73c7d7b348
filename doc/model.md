# Behavioural model

The model converts a long record that no transistor run could afford, with its parameters taken from short block runs at the same corner. Its code is in model/: adc.py holds the conversion (sampling, array, comparator and decode), corner.py holds the parameters of one corner and the sine record, and netlist.py reads the arrays' unit capacitors from the netlist and the kit. The model bench (benches/model.py) makes the block runs, converts a 4096-point coherent sine of -1 dBFS at 1 MS/s and prints the SNDR that the specification's rows sndr and sndr_stretch judge.

## Equations

Each input tracks its top plate through the sampling switch and the 200 Ohm source of the testbench. At the falling clock edge the held voltage lags the input by one time constant and carries the kT/C noise of the whole top node:

    v_held = v - (R_source + R_on(v)) * (C_t + C_p) * dv/dt + n,   n ~ N(0, sqrt(k T / (C_t + C_p)))

R_on(v) is interpolated between the measured levels, so its spread over the swing distorts and its mean only delays. Settling is taken as complete, because the time constant is about 1.3 ns against 300 ns of tracking.

Every unit of both arrays is drawn on its own with a fixed seed:

    C_unit = C_u * (1 + sigma_u * z),   sigma_u = A_mim / sqrt(w_c * l_c),   w_c = W + dw,  l_c = L + dw

A_mim is sw_mm_cmim (4.7e-3 um) in the kit's models_global.spice, and the form of sigma_u is the one that sky130_fd_pr__cap_mim_m3_1 uses in models_capacitors.spice (libs.tech/combined/continuous). C_u and dw come from the kit's parameters_cap file of the corner. C_t is the sum of all drawn units (the dummy included) and C_p(v) is everything else on the top plate: the sampling switch's junctions, the wiring and the comparator's input. A move of a group of capacitance C_g by vref takes C_g * vref of charge off the top node, whose charge as a function of its level v is

    Q(v) = C_t * v + integral of C_p(u) du from 0.9 V to v

so the new level v' solves Q(v') = Q(v) - C_g * vref. With a constant C_p this is the familiar step

    dV = C_g * vref / (C_t + C_p)

and the input full scale is 2.4 * C_t / (C_t + C_p) Vpp. C_p is not constant: above about 1.1 V the comparator's lvt input pair, whose drains and sources are joined to vmid in reset, begins to form a channel, and the top plate's parasitic rises from about 58.5 fF at 0.9 V to about 87 fF at 1.56 V at typical (agreement bench, gain runs). A plate sampled near the top of the range therefore holds more charge than a constant C_p would give it, and the codes near full scale lie up to about 1 LSB further from mid-scale. The model follows C_p(v) between the measured levels and holds it constant beyond them.

In decisions 1 to 5 the comparator sees s = r + V_lp + n_lp for a residue r. It fires by itself upward when s > V_high and downward when s < -V_low. Otherwise, and in decisions 6 to 11 always, it decides low-noise at the forced trigger:

    d = 1 if r + V_ln + n_ln > 0, else 0

The code is the sum of the output weights of the decisions that found vinp above vinn, as in the plan. A conversion's comparator time is the number of low-noise decisions times t_ln plus the rest times t_lp.

## Parameters

The bench measures every parameter at its corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and writes them to parameters.json in its run folder.

| Parameter | Source |
| --- | --- |
| Unit counts, C_u, sigma_u | the cdac netlist and the kit's corner files |
| C_p(v) | step of move 3 (32 units) in block runs of both tgates, both arrays, the comparator and the delay generator, each tracking one level from 0.40 to 1.60 V in 0.15 V steps, taken at the middle of its step (the agreement bench's gain deck) |
| R_on(v) | tracking tgate at 0.3 to 1.5 V in 0.2 V steps, 1 mV across it, reltol 1e-5 |
| n_ln | .noise at the FIA's mid-integration point, integrated from ln_en to trig (the noise deck) |
| n_lp | the same deck held halfway to ln_en with ln_en low, integrated from start to ln_en |
| V_ln | trim code searched at 27 C on the front end (the trim bench's search), then the flip point at the corner's temperature |
| V_lp, V_high, V_low | the inputs beyond which the latch fires upward and downward by itself with lp_en high, each found by 11 bisections over +/-600 mV |
| t_ln, t_lp | request to valid, low-noise 0.5 mV past the flip point, low-power 5 mV past the firing edge |

The offsets add to the input. When the latch fires both ways, V_lp is minus the mean of the two edges and V_high = V_low is half their distance. When it fires one way only, the missing level is infinite and V_lp is zero, unless the remaining edge lies on the wrong side of zero.

The design review asks that a low-power offset anywhere inside the 37.5 mV redundancy range cost no SNDR. The bench therefore converts the sine with V_lp at -37.5 to +37.5 mV in 12.5 mV steps and at its measured value, keeps the measured trigger levels, and prints the worst SNDR as sndr_db. Arrays, sampling noise and comparator noise come from their own fixed-seed generators, so the sweep changes nothing else.

## Results

Run from the repository root, one corner at a time:

```
signoff sim signoff/adc.toml model --corner typical -j 1 --out /tmp/model_typ
```

A corner takes about two minutes of one core (2 min 11 s at slow), almost all of it in the front-end runs of the trim search, the offset and the firing edges. With the comparator as drawn now (reservoir connected after the reset) and the top plate's parasitic followed over its swing, the clean-clone CI run of commit 78e5115 printed an SNDR of 60.51, 60.74 and 60.04 dB at typical, slow and fast (worst of the low-power offset sweep), firing edges of +43.7 and -45.4 mV at typical, +48.9 and -49.5 mV at slow and +42.5 and -44.2 mV at fast, trim code 15 at every corner, and a worst conversion of 168, 292 and 140 ns in the comparator. The parasitic read 58.6 fF at 0.9 V and 86.7 fF at 1.56 V at typical. With the comparator of commit c38a5f2 at typical, the bench gave 60.98 dB with the parasitic held at its 0.9 V value (CI run of that commit) and 60.54 dB with the curve (`signoff sim` on the working tree that became commit 1b12652), so the rising parasitic costs about 0.4 dB. Earlier runs: With the comparator's schematic, the CI run of commit 46c26fa printed an SNDR of 61.03, 60.85 and 60.97 dB at typical, slow and fast, and at typical firing edges of +31.3 and -31.9 mV, trim code 16 and noise estimates of 0.111 mV (low-noise) and 0.093 mV (low-power). With the extracted comparator, the CI run of commit 3945d2b printed 60.98, 60.95 and 61.10 dB, and at typical a firing edge of 112 mV, trim code 15 and noise estimates of 0.100 and 0.084 mV; at slow the latch fired by itself on one side only, at 212 mV, and the worst conversion spent 532 ns in the comparator. The table below was printed by the same command at each corner on commit 00f00a0, with the first-cut comparator and schematic netlists.

| Figure | Typical | Slow | Fast |
| --- | --- | --- | --- |
| SNDR, worst of the low-power offset sweep (dB) | 60.827 | 60.835 | 60.956 |
| SNDR at the measured low-power offset (dB) | 60.831 | 60.871 | 60.991 |
| C_t (fF), C_p (% of C_t) | 2304, 1.68 | 2905, 1.33 | 1799, 2.14 |
| sigma_u (%) | 0.313 | 0.295 | 0.335 |
| R_on over 0.3 to 1.5 V (Ohm) | 315 to 331 | 351 to 381 | 303 to 321 |
| n_ln, n_lp (mV rms, estimate) | 0.107, 0.125 | 0.124, 0.133 | 0.109, 0.134 |
| Trim code, V_ln after trim (mV) | 16, -0.16 | 17, 1.41 | 29, 7.97 |
| Firing edges, upward and downward (mV) | +96.4, -60.6 | none, -75.9 | +67.7, -58.9 |
| V_lp, V_high, V_low (mV) | -17.9, 78.5, 78.5 | 0, none, 75.9 | -4.4, 63.3, 63.3 |
| t_ln, t_lp (ns) | 16.2, 5.7 | 38.5, 7.3 | 14.7, 4.6 |
| Low-noise decisions a conversion, mean | 7.95 | 9.52 | 7.68 |
| Comparator time of the slowest conversion (ns) | 157 | 424 | 142 |

The sweep moves SNDR by under 0.05 dB at every corner, because the measured trigger levels lie above 37.5 mV, so no low-power decision fires the wrong way. At the slow corner the latch never fires upward by itself, and those decisions run to the forced trigger. Its slowest conversion spends 424 ns in the comparator alone, which leaves about 25 ns a decision for the DAC and the logic within the 700 ns of clock low. At the fast corner the code found at 27 C leaves 8 mV of low-noise offset at 70 C. That offset only shifts the codes, so it does not show in SNDR.

The figures do not include the hold step of the sampling switch, the DAC and logic time of a conversion, or a conversion cut short by the rising clock. The noise figures are estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Planted fault

tests/faults/array_unit_slip.patch gives group B8 of the array one unit instead of two. The [[fault]] entry in signoff/adc.toml rebuilds the netlists and runs the sndr row, which then fails at every corner. `signoff run signoff/adc.toml --only faults -j 2`, run on the circuits and benches of commit 00f00a0, gave 50.45 to 50.53 dB at the three corners under the fault and passed its faults check.
