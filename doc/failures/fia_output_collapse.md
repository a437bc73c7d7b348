# Comparator: FIA outputs stuck near vss with the larger input pair

With input devices sized for a 3 mV offset sigma (about 3 um2 each) and the first cut's reset, the FIA outputs came up to only 0.05 to 0.1 V at typical and stayed there, so the nfets sat in triode and the low-power gain was below 1. The first cut reset head and tail to nothing and the outputs to vss. Resetting head and tail to vss as well, for C8, made it worse: when Cr1 was switched in, head rose from vss to about 1.6 V and the charge for its parasitic (about 45 fF, mostly the pmos gate-source capacitance) had to come through the floating reservoir from the outputs. A floating reservoir conserves the outputs' common-mode charge, so the outputs never recovered.

The fix resets head, tail and both outputs to vdd_fia, where neither inverter conducts whatever the input, and shares each output with a helper reset to vss as start rises. Head then stays near vdd_fia in operation, and only the tail's parasitic (a long, narrow nmos) moves far. The latch tail is reset to vdd for the same reason: the forced pair has its gates on the outputs, which sit at vdd_fia in reset.
