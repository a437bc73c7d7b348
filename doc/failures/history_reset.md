# Comparator: offset after a decision with a 3 ns reset

With every inner node reset but the reset devices at 0.42 um, the offset of a decision that followed a +300 mV decision after 3 ns of reset differed from the one after -300 mV by 0.15 mV at typical (comparator offset-after-decision bench). With a 6 ns reset the two agreed. The output and helper nodes swing by up to 1.5 V in a decision, and a 0.42 um device does not restore them to the last few hundred microvolts within 3 ns.

The reset devices of head, tail, the outputs, the helpers, the low-noise load nodes and the latch tail are now 1 um, and the two offsets agree to the bench's resolution after 3 ns. The logic gives at least 4.7 ns.
