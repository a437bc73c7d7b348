# Whole ADC: device bypass lost a latch state

With the low-threshold first output stage in the comparator, the convert bench at typical gave 6.21 bits: the fifteenth sample converted to 480 against 464. Its fourth decision (residue +0.8 mV) moved the array by 48 LSB at once, because the arming latch of decision 5 (sel_5) had risen about a nanosecond before decision 4 ended, while ready was low and neither flag of decision 4 was set. A static latch whose inputs do not change cannot change state, so the transient was wrong.

The decks had `.option klu bypass=1`, which lets ngspice skip the evaluation of a device whose terminal voltages moved little since the last iteration. The same convert bench with bypass off gave 9.971 bits at typical (every code as in the run before the output-stage change) and 9.446 at fast, where the decisions had also gone wrong with bypass on. The transient decks of the whole ADC (convert, capture, wake, sleep and the agreement segments) therefore run with `.option klu bypass=0`. Bypass stays on in the comparator's own decks (energy and the trim front end), which have no logic.

The cost is higher: the convert bench took 707 to 714 CPU-s at typical and fast without bypass, against 354 to 366 CPU-s with it, while other runs shared the machine.

The cause given above was wrong. The same flip, an arming latch rising while ready was low, later showed at fast with bypass off (design failure note on the charge tolerance). Both came from the error control's charge tolerance, which was larger than the charge that a logic net moves, so a latch that the Newton iteration settled in its other state inside one step passed the error check. With the charge tolerance set, the capture deck at typical gave the same decisions with bypass on (chgtol 1e-16 and 3e-16) as with bypass off (1e-15), under KLU and SPARSE and at 0.5, 1 and 2 ns caps (simulation-cost note), so the whole-ADC decks run with bypass on again.
