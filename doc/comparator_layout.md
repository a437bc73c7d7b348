# Comparator layout

The comparator and its trim capacitors are drawn in Magic by layout/comparator.tcl, from the schematic xschem/comparator.sch. Transistors and MIM capacitors come from the kit's device generators, and every wire is drawn explicitly by the script. `make layout` writes build/layout/comparator.gds in about 7 s, and `make picture` redraws the picture below from it.

![Comparator layout](comparator_layout.png)

## Floorplan

The cell is 30.9 um wide and 109.7 um tall. From the top down you will find the capacitors Cr1 and the helpers, the FIA rows, the latch rows, two rows of control logic, the trim switches, the trim array and Cr2.

| Region | Contents |
| --- | --- |
| Top | Cr1 (16 x 16 um) in the middle; on each side the output helper (4.4 um) above the low-noise load helper (4.5 um) on a shared vss plate |
| FIA p-channel row | the p-channel input pair in the middle, then the head and tail resets, the Cr1 and Cr2 recharge and reservoir switches, and the helper and load switches on each side |
| FIA n-channel row | the lvt input pair as one ten-finger device, then the n-channel halves of the same switches |
| Latch n-channel row | detection devices, forced pair, latch tail and cross-coupled n-channel pair |
| Latch p-channel row and first logic row | precharge, cross-coupled p-channel pair, the detection NAND and the output buffers of outp (left) and outn (right); the inner-node and latch-tail precharge gates take fire from their own track in the channel below the row |
| Second logic row pair | start inverter, run and reservoir controls, low-noise NAND, undecided and decided gates, valid buffers, the self-trigger gate and the fire NOR |
| Trim switches | for each bit the a-side and b-side steering switches, the middle-node reset and the bit's inverter, then the fixed unit's switches |
| Trim array | 12 columns of 1 um MIM units, trim_unit units over trim_mid units |
| Bottom | Cr2 (16 x 5.52 um) |

Between every two rows lies a channel of horizontal metal2 tracks. Each terminal reaches the track of its net in the channel beside it through a metal1 stub, so gates face one channel and sources and drains the other. Metal3 verticals join the tracks of one net in different channels. Metal3 keeps the 1.34 um that Magic requires from every foreign MIM plate, so metal4 makes the last rise into Cr1 and the helpers, and the two metal4 lines of Cr2 pass through gaps between the trim array's plate groups. The script stops with a message when two stubs, two verticals or two track pieces of different nets would touch, before any DRC runs.

The a side is drawn on the left and the b side on the right. Most rows are mirror images about the middle with the a and b nets exchanged. The exceptions are Cr1's switches (left) against Cr2's (right), and the control logic, which is not paired.

## Matching

| Group | Arrangement |
| --- | --- |
| FIA p-channel pair | eight 4 um fingers as separate devices, A B B A A B B A, with a dummy at each end (all terminals on vdd_fia) |
| FIA n-channel pair (lvt) | one ten-finger device of 2 um fingers sharing diffusion, A A B B B B A A, with a dummy finger at each end (all terminals on tail) |
| Detection devices (lvt) | four 2 um fingers, A B B A, with a dummy at each end (all terminals on vss) |
| Forced pair (lvt) | four 4 um fingers, A B around the detection devices and B A after them |
| Latch | cross-coupled pairs, precharge devices and output buffers mirrored about the middle |
| Trim units | one array of 1 um MIM units in columns, each bit on its own plate, with dummy columns at both ends and a dummy row at the bottom |

The trim array holds the units of each bit in whole columns: bit 4 in four columns, bit 3 in two, bits 2, 1, 0 and the fixed unit in one column each, with dummies filling the columns of bits 1, 0 and the fixed unit. A column's upper four units are the trim_unit-to-trim_mid capacitors and its lower units the trim_mid-to-vss capacitors. A dummy unit has its top plate tied to its own bottom plate, so LVS drops it.

Some devices are drawn as parallel fingers that LVS merges back into the schematic's device: the forced pair, the detection devices, the last output buffer stages and the trim switches of bits 3 and 4. The latch tail is two 0.42/1.6 devices in the schematic and in the drawing, placed at the outer ends of the latch row because their long gates do not fit between the forced and the cross-coupled pairs. Cr2 is drawn 16 x 5.52 um in place of 9.4 x 9.4 um, which is the same area within 0.05% and fits under the trim array. The sign-off's LVS compares a MIM capacitor by its area alone.

## Ports

| Port | Where |
| --- | --- |
| inp, inn | metal3 verticals 4.2 um left and right of the middle, under the FIA rows |
| start | metal3 vertical on the left, 11.1 um from the middle |
| lp_en, ln_en, trig | metal2 tracks of the second logic row pair |
| trim4 to trim0 | metal2 tracks of the trim switches |
| outp, outn | metal3 verticals 9.7 um left and right of the middle |
| valid | metal3 vertical 1.72 um right of the middle |
| vdd_fia, vss | metal3 verticals at the left edge (vss also at the right edge) |
| vdd | metal3 vertical at the right edge |

Metal4 is free over most of the transistor rows, so a level above can drop onto the input and output verticals through a via3.

## Results

The figures come from the comparator sign-off run (`signoff run signoff/comparator.toml`) on the commit that added the fire track for the precharge of the latch's inner nodes; the README names the CI run of the same figures. The energy bench simulates the extracted comparator (capacitance only) with the delay generator's schematic, which [spice] include gives as a model file because the delay generator is not drawn. The whole-ADC rows of signoff/adc.toml simulate the same extracted comparator.

| Figure | Value |
| --- | --- |
| Area (lvs check) | 3388.5 um2, against about 3,000 um2 planned |
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 155 devices and 17 ports match |
| Wiring capacitance (pex check) | 555.1 fF |
| Planted layout fault (cross-coupled gates on their own side) | caught by lvs |

| Energy bench, extracted | Typical | Slow | Fast |
| --- | --- | --- | --- |
| Preamplifier energy, 100 mV over 0.5 mV (at most 0.45) | 0.5209 | 0.7685 | 0.5384 |
| FIA energy at 100 mV, 0.5 mV (fJ) | 613, 1177 | 651, 847 | 895, 1663 |
| Decision at 100 mV, 0.5 mV, from start (ns) | 5.65, 21.69 | 12.19, 43.90 | 3.96, 18.87 |
| Decided before ln_en at +25, -25, +60, -60 mV | no, no, no, no | no, no, no, no | no, no, yes, yes |
| Decided before ln_en at 100 mV | yes | no | yes |

The sign-off run ends SIGNOFF OPEN: the energy ratio row is listed in signoff/pending, with the self-trigger level. At typical the detection fires the latch at 60 mV about 0.6 ns before ln_en, but the slow-onset latch tail brings the output about 1.8 ns after it, so the bench counts the decision as a low-noise one. At slow the FIA's outputs sit near 0.6 V, where the lvt forced pair barely conducts at ss and 0 C, so the latch takes about 20 ns to resolve a 0.5 mV decision after trig.

An earlier drawing, with a single 0.5/1 latch tail and the inner nodes released at start, gave energy ratios of 0.5026, 0.4962 and 0.5017 and fired at 60 mV at typical and fast.

## Wiring capacitance

The extracted wiring is far above the schematic's former estimates, because every net crosses at least one channel and most cross several.

| Net | Extracted wiring (fF) | Former estimate (fF) |
| --- | --- | --- |
| inp, inn | 10.4, 11.0 | 3 |
| fa, fb | 24.1, 22.0 | 3 |
| head, tail | 15.1, 12.8 | 3 |
| latch_a, latch_b | 13.4, 14.4 | 1 |
| latch_tail | 10.4 | 1 |
| pair_a, pair_b | 8.5, 7.6 | none |
| sense_a, sense_b | 8.7, 8.2 | 0.5 |
| fire | 20.3 | none |
| outp, outn, valid | 5.0, 5.0, 3.5 | 2 |

The input wiring adds about 11 fF to each top plate on top of the comparator's 34.5 fF input capacitance in reset at 0.9 V (schematic figure). That leaves about 44 fF of the 90 fF budget for the sampling switch and the array's wiring, which are not drawn yet.

fa carries 2.1 fF more than fb, and sense_a 0.5 fF more than sense_b (the per-net sums of the extracted netlist). The FIA outputs lie on different tracks of the same channels, so each meets different neighbours (fa is one track nearer vdd_fia and head). This systematic difference adds to the comparator's offset and is not yet measured on the extracted netlist.

## Why the energy ratio is missed

The schematic without wire loads gave an energy ratio of 0.3619 at typical with the single latch tail (0.41 with the present tail), and that drawing extracted 0.5026. The wiring adds about 200 fJ to every decision, at 100 mV and at 0.5 mV alike, because vdd_fia recharges fa, fb and tail from their decision levels after each reset. At 100 mV the self-trigger also fires later, since the detection and quench path (detected, go_b, fire, the latch, undecided, decided, run and cr1_on) now drives its wiring.

To find out whether a better drawing could reach 0.45, the wiring capacitors of the first drawing's extracted netlist were scaled on chosen nets and the energy deck rerun at typical. Splitting the tail track and moving the fire track away from fb then brought the drawing from 0.5069 to 0.5026. These runs were made by hand on copies of the sign-off's deck and are not a committed bench.

| Extracted netlist of the first drawing, typical | Energy ratio |
| --- | --- |
| As drawn | 0.5069 |
| No wiring capacitance at all | 0.3949 |
| No wiring on the ten most sensitive nets (fa, fb, tail, head, sense_a, sense_b, detected, inp, inn, start) | 0.4195 |
| Half the wiring on those ten nets | 0.4646 |
| Half the wiring on all 31 FIA, latch and control nets | 0.4525 |

Even half the wiring on every FIA, latch and control net misses 0.45, so a redrawing alone cannot meet the row. The fixed charge that each decision costs on the FIA's own nodes must come down in the circuit, for example by resetting fewer nodes to vdd_fia.
