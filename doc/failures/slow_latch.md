# Comparator: forced decisions too slow at the slow corner

At ss, 1.62 V and 0 C a 0.5 mV decision had not resolved 8 ns after trig. The FIA outputs sit near 0.7 V there, which gives the standard-threshold forced pair only about 0.1 V of overdrive.

The forced pair is now nfet_01v8_lvt. A 0.5 mV decision at the slow corner now takes about 26 to 28 ns from start, against the stretch goal of 30 ns, and the self-trigger level there is above 60 mV. Both remain open in the comparator note.
