# Whole ADC: runt outputs set decision flags

With the slow latch tail in place, the convert bench at fast still gave 6.54 bits. Reading every decision of eight conversions against its residue showed three decisions that ended with neither outp nor outn above half the supply. In each of them a flag was set all the same, and in two the array then moved the wrong way (residues of +25.6 and +18.1 mV treated as negative). Each was a decision near a firing edge: a self-triggered decision at the trigger level, or a forced one whose latch regenerated slowly. The first output inverter switched at about half the supply, so a latch node that had only started to fall already drove outp_first, and a short partial pulse on outp or outn reached the a22oi flags, whose input threshold lies below half the supply.

The first output stage is now a strong nfet (1.0 um) against a weak pfet (0.42 um), so it switches near 0.5 V and passes nothing until its latch node has regenerated. The same diagnostic run then completed all 88 decisions, every one with a residue above 0.2 mV following its residue, and the convert bench at fast gave 9.81 bits with the single 0.5/1 latch tail (schematic, bypass on). The change also made a logic latch lose its state under device bypass at typical (design failure note on device bypass).
