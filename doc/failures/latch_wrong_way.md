# Comparator: the forced latch resolved the wrong way

With the forced input pair in parallel with the cross-coupled nmos, a 10 mV input (100 mV at the FIA outputs) was decided the wrong way at trig. The latch nodes start above vdd by coupling from the outputs, about 11 mV apart, and the cross-coupled pair with 1.9 V of gate drive amplified that difference faster than the forced pair with 0.8 V could counter it.

The forced pair now sits under the cross-coupled nmos, as in a StrongARM latch, so the latch current passes through the devices that the FIA drives. The inner nodes have their own precharge, so no decision leaves charge for the next one.
