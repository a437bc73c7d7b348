# Comparator: the FIA's reset spent a fixed charge on every decision

With the drawn comparator the preamplifier energy ratio was 0.515 at typical and 0.792 at slow against 0.45. The energy ledger testbench showed that refilling the outputs and the tail cost about 240 fJ of every extracted decision at typical, whatever the input. Both were reset to vdd_fia, the outputs then shared down onto helpers reset to vss, and the tail collapsed onto Cr1's bottom plate when Cr1 joined, so vdd_fia paid for the whole swing again after each decision.

Four resets were tried in trial runs of the energy bench's deck on hand-edited copies of the schematic netlist, which were not kept, before one went into the schematic:

| Reset | What happened |
| --- | --- |
| Outputs and tail to vss, head floating | head settled near 1.36 V in reset and came up only to 1.63 V when Cr1 joined. The pfet_01v8 needs about 0.85 V of gate drive with a 0.9 V input (16/0.18 gives 51 uA at 0.9 V and 2.4 uA at 0.7 V), so the pair stayed off and nothing was decided before trig. |
| Head held at vdd_fia through Cr1, outputs and tail at vss, p-channel drains switched | the lvt n-channel pair, strong from a tail at vss, held both outputs on the tail, and the gain stayed near nothing. |
| fa, fb, head and tail joined to each other, nothing else | every decision cost 70 to 110 fJ at 100 mV and about 700 fJ at 0.5 mV (ratio near 0.15) as long as the joined level sat near 0.9 V. But the level has no DC path: the operating point left it at 1.37 V at typical, 0.77 V at slow and 1.8 V at fast, and each decision lifted it by 0.03 to 0.07 V, because the detection devices discharge their sense nodes (precharged from vdd) into the lower output. At 1.37 V the first decision fired only at 7.3 ns. |
| The same, with anchor capacitors on Cr1's plates | the joined level was pulled towards half the supply, but the capacitors made the floating reservoir heavy, and at slow the outputs fell onto the tail before it could rise, so 60 mV fired only at 15 ns. |

The kept reset joins fa, fb, head and tail through transmission gates and ties fa to vmid, a 0.9 V tap of the delay generator's bias with a 0.53 pF capacitor, while reset is high. The charge that the outputs lost to the tail comes back when they are joined, vmid supplies only the drift, and the operating point is defined. The energy ledger of the schematic shows no supply charge left on the outputs, head or tail: all of it refills Cr1 and, in low-noise mode, Cr2 and the load helpers.
