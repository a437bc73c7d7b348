# westfold-sar

westfold-sar is a 10-bit, 1 MS/s differential SAR ADC hard macro on SKY130 for a multi-channel wearable biopotential chip. It samples on the top plates of two split binary capacitor arrays through bootstrapped switches and converts in 11 asynchronous decisions, one of them redundant. Its comparator is a floating-inverter amplifier (FIA) with a latch that detects the noise-critical moment: a large residue fires the latch by itself in low-power mode, and only a small one pays for low-noise mode. A 5-bit capacitive trim on the FIA outputs cancels the comparator's offset. The SAR logic captures each decision in set-reset flags that the comparator sets directly, so no clock samples a decision. Supply is 1.62 to 1.98 V, temperature 0 to 70 C, and full scale is 2.4 Vpp differential around 0.9 V.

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
                                   ^ ln_en, trig                  |
                                +--------------+  start           | sw_p_*, sw_n_*
                                |  delay_gen   |<-----------------+--> cdac drivers (from vref)
                                +--------------+
```

## Results

The datasheet (doc/datasheet.md) gives the ports, the timing, every figure by corner, the offsets before and after trim, power by block and area.

The whole ADC is simulated with every block as transistors: the comparator, the arrays, the sampling switches and the delay generator from their schematics, and the logic as hd cell netlists with junction areas and wire loads. The comparator is also drawn in Magic and judged extracted on its own (signoff/comparator.toml), but its extracted netlist is not yet in the whole-ADC rows (see the open items). The SNDR comes from the behavioural model with parameters from block runs at each corner. "CI" is the sign-off run of `.ci/run` on a clean clone of the commit named below, with the bench named after the comma.

| Figure | Limit | Typical | Slow | Fast | Netlist | Run |
| --- | --- | --- | --- | --- | --- | --- |
| ENOB, -1 dBFS coherent sine, 16 conversions (bits) | at least 9.0 at typical, 8.5 at every corner | 10.023 | 10.738 | 7.167 | schematic | CI, convert |
| Power at 1 MS/s, VDD and VREF (uW) | at most 120 at typical | 33.80 | 27.41 | 45.61 | schematic | CI, convert |
| First conversion 1 us after power-down against settled (LSB) | at most 2 | 0 | 0 | 1 | schematic | CI, wake |
| Power-down current, clock running (uA) | at most 2 at fast | | | 0.648 | schematic | CI, sleep |
| Noiseless model against transistors, 4 segments (LSB rms) | at most 1 | 0.0, 0.5, 0.935, 0.612 | | | schematic | CI, agree |
| Decisions against their residue, +452 mV then -601 mV twice | none wrong | 0 (codes 709, 249, 249) | | | schematic | CI, capture |
| Preamplifier energy, 100 mV over 0.5 mV | at most 0.45 | 0.405 | 0.401 | 0.423 | schematic | CI, energy |
| Preamplifier energy, 100 mV over 0.5 mV | at most 0.45 | 0.520 | 0.768 | 0.537 | extracted | CI, comparator sign-off |
| Low-noise decision at 0.5 mV (ns) | 30 at slow (stretch) | 17.8 | 26.7 | 16.1 | schematic | CI, energy |
| Low-noise input noise at 70 C, estimate (mV rms) | at most 0.6 at slow | | 0.120 | | schematic | CI, noise |
| Low-noise offset before and after trim, worst of 16 samples, 0 and 70 C (mV) | at most 2 after | 7.66 before, 0.78 after | | | schematic | CI, trim |
| Low-power offset, worst of 16 samples, 0 and 70 C (mV) | at most 37.5 | 5.86, 7.03 | | | schematic | CI, trim |
| Model SNDR, worst over low-power offsets of +/-37.5 mV (dB) | at least 56, 59 stretch | 61.03 | 60.85 | 60.97 | model | CI, model |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | RTL and gates | CI, logic |
| Stock flow: violations, setup and hold slack at slow and fast (ns) | 0, at least 0 | 0, 0.613, 0.271 | | | routed logic | CI, flow |
| Comparator area (um2) | | 3375.5 | | | layout | CI, comparator sign-off |
| Sampling switch on-resistance spread, 0.3 to 1.5 V (kOhm) | 0.6 at slow (plan) | 0.015 | 0.028 | 0.024 | schematic | tgate bench |

The sign-off run of signoff/adc.toml ends SIGNOFF OPEN: every row is met except the ENOB at the fast corner, where one code lies 8 LSB off. The drawn comparator is DRC clean in both decks and matches its schematic, but extracted it misses the energy ratio, because its wiring adds about 200 fJ to every decision, so signoff/comparator.toml ends SIGNOFF OPEN too. All four planted faults are caught (the logic's redundancy weight, the array's unit count, the comparator's detection gates and the drawn latch gates). Every open row, with its best figure and the attempts, is listed in signoff/pending. The CI figures come from `.ci/run` on a clean clone of commit 46c26fa, with an empty HOME: it passed in 1,174 s on 8 cores, and both sign-off configurations ended SIGNOFF OPEN. A second clean-clone run on commit cf788b6, which moved the benches' bisection loops into one helper, printed the same figures in 1,178 s. Later commits change documents only.

The comparator's noise is an estimate from .noise at the FIA's mid-integration operating point, integrated over the low-noise integration time, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Getting started

You need the tools of this machine: ngspice, xschem, Magic, KLayout, Yosys with read_slang, Icarus Verilog, the SKY130 PDK under `PDK_ROOT`, Python 3 with pip, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending.

Build the netlists and convert a -1 dBFS sine at the typical corner, printing the 16 codes, ENOB and power (about 12 minutes of one core):

```
make typical
```

Run the measurement, model and logic tests (the command that CI runs):

```
make test
```

Both commands install the pinned Python packages of requirements.txt first. `make signoff` runs the whole sign-off, and `bash .ci/run` runs everything that CI does. On this machine's 8 cores the whole CI run took 1,174 s (20 minutes), most of it the 32 trim runs and the three 16-conversion sine transients; a machine with fewer cores will take proportionally longer.

## Blocks

| Block | Source | Notes |
| --- | --- | --- |
| tgate | xschem/tgate.sch | bootstrapped nfet_01v8_lvt 3 um on a 133 fF MIM boost capacitor, with a pfet_01v8 1 um in parallel (doc/blocks.md) |
| cdac | xschem/cdac.sch | 512 units of 1.35 um cap_mim_m3_1 a side, split halves, inverter drivers from vref (doc/blocks.md) |
| comparator | xschem/comparator.sch, layout/comparator.tcl | FIA, noise-critical-moment latch, 5-bit trim (doc/comparator.md), drawn in Magic (doc/comparator_layout.md) |
| delay_gen | xschem/delay_gen.sch | current-starved chain from a res_high_po bias, starved on the rising start edge only (doc/blocks.md) |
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

The sampling switches charge their boost capacitors in each hold phase, so the first conversion after power-up is not valid. The benches clock once before their first sample for this reason. After power-down the boost capacitors have leaked at most partly, and the first conversion one clock after release is within the wake row's limit.

## Open items

signoff/pending lists every row of the specification that is not met or not built yet, with its reason and best figure, and the project's own open items. The design failures met so far, with cause and fix, are in doc/failures, and doc/design_review.rst maps every review finding to the run that covers it.
