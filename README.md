# westfold-sar

westfold-sar is a 10-bit, 1 MS/s differential SAR ADC hard macro on SKY130 for a multi-channel wearable biopotential chip. It samples on the top plates of two split binary capacitor arrays and converts in 11 asynchronous decisions, one of them redundant. Its comparator is a floating-inverter amplifier (FIA) with a latch that detects the noise-critical moment: a large residue fires the latch by itself in low-power mode, and only a small one pays for low-noise mode. A 5-bit capacitive trim on the FIA outputs cancels the comparator's offset. Supply is 1.62 to 1.98 V, temperature 0 to 70 C, and full scale is 2.4 Vpp differential around 0.9 V.

This is the first cut: every analog block is on transistors as a schematic, the SAR logic runs as sky130_fd_sc_hd transistor netlists, and nothing is drawn yet.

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

Every figure below comes from the schematic netlists (no layout yet) at the corner named, from the run named in the last column. "CI" is the whole sign-off run of `.ci/run` on a clean clone, bench named after the comma; "comparator trim sweep" is benches/blocks/comparator_trim.py.

| Figure | Limit | Typical | Slow | Fast | Run |
| --- | --- | --- | --- | --- | --- |
| ENOB, -1 dBFS coherent sine, 16 conversions (bits) | at least 9.0 at typical, 8.5 at every corner | 1.72 | 2.32 | 4.06 | CI, convert |
| Power at 1 MS/s, VDD and VREF (uW) | at most 120 at typical | 39.7 | 33.5 | 80.5 | CI, convert |
| First conversion 1 us after power-down against settled (LSB) | at most 2 | 125 | 0 | 38 | CI, wake |
| Power-down current, clock running (uA) | at most 2 at fast | | | 0.56 | CI, sleep |
| Noiseless model against transistors, 4 segments (LSB rms) | at most 1 | 89.6 to 322.9 | | | CI, agree |
| Preamplifier energy, 100 mV over 0.5 mV | at most 0.45 | 0.242 | 0.248 | 0.234 | CI, energy |
| Low-noise decision at 0.5 mV (ns) | 30 at slow (stretch) | 16.7 | 35.3 | 15.7 | CI, energy |
| Low-noise input noise at 70 C, estimate (mV rms) | at most 0.6 at slow | | 0.129 | | CI, noise |
| Low-noise offset after trim, worst of 15 of 16 samples, 0 and 70 C (mV) | at most 2 | 2.38, 2.15 | | | CI, trim |
| Low-power offset, worst of 15 of 16 samples, 0 and 70 C (mV) | at most 37.5 | 57.4, 43.4 | | | CI, trim |
| Trim step at 27 C (mV a code) | 1.0 or less (plan) | 0.997 | | | comparator trim sweep |
| Model SNDR (dB) | at least 56 | not built | | | |

The sign-off run ends SIGNOFF OPEN: the ADC converts, but the SAR logic loses the capture of a decision in many conversions, so the main function, the wake-up error and the agreement with the model are far from their limits. One cause is a setup race of the decision flags; its fix works on the logic alone but leaves, in the whole ADC, a second fault that depends on the previous sample, so it is not in the product yet. Both are described in the design failure note on the flag setup race (doc/failures). Sample 10 of the trim run has an offset beyond the trim range, and the low-power offset of the worst samples exceeds the redundancy range. The noise, energy, power and power-down rows are met.

The comparator's noise is an estimate from .noise at the FIA's mid-integration operating point, integrated over the low-noise integration time, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Getting started

You need the tools of this machine: ngspice, xschem, Yosys with read_slang, Icarus Verilog, the SKY130 PDK under `PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the list in signoff/pending. Install the Python packages first:

```
python3 -m pip install -r requirements.txt
```

Build the netlists and convert a -1 dBFS sine at the typical corner, printing the 16 codes, ENOB and power:

```
make typical
```

Run the measurement, model and logic tests (the command that CI runs):

```
make test
```

`make signoff` runs the whole sign-off, and `bash .ci/run` runs everything that CI does. On this machine's 8 cores the whole CI run took 3,286 s (55 minutes), most of it the three 17-conversion sine transients of about 50 minutes each; a machine with fewer cores will take proportionally longer.

## Blocks

| Block | Source | Notes |
| --- | --- | --- |
| tgate | xschem/tgate.sch | bootstrapped nfet_01v8_lvt 3 um on a 133 fF MIM boost capacitor, with a pfet_01v8 1 um in parallel (doc/blocks.md) |
| cdac | xschem/cdac.sch | 512 units of 1.35 um cap_mim_m3_1 a side, split halves, inverter drivers from vref |
| comparator | xschem/comparator.sch | FIA, sense-node self-trigger, forced StrongARM latch, 5-bit trim (doc/comparator.md) |
| delay_gen | xschem/delay_gen.sch | current-starved chain from a res_high_po bias, starved on the rising start edge only |
| sar_logic | rtl/sar_logic.sv, rtl/sar_delay.sv | one-hot sequencer clocked by valid, redundancy decode, synthesised by `make logic` (doc/logic.md) |
| westfold_sar | spice/westfold_sar.spice | the top, with vdd_fia tied to vdd |

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 1.2 V reference, the arrays' high level |
| vinp, vinn | analog input | 2.4·(Ct+Cp)/Ct Vpp differential full scale around 0.9 V |
| clk | input | 1 MHz, 30% duty; high tracks, the falling edge starts a conversion |
| pd | input | high powers down: logic in reset, clock gated, tgates held on, no bias current |
| trim4 to trim0 | input | comparator offset trim, offset binary, 16 in the middle |
| dout9 to dout0 | output | offset-binary code, mid-rise, updated when done rises |
| done | output | rises when dout is valid, falls at the next rising clk |

## Open items

signoff/pending lists every row of the specification that is not met or not built yet, with its reason, and the project's own open items. The design failures met so far, with cause and fix, are in doc/failures, and doc/design_review.rst maps every review finding to the run that covers it.
