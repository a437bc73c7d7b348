# Sampling switch: a long power-down left the switch open

en stays high through power-down, so the boost capacitor slowly loses its charge and the switch settles where its leakage currents balance. With MPASS_OFF at L 0.15 um, its leakage at the fast corner exceeded that of MGROUND. boost_bottom and pass_gate then drifted up to vdd, MPASS stayed off, and an operating point with en high put switch_gate at 0.22 V with the switch open for inputs of 0.9 and 1.5 V. The first sample after such a power-down was 323 mV away from steady clocking (tgate_tb, fast).

MPASS_OFF now has L 0.35 um, which keeps its leakage below that of MGROUND. pass_gate stays low, MPASS stays on, and switch_gate settles at vdd, so MSAMPLE conducts as a plain nfet and MKEEP carries the upper inputs. The first sample after an unbounded power-down is now 0.31 mV from steady clocking at fast and 6.3 mV at slow (tgate_tb). L 1 um also worked, but its gate charge kicked pass_gate 0.12 V above vdd at each rising en.
