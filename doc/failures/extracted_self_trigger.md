# Comparator: the redrawn FIA did not self-fire at 60 mV once extracted

On the schematic the comparator with the joined reset, an 8 um Cr1 and 1.5 um detection devices fired at 60 mV 1.8 ns after start at typical, 5.1 ns at slow and 1.3 ns at fast, well before ln_en. Extracted from its first redrawing, it fired at 60 mV only after ln_en at typical, and at slow not even at 100 mV.

Each FIA output carried 28.7 fF of wiring, more than the devices on it, so the low-power gain roughly halved. The differential reached 0.6 to 0.7 V, but the lower output stayed at 0.5 to 0.8 V, and a detection device pulls its sense node down only to that output's level. The detection NAND's 0.42 um p-channel devices switch only when a sense node falls below vdd minus their threshold, about 0.67 V at slow and about 0.9 V at fast, so the sense nodes stalled above the switching point.

Three changes were tried in trial runs of the energy bench's deck on hand-edited copies of the extracted netlist, which were not kept: vmid at 0.7 or 0.8 V (no better, because head then sits lower and the p-channel pair weakens), a larger Cr1 (11 um fired 100 mV in time but not 60 mV; 14 um fired 60 mV with 0.3 to 1.7 ns to spare), and wider NAND p-channel devices with the 14 um Cr1. With 1 um p-channel devices in the NAND and a 14 x 14 um Cr1 the edited netlist fired at 60 mV 2.1 ns before ln_en at typical, 2.9 ns at slow and 1.4 ns at fast, and never at 25 mV. Both changes are in the schematic and the drawing, and the comparator sign-off judges the result.
