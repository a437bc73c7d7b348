# westfold-sar

westfold-sar is a 10-bit, 1 MS/s differential SAR ADC hard macro on SKY130 for a multi-channel wearable biopotential chip. It samples on the top plates of two split binary capacitor arrays through bootstrapped switches and converts in 11 asynchronous decisions, one of them redundant. Its comparator is a floating-inverter amplifier (FIA) with a latch that detects the noise-critical moment: a large residue fires the latch by itself in low-power mode and opens the FIA's reservoirs at once, and only a small one pays for low-noise mode. In reset the FIA's nodes are joined to each other rather than pulled to the rails, so a decision costs only what its reservoirs delivered. A 5-bit capacitive trim on the FIA outputs cancels the comparator's offset. The SAR logic captures each decision in set-reset flags that the comparator sets directly, so no clock samples a decision. Supply is 1.62 to 1.98 V, temperature 0 to 70 C, and full scale is 2.4 Vpp differential around 0.9 V.

Every analog block is a transistor-level xschem schematic, the SAR logic runs as sky130_fd_sc_hd transistor netlists with junction areas and wire loads, and only the comparator is drawn (doc/comparator_layout.md).

```
            clk   pd   trim[4:0]                           dout[9:0]  done
             |     |      |                                    ^        ^
vinp --[tgate]--+-- top_p --+                                  |        |
                |  cdac_p   |   +--------------+  outp, outn  +-----------+
                |           +-->|  comparator  |-- valid ---->| sar_logic |
                |  cdac_n   +-->| FIA + latch  |<-- lp_en ----| (hd cells)|
vinn --[tgate]--+-- top_n --+   | + 5-bit trim |<-- start ----|           |
                                +--------------+              +-----------+
                                   ^ ln_en, trig, vmid            |
                                +--------------+  start           | sw_p_*, sw_n_*
                                |  delay_gen   |<-----------------+--> cdac drivers (from vref)
                                +--------------+
```

## Results

The datasheet (doc/datasheet.md) gives the ports, the timing, every figure by corner, the offsets before and after trim, power by block and area.

The whole ADC is simulated with every block as transistors: the comparator from its drawing (Magic's extraction, capacitance only), the arrays, the sampling switches and the delay generator from their schematics, and the logic as hd cell netlists with junction areas and wire loads. The drawn comparator is also judged on its own (signoff/comparator.toml). The SNDR comes from the behavioural model with parameters from block runs of the same netlists at each corner. "CI" is the sign-off run of `.ci/run` on a clean clone of commit 4290b80, with the bench named after the comma; the run on commit 78e5115, before the energy_decisions row was added, printed the same figures.

| Figure | Limit | Typical | Slow | Fast | Netlist | Run |
| --- | --- | --- | --- | --- | --- | --- |
| ENOB, -1 dBFS coherent sine, 16 conversions, functional check (bits) | at least 9.0 at typical, 8.5 at every corner | 10.228 | 9.966 | 10.033 | extracted comparator | CI, convert |
| SNDR and ENOB, -1 dBFS coherent sine, 64 conversions (dB, bits) | | 60.42 dB, 9.744 bits | | | extracted comparator | make spectrum, outside CI |
| Power at 1 MS/s, VDD and VREF (uW) | at most 120 at typical | 50.96 | 38.90 | 70.48 | extracted comparator | CI, convert |
| First conversion 1 us after power-down against settled (LSB) | at most 2 | 0 | 0 | 0 | extracted comparator | CI, wake |
| Power-down current, clock running (uA) | at most 2 at fast | | | 0.873 | extracted comparator | CI, sleep |
| Noiseless model against transistors, 4 segments (LSB rms) | at most 1 | 0.0, 0.612, 0.866, 0.5 | | | extracted comparator | CI, agree |
| Decisions against their residue, +452 mV then -601 mV, and -601 mV twice | none wrong | 0 (codes 710, 248; 248, 248) | | | extracted comparator | CI, capture |
| Comparator decisions in the energy bench that go the way of their input (of 6) | all | 6 | 6 | 6 | extracted comparator | CI, energy |
| Preamplifier energy, 100 mV over 0.5 mV | at most 0.45 | 0.2284 | 0.2264 | 0.2305 | extracted comparator | CI, energy |
| Preamplifier energy, 100 mV over 0.5 mV, comparator alone | at most 0.45 | 0.2275 | 0.2256 | 0.2327 | extracted | CI, comparator sign-off |
| FIA energy of a decision at 100 mV and 0.5 mV (fJ) | | 238, 1047 | 149, 660 | 360, 1548 | extracted | CI, comparator sign-off |
| Self-trigger: 60 mV fires before ln_en by (ns), 25 mV does not fire before it | at least 1 | 2.30, yes | 4.35, yes | 1.62, yes | extracted | CI, comparator sign-off |
| Low-noise decision at 0.5 mV (ns) | 30 at slow (stretch) | 17.3 | 29.1 | 14.6 | extracted comparator | CI, energy |
| Low-noise input noise at 70 C, estimate (mV rms) | at most 0.6 at slow | | 0.104 | | extracted comparator | CI, noise |
| Low-noise offset before and after trim, worst of 16 samples, 0 and 70 C (mV) | at most 2 after | 7.34 before, 1.09 after | | | extracted comparator | CI, trim |
| Low-power offset, worst of 16 samples, 0 and 70 C (mV) | inside 37.5 | 7.32, 7.32 | | | extracted comparator | CI, trim |
| Self-trigger levels of the 16 samples, 0 and 70 C (mV) | 25 to 60 | 34.3 to 54.8 | | | extracted comparator | CI, trim |
| Model SNDR, worst over low-power offsets of +/-37.5 mV (dB) | at least 56, 59 stretch | 60.51 | 60.74 | 60.04 | model | CI, model |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | RTL and gates | CI, logic |
| Stock flow: violations, setup and hold slack at slow and fast (ns) | 0, at least 0 | 0, 0.613, 0.271 | | | routed logic | CI, flow |
| Comparator area (um2) | | 3,429.0 | | | layout | CI, comparator sign-off |
| Sampling switch on-resistance spread, 0.3 to 1.5 V (kOhm) | 0.6 at slow (plan) | 0.015 | 0.028 | 0.024 | schematic | tgate bench |

Both sign-off configurations end SIGNOFF PASS: signoff/adc.toml meets every row at every corner, and the drawn comparator is DRC clean in both decks, matches its schematic and meets its energy and self-trigger rows at typical, slow and fast (signoff/comparator.toml). All five planted faults are caught: the logic's redundancy weight, the array's unit count, the comparator's crossed forced pair (row energy_decisions) and detection gate (row energy_ratio), and the drawn latch gates. At the three crossing corners the energy ratio and the self-trigger window hold as well (crossing corners document). The project's own open items are the bootstrapped switch's device voltage at fast, the simulation cost and the CI time, listed with their best figures and attempts in signoff/pending. The comparator's latch nodes are precharged to vdd and float during a decision, and the start and fire edges lift them above vdd, so the latch's n-channel devices and its first output stage see more than 1.98 V at 1.8 V and above. The CI figures come from `.ci/run` on a clean clone of commit 4290b80, with an empty HOME: CI run took 2280 s on 8 cores, and both configurations ended SIGNOFF PASS. Later commits change documents, signoff/pending and text notes in the comparator schematic only; its netlist is unchanged.

Every whole-ADC deck sets `.option chgtol=3e-16`, because the default charge tolerance of ngspice's error control lies above the 3 to 6 fC that a logic net or a latch node moves, and latches then switched inside one accepted time step (design failure note on the charge tolerance). With it the capture deck gave the same decisions at 0.5, 1 and 2 ns caps, and under SPARSE and with device bypass off in runs at the neighbouring tolerances of 1e-16 and 1e-15 (simulation-cost note).

The 16-conversion ENOB checks function, not dynamic performance. An ideal 10-bit quantiser gives 60.96 dB (9.83 bits) at -1 dBFS, and 16 samples read more whenever their few quantisation errors happen to be small, as at all three corners here. The dynamic figures are the model's 4096-point SNDR and the 64-conversion transistor run. `make spectrum` converts 64 samples of a -1 dBFS coherent sine (29 cycles) at typical on transistors with the extracted comparator, as eight parts side by side, outside CI (about 20 minutes on 8 cores). On commit 78e5115 it gave an SNDR of 60.42 dB (9.744 bits), the tone at -0.763 dBFS and the largest spur, the third harmonic aliased to 359.4 kHz, at -67.97 dBFS; the model gives 60.51 dB at typical for its 4096-point record. The plot is in the datasheet.

The comparator's noise is an estimate from .noise at the FIA's mid-integration operating point, integrated over the low-noise integration time, because ngspice has no periodic noise analysis and its devices are silent in transient.

The top plate's parasitic rises from 58.6 fF at 0.9 V to 86.7 fF at 1.56 V at typical, because the comparator's lvt input pair, joined to vmid in reset, begins to conduct under a high top plate. Codes near full scale therefore lie up to about 1 LSB further from mid-scale, and the model follows the measured curve (model document).

## Getting started

You need the tools of this machine: ngspice, xschem, Magic, KLayout, Yosys with read_slang, Icarus Verilog, the SKY130 PDK under `PDK_ROOT`, Python 3 with pip, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending.

Build the netlists and convert a -1 dBFS sine at the typical corner, printing the 16 codes, ENOB and power (about 11 minutes on two cores, the two halves of the sine side by side):

```
make typical
```

Run the measurement, model and logic tests (the command that CI runs):

```
make test
```

Both commands install the pinned Python packages of requirements.txt first. `make signoff` runs the whole sign-off, and `bash .ci/run` runs everything that CI does. On this machine's 8 cores the whole CI run took 2,280 s (38 minutes), most of it the whole-ADC transients (the two halves of the sine at each corner, four agreement segments and the wake runs) and the 32 trim runs; a machine with fewer cores will take proportionally longer.

## Blocks

| Block | Source | Notes |
| --- | --- | --- |
| tgate | xschem/tgate.sch | bootstrapped nfet_01v8_lvt 3 um on a 133 fF MIM boost capacitor, with a pfet_01v8 1 um in parallel (doc/blocks.md) |
| cdac | xschem/cdac.sch | 512 units of 1.35 um cap_mim_m3_1 a side, split halves, inverter drivers from vref (doc/blocks.md) |
| comparator | xschem/comparator.sch, layout/comparator.tcl | FIA with a joined reset, noise-critical-moment latch that quenches the FIA as it fires, 5-bit trim (doc/comparator.md), drawn in Magic (doc/comparator_layout.md) |
| delay_gen | xschem/delay_gen.sch | current-starved chain, starved on the rising start edge only; the low-power window from a replica of the FIA's stack, the low-noise window from a res_high_po bias, and vmid, a 0.9 V tap for the comparator (doc/blocks.md) |
| sar_logic | rtl/sar_logic.sv, rtl/sar_delay.sv | set-reset decision flags, arming latches, settling delay, redundancy decode and output register, 128 hd cells built by `make logic` (doc/logic.md) |
| westfold_sar | spice/westfold_sar.spice | the top, with vdd_fia tied to vdd |

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 1.2 V reference, the arrays' high level |
| vinp, vinn | analog input | 2.4·Ct/(Ct+Cp) Vpp differential full scale around 0.9 V |
| clk | input | 1 MHz, 30% duty; high tracks, the falling edge starts a conversion |
| pd | input | high powers down: logic in reset, clock gated, sampling switches held on, no bias current |
| trim4 to trim0 | input | comparator offset trim, offset binary, 16 in the middle |
| dout9 to dout0 | output | offset-binary code, mid-rise, updated when done rises |
| done | output | rises when dout is valid, falls at the next rising clk |

The sampling switches charge their boost capacitors in each hold phase, so the first conversion after power-up is not valid. The benches clock once before their first sample for this reason. After power-down the boost capacitors have leaked at most partly, and the first conversion one clock after release is within the wake row's limit. Discard the conversion that starts within 1 us of pd falling: its code is not valid.

## Open items

signoff/pending lists every row of the specification that is not met or not built yet, with its reason and best figure, and the project's own open items. The design failures met so far, with cause and fix, are in doc/failures, and doc/design_review.rst maps every review finding to the run that covers it.
