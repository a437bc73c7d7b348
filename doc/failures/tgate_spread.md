# Sampling switch: on-resistance spread at the slow corner

The tgate (nfet_01v8_lvt 20 um, pfet_01v8 48 um) varies from about 0.1 to 2.96 kOhm over 0.3 to 1.5 V at ss, 1.62 V and 0 C, a spread of 2.9 kOhm against the plan's 0.6 kOhm. Near 0.9 V both devices sit close to threshold, the lvt nfet because of body effect with its body at vss.

The spread falls roughly as 1/width, so meeting it by width alone would put about 120 fF on each top plate, 10% of the array at cap low against the 5% limit. This is not fixed yet. A bootstrapped gate drive or a larger array are the options, and the function row at the slow corner shows what the present switch costs.
