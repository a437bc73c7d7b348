# Whole ADC: the latch decided within one time step

The redrawn comparator met its block benches at every corner, but in the whole ADC it gave 8.04 bits at typical and 4.57 at fast (a stopped sign-off run), and the capture deck at fast read eight decisions against their residue (codes 722, 287 and 237, repeat 50 LSB). The wrong decisions were low-noise decisions with residues of 14 to 23 mV, of either sign, and some decisions ended with no output at all.

The FIA outputs held the right sign at trig in every wrong decision (0.20 to 0.33 V between fa and fb). The latch went the other way because it fired within a single time step. Its 4 um tail pulled latch_tail from 1.66 V to 0.09 V in under 0.35 ns, and trig comes from the delay generator, not from a source, so the simulator placed no breakpoint at its edge and stepped across the whole regeneration. The forced pair's drive then competed with the charge that the floating pair nodes had picked up from the FIA outputs (pair_a and pair_b at 1.56 and 1.67 V before firing), and the result of the step decided. The same comparator alone, driven by sources with 0.2 ns edges, decided right at a 0.5 ns and a 0.02 ns cap, and the whole ADC at a fixed 0.05 ns cap converted the first capture sample right, so the circuit's decision was right and the whole-ADC transient was not.

Pacing the step near trig did not help reliably, because a paced window that opens on the delay generator's own nodes still let the step across the edge grow. The fix is in the circuit: the latch tail is now 0.5/1 um, so latch_tail falls over about a nanosecond, the forced pair sets the imbalance before the cross-coupled pair regenerates, and the error control takes several steps through the decision. With it the capture deck reads every decision right at all three corners (codes 709, 248, 248 at typical, 708, 250, 250 at slow and 712, 246, 246 at fast, `signoff sim signoff/adc.toml capture`). The energy ratio rose from 0.38 to 0.41 at typical and from 0.39 to 0.43 at fast, and the low-noise decision at the slow corner takes 25.4 ns (energy bench), inside the 30 ns of the stretch row.

A single 0.5/1 device could not be drawn between the forced and the cross-coupled pairs, so the tail became two 0.42/1.6 devices in parallel at the ends of the latch row (about the same strength). With that tail the capture deck at fast read two decisions wrong again and the convert bench at fast gave 7.17 bits against 9.45 with the single device (schematic, device bypass off), so the decision at the fast corner still depends on how the simulator steps through the regeneration. The fast corner's function row stays open.

The first-cut comparator, whose latch tail was also fast, is retired with this change.

Two later findings closed this. The inner nodes pair_a and pair_b and the latch tail were released when start rose, so while the FIA integrated they floated and were pulled apart through the forced pair's gate overlap, against the decision. They now stay precharged until fire rises, as in any StrongARM latch (the DRC-clean drawing routes fire to their gates, area 3388.5 um2). And the decision that seemed to come from one time step came from the error control's charge tolerance, which let latches switch inside one accepted step (design failure note on the charge tolerance). With the charge tolerance set below a logic net's switched charge the two-device tail decides every capture pair right at fast, and it stays because the drawing holds it.
