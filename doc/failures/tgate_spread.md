# Sampling switch: on-resistance spread at the slow corner

The first switch was a transmission gate, an nfet_01v8_lvt of 20 um with a pfet_01v8 of 48 um, both gated at the rails. Near 0.9 V at ss, 1.62 V and 0 C the lvt nfet loses its gate drive to the body effect (body at vss) and the pfet has only 0.9 V of drive, so both sit close to threshold. Its on-resistance rose from 0.06 to 3.02 kOhm over 0.3 to 1.5 V, a spread of 2.96 kOhm against 0.6 kOhm, and the sampled sine showed a third harmonic of -54.6 dBc (tgate_tb, slow). The spread falls only as the inverse of the width, so meeting it by width would have put about 120 fF on each top plate.

The switch is now a bootstrapped nfet_01v8_lvt of 3 um. A 133 fF MIM capacitor, charged to vdd in hold, sits between the input and the gate while tracking, so the gate drive stays at 0.8 to 0.9 vdd at every input. The spread at slow is 0.028 kOhm, the third harmonic -93.1 dBc, and the switch adds 2.6 fF to the top plate (tgate_tb, slow). doc/blocks.md describes the design.
