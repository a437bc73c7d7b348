# Whole ADC: the redrawn comparator converts wrongly

The redrawn comparator (doc/comparator_redrawn.md) meets its block benches at every corner: the energy ratio, a self-trigger between 25 and 60 mV, trimmed offsets of 0.2 to 1.1 mV over two mismatch samples, and the offset after a positive and after a negative decision. In the whole ADC it did not. The sign-off run of `.ci/run` on the commit that held it (stopped before the trim rows had finished) gave an ENOB of 8.04 bits at typical, 10.74 at slow and 4.57 at fast, an agreement of 0.50 to 3.67 LSB rms over the four segments, and wake codes of 584, 582, 613 and 607 at fast.

The capture deck at fast shows the failure. One decision with a residue of -4.9 mV kept start high for 15 ns, and it ended without either outp or outn crossing half the supply, so a flag was set by an output that had not regenerated. Pacing the step at about 0.05 ns from trig until valid did not change the wake codes at fast, so the cause is in the circuit and not in the step size. It has not been found yet. The 3 to 5 ns for which the logic holds start low between decisions, against the 3 ns of reset in the block bench, and the outputs' level while the latch resolves are the first things to examine.

The first-cut comparator therefore stays in the product, and the redrawn schematic is kept as xschem/comparator_redrawn.sch.
