# westfold-sar datasheet

westfold-sar is a 10-bit, 1 MS/s differential SAR ADC hard macro on SKY130 for multi-channel wearable biopotential front ends. It samples the input on the top plates of two split binary capacitor arrays through bootstrapped switches and converts in 11 asynchronous decisions, one of them redundant. The comparator is a floating-inverter amplifier (FIA) with a latch that detects the noise-critical moment, so a large residue is decided early in low-power mode and only a small one runs on into low-noise mode. A 5-bit capacitive trim, set by pins, cancels the comparator's low-noise offset. The SAR logic is SystemVerilog, simulated as sky130_fd_sc_hd transistor netlists.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V; the comparator's FIA supply is tied to vdd inside the macro |
| vref | input | 1.2 V reference, the arrays' high level; its current counts in the power figure |
| vinp, vinn | analog input | 2.4·Ct/(Ct+Cp) Vpp differential full scale around 0.9 V, where Cp is the top plate's parasitic |
| clk | input | 1 MHz, 30% duty; high tracks, the falling edge holds the input and starts a conversion |
| pd | input | high powers down: no static current, logic held in reset, clock gated at the input; discard the conversion that starts within 1 us of pd falling, as its code is not valid |
| trim4 to trim0 | input | comparator offset trim, offset binary, code 16 in the middle |
| dout9 to dout0 | output | offset-binary code, mid-rise (512 for inputs from 0 to +1 LSB) |
| done | output | rises when dout is valid, falls at the next rising clk |

## Operation

While clk is high, the sampling switches connect the inputs to the top plates, every bottom plate sits at its start level and the comparator and logic are held in reset. When clk falls, the switches open and the first decision compares the held inputs directly. After each decision the logic moves the higher side down and the lower side up by the decision's weight, and the next decision starts once the settling delay has passed. Decisions 1 to 5 may fire by themselves in low-power mode; decisions 6 to 11 always run to the forced trigger in low-noise mode. A wrong decision among the first five is corrected by the redundancy when the input lay within its range (32, 16, 16, 16 and 16 LSB). The code is the sum of the output weights of the decisions that found vinp above vinn.

| Decision | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Output weight | 480 | 256 | 128 | 64 | 32 | 32 | 16 | 8 | 4 | 2 | 1 |

A 100 mV decision, self-fired in low-power mode, takes 3.6, 5.0 and 9.1 ns from the request to valid at fast, typical and slow, and a 0.5 mV one in low-noise mode 14.6, 17.3 and 29.1 ns (energy bench, extracted comparator, CI run of commit 78e5115). With the settling delay and the comparator's reset, the slowest conversion fits inside the 700 ns of clk low at the slow corner: the model bench's worst conversion there spends 292 ns in the comparator, and the convert bench at slow converts every sample. done rises at the end of the conversion together with the new dout, so sample dout at the next rising clk or later rather than on done's own edge.

The sampling switches charge their boost capacitors during each hold phase, so the first conversion after power-up is not valid: clock the macro once before the first sample. After power-down the bias of the delay generator and the boost charge come back within the first clock, and the first conversion 1 us after pd falls is within the wake row's limit. Discard the conversion that starts within 1 us of pd falling: its code is not valid.

No block has a feedback amplifier or a self-biased loop. The comparator is a clocked dynamic circuit, the delay generator's biases are poly resistors into diode-connected nfets and a replica stack of a diode-connected pfet over a diode-connected nfet, with no loop around any of them, the sampling switches are bootstrapped by switched capacitors, and the arrays are driven by inverters. No stability or start-up run therefore applies; the wake row shows the bias coming back after power-down.

The top-plate parasitic Cp is sampled with the input but takes no part in the array's moves, so every move reaches the comparator scaled by Ct/(Ct+Cp) and the conversion gain rises by (Ct+Cp)/Ct. The 64-conversion transistor run at typical reads its -1 dBFS tone at -0.763 dBFS, a gain error of +2.8% against the specification's 2.4 Vpp, so the full scale is 2.34 Vpp and Cp is about 2.8% of Ct at the sampled levels, within the 5% that keeps a -1 dBFS sine from clipping. Cp is not constant: the comparator's input pair, joined to vmid in reset, adds capacitance under a high top plate, and Cp rises from 58.6 fF at 0.9 V to 86.7 fF at 1.56 V at typical (agreement bench's gain runs, CI run of commit 78e5115). Codes near full scale therefore lie up to about 1 LSB further from mid-scale than a constant Cp gives, and the model follows the measured curve.

## Trim

The trim is set at typical process, 27 C and 1.8 V from shorted-input decisions, as a tester would read its codes: take the code from that search, never compute it from a measured offset and the step. On the schematic in its block testbench, each code moves the low-noise offset by about 0.895 mV (steps of 0.879 to 0.916 mV, monotonic) over a range of +14.32 to -13.41 mV (comparator trim sweep, `python3 comparator_trim.py` in benches/blocks). The drawn comparator's step in the macro is larger than the schematic's, and no project bench has measured it. It acts in low-noise mode only, so the low-power offset is the untrimmed one, and it must stay inside the 37.5 mV redundancy range.

## Performance

Every figure below was printed by the sign-off run of `.ci/run` on a clean clone of commit 78e5115, except where the last column names another run. "Extracted" means the drawn comparator's extracted netlist (capacitance only) with the other blocks as transistor-level schematics and the logic as hd cell netlists, "model" the behavioural model with parameters from block runs of the same netlists at the same corner. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, passives high) and fast (ff, 1.98 V, 70 C, passives low).

| Figure | Limit | Typical | Slow | Fast | From |
| --- | --- | --- | --- | --- | --- |
| ENOB, -1 dBFS coherent sine, 16 conversions, functional check (bits) | at least 9.0 at typical, 8.5 at every corner | 10.228 | 9.966 | 10.033 | extracted |
| SNDR, 64-conversion -1 dBFS sine on transistors (dB) | | 60.42 | | | extracted, `make spectrum` outside CI |
| SNDR, 4096-point -1 dBFS sine (dB) | at least 56, 59 stretch | 60.51 | 60.74 | 60.04 | model |
| Power at 1 MS/s, VDD and VREF (uW) | at most 120 at typical | 50.96 | 38.90 | 70.48 | extracted |
| First conversion 1 us after power-down against settled (LSB) | at most 2 | 0 | 0 | 0 | extracted |
| Power-down current, clock running (uA) | at most 2 at fast | | | 0.873 | extracted |
| Noiseless model against transistors, 32 samples in 4 segments (LSB rms) | at most 1 | 0.0, 0.612, 0.866, 0.5 | | | extracted and model |
| Preamplifier energy, 100 mV over 0.5 mV | at most 0.45 | 0.2284 | 0.2264 | 0.2305 | extracted |
| Preamplifier energy, 100 mV over 0.5 mV, comparator sign-off | at most 0.45 | 0.2275 | 0.2256 | 0.2327 | extracted |
| FIA energy of a decision at 100 mV and 0.5 mV, comparator sign-off (fJ) | | 238, 1047 | 149, 660 | 360, 1548 | extracted |
| 60 mV fires before ln_en by, comparator sign-off (ns); 25 mV does not fire before it | at least 1 | 2.30 | 4.35 | 1.62 | extracted |
| Low-noise decision at 0.5 mV (ns) | 30 at slow (stretch) | 17.3 | 29.1 | 14.6 | extracted |
| Low-noise input noise at 70 C, estimate from .noise (mV rms) | at most 0.6 at slow | | 0.104 | | extracted |

The 16-conversion ENOB is a functional check, not a dynamic figure. An ideal 10-bit quantiser gives 60.96 dB (9.83 bits) at -1 dBFS, and 16 samples read more whenever their few quantisation errors happen to be small, as at all three corners here. The dynamic figures are the model's 4096-point SNDR and the 64-conversion transistor run below.

The 64-conversion transistor run (`make spectrum`, outside CI, on commit 78e5115, about 20 minutes on 8 cores) converts 29 cycles of a -1 dBFS coherent sine at typical as eight parts of eight conversions side by side, each from reset with its sine shifted by the samples before it, with the whole ADC on transistors and the comparator extracted. It gives an SNDR of 60.42 dB (9.744 bits) and a mean power of 50.97 uW. The tone reads -0.763 dBFS, and the largest spur, -67.97 dBFS at 359.4 kHz, is the third harmonic aliased into bin 23. The model's 4096-point SNDR at typical is 60.51 dB, and an ideal 10-bit quantiser gives 60.96 dB, which the model reproduces without mismatch and noise (model unit tests).

![Transistor output spectrum, 64 conversions](plots/transistor_spectrum.png)

The noise is an estimate: ngspice has no periodic noise analysis, so the FIA is linearised at its mid-integration operating point with .noise and the noise density is integrated over the low-noise integration time.

## Offset and trim

Sixteen fixed-seed mismatch samples at typical, trimmed at 27 C and 1.8 V, re-measured at 0 and 70 C (CI, trim, extracted comparator):

| Offset, worst of 16 samples (mV) | 0 C | 70 C | Limit |
| --- | --- | --- | --- |
| Low-noise, before trim | 7.34 | 7.34 | |
| Low-noise, after trim | 0.78 | 1.09 | at most 2 |
| Low-power, before trim | 7.32 | 7.32 | |
| Low-power, after trim (untrimmed by design) | 7.32 | 7.32 | inside 37.5 |
| Self-trigger levels, smallest and largest magnitude | 39.6, 54.8 | 34.3, 48.9 | 25 to 60 |

The low-power offset is the middle of the two self-trigger levels, and it stays well inside the redundancy.

On the schematic in its block testbench, the trim weight rises by 7.8% at 1.62 V and falls by 6.7% at 1.98 V against 1.8 V, and moves by +2.3% and -2.2% at 0 and 70 C (comparator trim sweep). The drawn comparator's weight in the macro was not swept over supply or temperature; the measured bound is the trim bench's, 1.09 mV after trim at 70 C.

![Offset against trim code](plots/trim_offset.png)

## Power by block

| Block | Power at typical, 1 MS/s (uW) | From |
| --- | --- | --- |
| Comparator, FIA and latch | 28.0 (8.6 pJ from vdd_fia and 19.3 pJ from vdd a conversion) | comparator conversion testbench (`ngspice -b comparator_tb.sp` in benches/blocks) at typical with the extracted netlist of the comparator sign-off of commit 78e5115 in place of the schematic (16.8 on the schematic) |
| Delay generator with its bias | 9.6 (5.33 uA over eleven pulses in 1 us) | delay generator testbench (benches/blocks/delay_gen_tb.sh), schematic |
| Logic, array drivers, vref and sampling switches | 13.4 | the rest of the convert bench's 50.96 uW |
| Whole ADC | 50.96 | CI, convert, extracted comparator |

## Area

| Block | Area (um2) | From |
| --- | --- | --- |
| Comparator with its trim | 3,429.0 (30.9 x 110.97 um) | drawn, lvs check of the comparator sign-off |
| Both arrays with their drivers | about 20,000 | plan estimate, not drawn |
| Logic | about 6,000 | plan estimate; the stock flow places and routes it, but its die is not reported here |
| Sampling switches and delay generator | about 1,500 | plan estimate, not drawn |
| Total | about 31,000 | estimate |

![Comparator layout](comparator_layout.png)

## Plots

The plots are written by `python3 scripts/plot_datasheet.py build/signoff/adc/spec TRIM_SWEEP_LOG doc/plots` from a sign-off run's folder and the output of the comparator trim sweep (benches/blocks/comparator_trim.py). The ones here come from the CI run named above and from the trim sweep on the present schematic (0.879 to 0.916 mV a code, monotonic). The transistor spectrum is the plot that `make spectrum` writes into its run folder.

![Model output spectrum](plots/model_spectrum.png)

![Transistor codes of the convert bench](plots/convert_codes.png)

![Preamplifier energy against input](plots/energy_input.png)

## Open items

Every row of the specification is met at typical, slow and fast. The comparator's extracted power at 1 MS/s, 28.0 uW, is not lower than before its redesign (27.6 uW): the FIA's part fell, but the latch and control logic, with their wiring, take 19.3 pJ a conversion from vdd. The bootstrapped switch's gate reaches 2.02 V over its channel for under 1 ns at each rising en at fast, above the 1.98 V that its devices may see. The comparator's latch nodes are precharged to vdd and float during a decision, and the start and fire edges lift them above vdd, so the latch's n-channel devices and its first output stage see more than 1.98 V at 1.8 V and above; no bench of the project measures these nodes' voltage. The simulation cost and the CI time are above plan. signoff/pending lists the switch's device voltage, the comparator's power, the simulation cost and the CI time with their best figures and the attempts made.
