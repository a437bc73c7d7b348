# Whole ADC: no operating point at the start of the run

The first whole-ADC deck started its clock low, so every flip-flop was outside reset at time zero and the operating point had no unique solution. gmin and source stepping both failed, and ngspice fell back to its transient operating point, which can leave latches metastable.

The fixture's clock now starts high, so the logic is held in reset at the operating point. The first falling edge is still at 300 ns.
