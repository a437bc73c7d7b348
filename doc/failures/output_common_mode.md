# Comparator: FIA outputs reset too low

The FIA outputs are reset by sharing a node held at vss with a helper capacitor charged to vdd_fia. With equal capacitors the outputs came up at 0.48 V instead of near 0.9 V, because the input devices' drains and the latch devices add their own capacitance to the output side. The FIA then saturated after a few hundred mV of differential swing.

The helper capacitor is now larger than the load capacitor (2.2 um against 1 um on the low-power side, 5.5 um against 5 um on the low-noise side), which brings the outputs to about 0.8 to 0.9 V at typical.
