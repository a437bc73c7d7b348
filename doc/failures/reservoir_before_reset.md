# Comparator: the reservoir connected while the reset still held the FIA

The energy bench of signoff/adc.toml drives start from the kit's netlist of the handshake cells, which carries no junction parasitics, and the comparator sign-off drives it from cells extracted by Magic, whose edge is slower. With the kit's cells, the clean-clone CI run of commit 1b12652 printed, at fast, +60 mV firing the latch at 9.38 ns, after ln_en, so the self-trigger window missed there (trigger_in_window 0, energy ratio 0.260), while the comparator sign-off's run of the same comparator printed a margin of 1.34 ns. At the crossing of fast transistors with high passives, +60 mV fired at 4.29 ns against ln_en at 4.47 ns.

Runs of the energy deck with the comparator's nodes probed, outside CI, showed the cause. run (start and not fire) closes Cr1's switches three and four gates after start, and the FIA's reset devices let go three gates after start as well, through resting and two inverters that drive a heavy net. With a sharp start edge, reset was still at 0.53 V when cr1_on had reached 1.57 V, so for a few hundred picoseconds the reservoir drove head and tail while the joining gates still shorted fa to fb and head to vmid. The FIA lost its first differential, the falling output stayed near vmid, and the detection NAND, which sees that output's level as its low, took about 2 ns to fire.

run is now a NOR3 of start_b, fire and reset, so Cr1 connects only once the reset has let go. The reset input, which arrives last, is the series pfet nearest run, and the three series pfets are 2 um wide. The NOR3's start nfet in resting is 1 um, so the reset lets go sooner. The wait costs about half a nanosecond at slow, so the delay generator's MS1 went from 1.26 to 1.2 um (T1 6.59, 14.23 and 4.77 ns at typical, slow and fast, from 6.45, 13.61 and 4.70).

With these changes the energy bench gives the same fire times with either netlist of the handshake cells within 0.03 ns at fast, and 60 mV fires at least 1 ns before ln_en at typical, slow, fast and the three crossings: margins of 2.33, 4.31 and 1.66 ns, and 1.47, 1.87 and more than the whole decision at slow with low passives, fast with high passives and fast at 1.62 V (`signoff sim signoff/adc.toml energy --corner NAME -j 1` and `signoff sim benches/crossings/crossings.toml energy --corner NAME -j 1`, run on the circuits of the commit that adds this note; the CI figures are in the README). The low-noise decision at 0.5 mV at slow went from 28.4 to 29.1 ns, inside the 30 ns stretch row.
