# westfold-sar datasheet

westfold-sar is a 10-bit, 1 MS/s differential SAR ADC hard macro on SKY130 for multi-channel wearable biopotential front ends. It samples the input on the top plates of two split binary capacitor arrays through bootstrapped switches and converts in 11 asynchronous decisions, one of them redundant. The comparator is a floating-inverter amplifier (FIA) with a latch that detects the noise-critical moment, so a large residue is decided early in low-power mode and only a small one runs on into low-noise mode. A 5-bit capacitive trim, set by pins, cancels the comparator's low-noise offset. The SAR logic is SystemVerilog, simulated as sky130_fd_sc_hd transistor netlists.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V; the comparator's FIA supply is tied to vdd inside the macro |
| vref | input | 1.2 V reference, the arrays' high level; its current counts in the power figure |
| vinp, vinn | analog input | 2.4·Ct/(Ct+Cp) Vpp differential full scale around 0.9 V, where Cp is the top plate's parasitic (about 2% of Ct) |
| clk | input | 1 MHz, 30% duty; high tracks, the falling edge holds the input and starts a conversion |
| pd | input | high powers down: no static current, logic held in reset, clock gated at the input |
| trim4 to trim0 | input | comparator offset trim, offset binary, code 16 in the middle |
| dout9 to dout0 | output | offset-binary code, mid-rise (512 for inputs from 0 to +1 LSB) |
| done | output | rises when dout is valid, falls at the next rising clk |

## Operation

While clk is high, the sampling switches connect the inputs to the top plates, every bottom plate sits at its start level and the comparator and logic are held in reset. When clk falls, the switches open and the first decision compares the held inputs directly. After each decision the logic moves the higher side down and the lower side up by the decision's weight, and the next decision starts once the settling delay has passed. Decisions 1 to 5 may fire by themselves in low-power mode; decisions 6 to 11 always run to the forced trigger in low-noise mode. A wrong decision among the first five is corrected by the redundancy when the input lay within its range (32, 16, 16, 16 and 16 LSB). The code is the sum of the output weights of the decisions that found vinp above vinn.

| Decision | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Output weight | 480 | 256 | 128 | 64 | 32 | 32 | 16 | 8 | 4 | 2 | 1 |

A low-power decision takes 2 to 7 ns and a low-noise one 16 to 26 ns, from typical and fast to slow (energy bench). With the settling delay and the comparator's reset, the slowest conversion fits inside the 700 ns of clk low at the slow corner. done rises at the end of the conversion together with the new dout, so sample dout at the next rising clk or later rather than on done's own edge.

The sampling switches charge their boost capacitors during each hold phase, so the first conversion after power-up is not valid: clock the macro once before the first sample. After power-down the bias of the delay generator and the boost charge come back within the first clock, and the first conversion 1 us after pd falls is within the wake row's limit.

No block has a feedback amplifier or a self-biased loop. The comparator is a clocked dynamic circuit, the delay generator's bias is a poly resistor into a diode-connected nfet with no loop around it, the sampling switches are bootstrapped by switched capacitors, and the arrays are driven by inverters. No stability or start-up run therefore applies; the wake row shows the bias coming back after power-down.

## Trim

The trim is set at typical process, 27 C and 1.8 V from shorted-input decisions, as a tester would read its codes, and each code moves the low-noise offset by about 0.97 mV over a range of about +15.5 to -14.5 mV (comparator trim sweep). It acts in low-noise mode only, so the low-power offset is the untrimmed one, and it must stay inside the 37.5 mV redundancy range.

## Performance

Every figure below was printed by the sign-off run of `.ci/run` on a clean clone of commit 46c26fa, except where the last column names another run. "Schematic" means the transistor-level schematics with the logic as hd cell netlists, "extracted" the drawn comparator's extracted netlist (capacitance only), "model" the behavioural model with parameters from schematic block runs at the same corner. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, passives high) and fast (ff, 1.98 V, 70 C, passives low).

| Figure | Limit | Typical | Slow | Fast | From |
| --- | --- | --- | --- | --- | --- |
| ENOB, -1 dBFS coherent sine, 16 conversions (bits) | at least 9.0 at typical, 8.5 at every corner | 10.023 | 10.738 | 7.167 (unmet) | schematic |
| SNDR, 4096-point -1 dBFS sine (dB) | at least 56, 59 stretch | 61.03 | 60.85 | 60.97 | model |
| Power at 1 MS/s, VDD and VREF (uW) | at most 120 at typical | 33.8 | 27.4 | 45.6 | schematic |
| First conversion 1 us after power-down against settled (LSB) | at most 2 | 0 | 0 | 1 | schematic |
| Power-down current, clock running (uA) | at most 2 at fast | | | 0.648 | schematic |
| Noiseless model against transistors, 32 samples in 4 segments (LSB rms) | at most 1 | 0.0, 0.5, 0.935, 0.612 | | | schematic and model |
| Preamplifier energy, 100 mV over 0.5 mV | at most 0.45 | 0.405 | 0.401 | 0.423 | schematic |
| Preamplifier energy, 100 mV over 0.5 mV | at most 0.45 | 0.520 (unmet) | 0.768 (unmet) | 0.537 (unmet) | extracted |
| Low-noise decision at 0.5 mV (ns) | 30 at slow (stretch) | 17.8 | 26.7 | 16.1 | schematic |
| Low-noise input noise at 70 C, estimate from .noise (mV rms) | at most 0.6 at slow | | 0.120 | | schematic |

The noise is an estimate: ngspice has no periodic noise analysis, so the FIA is linearised at its mid-integration operating point with .noise and the noise density is integrated over the low-noise integration time.

## Offset and trim

Sixteen fixed-seed mismatch samples at typical, trimmed at 27 C and 1.8 V, re-measured at 0 and 70 C (CI, trim, schematic):

| Offset, worst of 16 samples (mV) | 0 C | 70 C | Limit |
| --- | --- | --- | --- |
| Low-noise, before trim | 7.66 | 7.66 | |
| Low-noise, after trim | 0.78 | 0.78 | at most 2 |
| Low-power, before trim | 5.86 | 7.03 | |
| Low-power, after trim (untrimmed by design) | 5.86 | 7.03 | inside 37.5 |

The trim weight rises by 9.9% at 1.62 V against 1.8 V (comparator trim sweep, schematic with the earlier single latch tail), so the largest correction of 7.66 mV drifts by 0.76 mV over supply, and with half a step the trimmed offset stays within 1.24 mV.

![Offset against trim code](plots/trim_offset.png)

## Power by block

| Block | Power at typical, 1 MS/s (uW) | From |
| --- | --- | --- |
| Comparator, FIA and latch | 16.0 | comparator conversion testbench, schematic with estimated wire loads |
| Delay generator with its bias | 4.7 | delay generator testbench, schematic |
| Logic, array drivers, vref and sampling switches | 13.1 | the rest of the convert bench's 33.8 uW |
| Whole ADC | 33.8 | CI, convert |

## Area

| Block | Area (um2) | From |
| --- | --- | --- |
| Comparator with its trim | 3,375.5 (30.9 x 109.2 um) | drawn, lvs check of the comparator sign-off |
| Both arrays with their drivers | about 20,000 | plan estimate, not drawn |
| Logic | about 6,000 | plan estimate; the stock flow places and routes it, but its die is not reported here |
| Sampling switches and delay generator | about 1,500 | plan estimate, not drawn |
| Total | about 31,000 | estimate |

![Comparator layout](comparator_layout.png)

## Plots

The plots are written by `python3 scripts/plot_datasheet.py build/signoff/adc/spec TRIM_SWEEP_LOG doc/plots` from a sign-off run's folder and the output of the comparator trim sweep (benches/blocks/comparator_trim.py). The ones here come from the CI run named above and from a trim sweep on the schematic with the earlier single latch tail.

![Model output spectrum](plots/model_spectrum.png)

![Transistor codes of the convert bench](plots/convert_codes.png)

![Preamplifier energy against input](plots/energy_input.png)

## Open items

The fast corner's ENOB, the drawn comparator's energy ratio, the extracted comparator in the whole ADC and the self-trigger level at the slow corner are not met. signoff/pending lists them with their best figures and the attempts made, together with the project's other open items.
