# Comparator

The comparator is a floating-inverter amplifier (FIA) followed by a StrongARM latch, with a pair of cross-connected detection devices that sense the noise-critical moment, after "Energy-scalable FIA comparator with a noise-critical-moment auto-detecting latch", Sections II and III. A large input fires the latch by itself in low-power mode and quenches the FIA. A small one runs on into low-noise mode, where the larger reservoir, the larger loads and the trim capacitors are switched in, and trig forces the latch.

Its source is the schematic xschem/comparator.sch, which you edit in xschem or as text, with the reason for each size beside the device. It replaced the first-cut comparator, whose input pair was about ten times too small in area for the offset target, whose self-trigger did not fire at the slow corner, and whose inner nodes floated in reset (design failure notes on the first-cut comparator and on the redrawn comparator in the ADC). The drawing is described in the comparator layout document.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| inp, inn | input | top plates of the two arrays |
| start | input | low resets the comparator, rising starts a decision |
| lp_en | input | high enables the self-trigger (decisions 1 to 5) |
| ln_en, trig | input | from the delay generator: low-noise mode, then the forced decision |
| trim4 to trim0 | input | offset trim, offset binary, code 16 in the middle |
| outp, outn | output | both low in reset, one rises with the decision; each drives about 35 fF |
| valid | output | rises two gates after outp or outn; drives about 10 fF |
| vdd_fia | supply | the FIA's own supply, tied to vdd in the top |
| vdd, vss | supply | |

## Operation

While start is low, head, tail and both FIA outputs are held at vdd_fia, so neither inverter conducts whatever the top-plate voltage. The output helpers, the low-noise load nodes with the trim units, and the middle nodes of the trim units are held at vss, and the low-noise load helpers at vdd_fia. Cr1 and Cr2 are recharged across vdd_fia and vss. The latch nodes, the latch's inner nodes, the latch tail and the two sense nodes are precharged to vdd. The inner nodes and the latch tail stay precharged until fire rises, as in any StrongARM latch, so they cannot take up charge from the falling FIA outputs through the forced pair's gate overlap while the FIA integrates (see the design failure note on the redrawn comparator in the ADC). No node is left floating and no path conducts, so the comparator draws only leakage in reset.

When start rises, each output shares its charge with its helper and comes down to about half the supply. Three gates later Cr1 is switched across head and tail, and the FIA integrates on Cr1 with the outputs and helpers as its load (low-power mode). Each detection device has its gate on one FIA output and its source on the other. Once the FIA's differential output passes its threshold, it discharges its sense node. With lp_en high, the symmetric NAND of the sense nodes fires the latch tail, the forced pair resolves the latch from the same outputs, and outp or outn rises. As soon as either output is high, run falls and disconnects the reservoirs, so a large input costs only part of Cr1's charge and never touches Cr2.

If the latch has not fired when ln_en rises, Cr2 (freshly charged) joins Cr1, and each output joins its low-noise load node and load helper. Each trim group is steered statically to fa_load for a high bit and to fb_load for a low one, and one fixed unit always goes to fb_load, so the differential charge that the units take from the outputs is proportional to the code minus 16. trig then turns on the latch tail. The forced pair sits under the cross-coupled nmos, so the latch current passes through the devices that the FIA drives.

The trim acts in low-noise mode only, so the low-power offset is the untrimmed one. Its weight follows the low-noise gain, which moves little with temperature because most of the charge is integrated in moderate inversion.

Note that the output level after the helper share follows the supply and the thresholds. The FIA can only produce a difference of twice the distance from that level to head or tail, so the helper size and the pmos length were chosen together to keep the self-trigger between 25 and 60 mV at all three corners (see the design failure note on the self-trigger corners).

## Sizes

| Device group | Size | Reason |
| --- | --- | --- |
| FIA pmos | pfet 16/0.18, 2 fingers | offset sigma; it is on in reset, so its area costs most of the input capacitance; L 0.18 keeps head high at the fast corner |
| FIA nmos | lvt nfet 8/0.8, 2 fingers | offset sigma; it is off in reset, and long and narrow it adds little input capacitance; lvt for headroom at 1.62 V |
| Cr1 | 16 um MIM, about 520 fF | low-power gain for a self-trigger under 60 mV at the slow corner |
| Cr2 | 9.4 um MIM, about 180 fF | low-noise charge for a trim step of 1.0 mV |
| output helpers | 4.4 um MIM, about 41 fF | output level after the share |
| low-noise load helpers | 4.5 um MIM, about 43 fF | output level after the trim units join |
| trim unit | two 1 um MIM in series, about 1.3 fF | half the charge of the kit's smallest MIM, so Cr2 stays small |
| trim groups | units, steering switches and middle-node resets repeated 1, 2, 4, 8, 16 times (mult) | binary parasitics, so the steps stay even |
| reset devices of head, tail, outputs, helpers, load nodes, latch tail | 1 um | settle within a 3 ns reset |
| recharge switches, reservoir switches | 2 um; 4 um pfet to head, 2 um nfet to tail | recharge within the reset; little drop |
| detection devices | lvt nfet 4/0.15 | lowest threshold the kit offers; each discharges a small sense node of its own |
| forced pair | lvt nfet 8/0.15 | drive from the low output level at the slow corner; its offset is divided by the low-noise gain |
| cross-coupled pair | 1 um | regeneration after trig |
| latch tail | two nfet 0.42/1.6 in parallel | slow onset, so the forced pair sets the imbalance before the cross-coupled pair regenerates (see the design failure note on the redrawn comparator in the ADC); two devices because one long gate does not fit the drawn latch row |
| first output stage | nfet 1.0, pfet 0.42 | switches near 0.5 V, so a latch node that has only started to fall passes no runt to the logic |
| later output stages | 0.84/1.68, 2/4 | 35 fF of logic on outp and outn |

## Results

The figures below are from the schematic netlist. The energy, noise and trim benches are sign-off benches run with `signoff sim signoff/adc.toml BENCH --corner NAME`, with the delay generator and the kit's passive corners. The others are in benches/blocks and use a plain `.lib` process section with nominal passives, with ln_en and trig driven at the delay generator's typical times. The figures here were run on the schematic with a single 0.5/1 latch tail, the low-threshold first output stage and the estimated wire loads that the schematic carried before it was drawn. The sign-off figures of the present schematic and of the drawn comparator are in the README and the comparator layout document. The figures of the drawn comparator are in the layout section, and the sign-off figures of the README come from the CI run that it names.

| Figure | Typical | Slow | Fast | Bench |
| --- | --- | --- | --- | --- |
| Preamplifier energy, 100 mV over 0.5 mV (at most 0.45) | 0.419 | 0.412 | 0.437 | energy |
| FIA energy at 100 mV, 0.5 mV (fJ) | 397, 948 | 259, 628 | 600, 1374 | energy |
| Low-noise decision at 0.5 mV, from start (ns) | 17.7 | 26.1 | 16.1 | energy |
| Self-fires at +25, -25, +60, -60 mV | no, no, yes, yes | no, no, yes, yes | no, no, yes, yes | energy |
| Low-noise input noise at 70 C, estimate (mV rms) | | 0.121 | | noise, 10.65 ns integration |
| Trim weight at 27 C, 1.8 V (mV a code) | 0.969 | | | comparator trim sweep |
| Trim steps over all 31 codes (mV) | 0.964 to 0.977, monotonic | | | comparator trim sweep |
| Trim range, codes 0 and 31 (mV) | +15.51, -14.53 | | | comparator trim sweep |
| Trim weight at 0 C, 70 C against 27 C | +2.2%, -2.0% | | | comparator trim sweep |
| Trim weight at 1.62 V, 1.98 V against 1.8 V | +9.9%, -4.7% | | | comparator trim sweep |
| Offset after +300 mV and after -300 mV, 3 ns reset (mV) | +0.0012, +0.0012 | | | comparator offset after a decision |
| Input capacitance in reset, top plate at 0.6, 0.9, 1.2 V (fF) | 38.9, 34.5, 26.7 | | | comparator input capacitance |
| One conversion's 11 decisions, FIA and vdd (pJ) | 8.08 + 7.94 | | | comparator conversion |
| Power at 1 MS/s, FIA and latch (uW) | 16.0 | | | comparator conversion |

A trim sweep of the present schematic, with the two-device tail and the inner nodes held until fire (`python3 comparator_trim.py` in benches/blocks), gives 0.916 mV a code at 27 C and 1.8 V, steps of 0.903 to 0.928 mV over all 31 codes, monotonic, a range of +14.67 to -13.74 mV, +1.8% and -1.8% at 0 and 70 C, and +9.3% and -4.5% at 1.62 and 1.98 V. With the single tail the weight rose by 9.9% at 1.62 V. The largest untrimmed low-noise offset of the 16 samples is 6.41 mV with the extracted comparator (CI), so the trim's error over supply is at most half a step (0.46 mV) plus 9.3% of 6.41 mV (0.60 mV), 1.06 mV against the 2 mV of the specification; the extracted comparator's weight over supply was not swept.

Offsets of the 16 fixed-seed samples, trimmed at typical, 27 C and 1.8 V and re-measured at 0 and 70 C, with the extracted comparator (trim bench in the CI run that the README names; one corner alone: `signoff sim signoff/adc.toml trim --corner typical --samples 16 --at temp=0`):

| Offset, worst of 16 samples (mV) | Before trim | After trim |
| --- | --- | --- |
| Low-noise mode | 6.41 | 1.09 |
| Low-power mode, 0 C and 70 C | 30.47, 19.92 | the same (untrimmed) |

The schematic's low-power offset was at most 7.03 mV. The drawn comparator's wiring raises both self-trigger levels and makes them unequal, and the low-power offset is their middle.

## Testbenches

| Bench | Command | What it prints |
| --- | --- | --- |
| energy | `signoff sim signoff/adc.toml energy --corner NAME -j 1` | energy, decision time and self-firing of 100 mV, 0.5 mV, then plus and minus 25 and 60 mV back to back; trigger_in_window, ratio, decision_ns |
| noise | `signoff sim signoff/adc.toml noise --corner slow -j 1` | low-noise input noise at 70 C from .noise at mid-integration |
| trim | `signoff sim signoff/adc.toml trim --corner typical -j 2` | trim code, offsets before and after trim in both modes, 16 samples at 0 and 70 C (about 3 hours) |
| comparator trim sweep | `python3 comparator_trim.py` in benches/blocks | offset at every code, the steps, and the weight at 0 and 70 C and 1.62 and 1.98 V (about 8 minutes) |
| comparator offset after a decision | `python3 comparator_history.py` in benches/blocks | the offset bisected once after a +300 mV and once after a -300 mV decision |
| comparator input capacitance | `ngspice -b comparator_input.sp` in benches/blocks | input capacitance in reset at three top-plate levels |
| comparator conversion | `ngspice -b comparator_tb.sp` in benches/blocks | the 11 decisions of one conversion, their energy, and the power at 1 MS/s |
| comparator reset current | `ngspice -b comparator_reset.sp` in benches/blocks | supply current with start low at ff, 1.98 V, 70 C |

## Open items

- The power at 1 MS/s is 16.0 uW at typical against about 5 uW planned. About 8 pJ a conversion is switching in the vdd domain (control, latch, reset gates and the 35 fF output loads), and the FIA takes about 0.36 pJ for a self-fired decision and 0.94 pJ for a low-noise one. Cr1 (520 fF) is sized for the slow corner's self-trigger. Disconnecting the output helpers once the outputs have shared down raised the low-power gain in a trial, which would let Cr1 shrink, but it makes the output level depend on gate delays and was not taken.
- The trim range reaches -13.74 mV at code 31 against 15 mV, because the step is 0.92 mV. The largest untrimmed offset of the 16 samples is 6.41 mV, well inside it.
- The self-trigger level of the extracted comparator misses 25 to 60 mV at typical and slow (signoff/pending). The model bench prints the self-trigger edges that it measures at each corner (112 mV at typical in CI).
