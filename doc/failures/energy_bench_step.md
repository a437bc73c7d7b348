# Energy bench: a 0.2 ns step cap decided 0.5 mV the wrong way

With the redrawn comparator, the energy bench printed correct_0p5mv = 0 at typical. The FIA difference at trig was 8.5 mV with the right sign in both a 0.2 ns and a 0.05 ns run, but with the 0.2 ns cap the latch resolved the other way. The latch regenerates within about 0.1 ns of trig, and the coarser steps did not follow it. Stepping the input showed an apparent offset of 2 to 4 mV at the 0.2 ns cap and none at 0.1 ns.

The energy bench now caps the step at 0.1 ns, and the trim bench's front end keeps the step near 0.05 ns from trig until valid rises. This is a simulator setting, but it follows a real time constant of the circuit, and the decisions at 0.1 and 0.05 ns agree.
