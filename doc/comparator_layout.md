# Comparator layout

The comparator and its trim capacitors are drawn in Magic by layout/comparator.tcl, from the schematic xschem/comparator.sch. Transistors and MIM capacitors come from the kit's device generators, and every wire is drawn explicitly by the script. `make layout` writes build/layout/comparator.gds in a few seconds, and `make picture` redraws the picture below from it.

![Comparator layout](comparator_layout.png)

## Floorplan

The cell is 30.9 um wide and 110.97 um tall. From the top down you will find Cr1, the two low-noise load helpers, the FIA rows, the latch rows, two rows of control logic, the trim switches, the trim array and Cr2.

| Region | Contents |
| --- | --- |
| Top | Cr1 (29.88 x 6.56 um, the area of 14 x 14 um) across the full width; below it the low-noise load helpers (7.5 um) at the two sides |
| FIA p-channel row | the p-channel input pair in the middle, then the Cr1 and Cr2 recharge and reservoir switches, the p-channel halves of the joining gates (fa to fb, fa and fb to head, head to tail, head to vmid) and the load switches on each side |
| FIA n-channel row | the lvt input pair as one ten-finger device, then the n-channel halves of the same switches |
| Latch n-channel row | detection devices, forced pair, latch tail and cross-coupled n-channel pair |
| Latch p-channel row and first logic row | precharge, cross-coupled p-channel pair, the detection NAND and the output buffers of outp (left) and outn (right) |
| Second logic row pair | the reset gate (resting, reset_b, reset) at the left end, then the start inverter, the run NOR3 (start_b, fire and reset) and the reservoir controls, low-noise NAND, undecided and decided gates, valid buffers, the self-trigger gate and the fire NOR |
| Trim switches | for each bit the a-side and b-side steering switches, the middle-node reset and the bit's inverter, then the fixed unit's switches |
| Trim array | 12 columns of 1 um MIM units, trim_unit units over trim_mid units |
| Bottom | Cr2 (28 x 9.14 um, the area of 16 x 16 um) |

Between every two rows lies a channel of horizontal metal2 tracks. Each terminal reaches the track of its net in the channel beside it through a metal1 stub, so gates face one channel and sources and drains the other. Metal3 verticals join the tracks of one net in different channels. Metal3 keeps the 1.34 um that Magic requires from every foreign MIM plate, so metal4 makes the last rise into Cr1 and the load helpers, and the metal4 lines of Cr2 pass through gaps between the trim array's plate groups. The script stops with a message when two stubs, two verticals or two track pieces of different nets would touch, before any DRC runs.

The a side is drawn on the left and the b side on the right. Most rows are mirror images about the middle with the a and b nets exchanged. The channels are ordered so that each net of a pair has mirrored neighbours: in the channel below the FIA p-channel row, vdd_fia runs between fa and fb, and fa_load and fb_load lie mirrored about vmid. fa faces the p-channel dummies' inner contacts, so fb carries one stub without a device to match it, and a head and a tail stub at the right mirror the head-to-tail gate at the left.

## Matching

| Group | Arrangement |
| --- | --- |
| FIA p-channel pair | eight 4 um fingers as separate devices, A B B A A B B A, with a dummy at each end (all terminals on vdd_fia) |
| FIA n-channel pair (lvt) | one ten-finger device of 2 um fingers sharing diffusion, A A B B B B A A, with a dummy finger at each end (all terminals on tail) |
| Detection devices (lvt) | four 0.75 um fingers, A B B A, with a dummy at each end (all terminals on vss) |
| Forced pair (lvt) | four 4 um fingers, A B around the detection devices and B A after them |
| Latch | cross-coupled pairs, precharge devices and output buffers mirrored about the middle |
| Trim units | one array of 1 um MIM units in columns, each bit on its own plate, with dummy columns at both ends and a dummy row at the bottom |

The trim array holds the units of each bit in whole columns: bit 4 in four columns, bit 3 in two, bits 2, 1, 0 and the fixed unit in one column each, with dummies filling the columns of bits 1, 0 and the fixed unit. A column's upper four units are the trim_unit-to-trim_mid capacitors and its lower units the trim_mid-to-vss capacitors. A dummy unit has its top plate tied to its own bottom plate, so LVS drops it.

Some devices are drawn as parallel fingers that LVS merges back into the schematic's device: the forced pair, the detection devices, the last output buffer stages and the trim switches of bits 3 and 4. The latch tail is two 0.42/1.6 devices in the schematic and in the drawing, placed at the outer ends of the latch row because their long gates do not fit between the forced and the cross-coupled pairs. Cr1 and Cr2 are drawn as wide plates of the schematic's area, which fit the cell's width. The sign-off's LVS compares a MIM capacitor by its area alone.

## Ports

| Port | Where |
| --- | --- |
| inp, inn | metal3 verticals 4.2 um left and right of the middle, under the FIA rows |
| start | metal3 vertical 13.2 um left of the middle, beside the latch p-channel row |
| lp_en, ln_en, trig | metal2 tracks of the second logic row pair |
| vmid | metal2 track below the FIA p-channel row, 8.78 um right of the middle |
| trim4 to trim0 | metal2 tracks of the trim switches |
| outp, outn | metal3 verticals 9.7 um left and right of the middle |
| valid | metal3 vertical 1.72 um right of the middle |
| vdd_fia, vss | metal3 verticals at the left edge (vss also at the right edge) |
| vdd | metal3 vertical at the right edge |

Metal4 is free over most of the transistor rows, so a level above can drop onto the input and output verticals through a via3.

## Results

| Figure | Value |
| --- | --- |
| Area (lvs check) | 3,429.0 um2, against about 3,000 um2 planned |
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | circuits match uniquely; netgen counts 178 devices and 84 nets on each side |
| Wiring capacitance, sum of the extracted wiring capacitors | 621.3 fF |
| Planted layout fault (cross-coupled gates on their own side) | caught by lvs in a scratch copy |

The drawing's figures come from the comparator sign-off of the clean-clone CI run of commit 78e5115 (its lvs and drc checks, its figures comparator.area_um2 and comparator.wiring_fF) and from the extracted netlist that its energy bench simulated, summed by net. The energy bench on the extracted netlist is in the comparator document.

## Wiring capacitance

Every net crosses at least one channel and most cross several, so the wiring is larger than the devices on many nets.

| Net | Extracted wiring (fF) |
| --- | --- |
| inp, inn | 10.43, 10.82 |
| fa, fb | 25.72, 25.71 |
| head, tail | 20.22, 17.28 |
| cr1_top, cr1_bottom | 27.08, 32.30 |
| sense_a, sense_b | 8.13, 8.15 |
| latch_a, latch_b | 13.12, 14.70 |
| pair_a, pair_b | 8.19, 6.85 |
| latch_tail | 10.60 |
| fire | 25.72 |
| reset, reset_b | 33.30, 27.42 |
| vmid | 1.53 |
| outp, outn, valid | 5.16, 5.15, 3.51 |

fa and fb differ by 0.01 fF, sense_a and sense_b by 0.02 fF and fa_load and fb_load by 0.12 fF. The wiring on fa and fb, larger than the devices on them, halves the FIA's low-power gain against the schematic, so Cr1 and the detection NAND were sized on the extracted netlist (design failure note on the extracted self-trigger).
