# Whole ADC: latches switched inside one accepted time step

With the two-device latch tail the convert bench at fast gave 7.17 bits, and the capture deck at fast, run again with the inner-node precharge of the latch held until fire, read 711, 246 and 256: the third conversion lost a decision. Reading the logic's nodes showed the cause. In one 0.3 ns time step the comparator's outp rose, the flag of decision 5 set, and the arming latch of decision 6 (sel_6) rose as well, while ready was low all along. sel_6 is an a222oi latch with an inverter, and with ready low nothing can set it, so both flags of weight 32 moved the array at once. It is the same event as the one that the design failure note on device bypass describes for sel_5 at typical, and here bypass was off.

A bistable latch has two solutions of the circuit equations, and a long implicit step can land the Newton iteration in the wrong one. The truncation-error control should then reject the step, but it compares each device's charge error with the larger of reltol times the charge and chgtol, whose default is 1e-14 C. The logic's nets carry 1.5 to 3 fF, so a full swing moves 3 to 6 fC, and the latch nodes of the comparator little more. Every such switching is below the default tolerance, so the error control never sees it, however wrong it is. The same blind spot let the comparator's latch regenerate inside one step (design failure note on the redrawn comparator in the ADC).

The whole-ADC decks (convert, capture, wake, sleep and the agreement segments) now set `.option chgtol=3e-16`. The error control scales its tolerance by trtol (7), so the tolerance must lie below a seventh of the smallest switched charge: at 1e-15 (7 fC after the scaling) a 1 ns cap still let an arming latch switch inside one step, while at 3e-16 (2.1 fC) and at 1e-16 (0.7 fC) the capture deck gave the same decisions at 0.5, 1 and 2 ns caps (simulation-cost note), and 3e-16 costs about a fifth less than 1e-16. This is a statement about the circuit's charge scale, set once for every deck and every corner, and each value was judged by whether the codes depend on the step, not by the codes themselves. With it the codes no longer depend on the solver, the cap or device bypass, so bypass is on again.

| Run (capture deck, fast, paced 0.5 ns step, KLU, bypass off unless named) | Codes | Decisions | CPU |
| --- | --- | --- | --- |
| default chgtol, inner nodes released at start | 711, 246, 256 | two flags set by one decision | 98 s |
| chgtol 1e-16, inner nodes released at start | 711, 246, 246 | all right | not timed |
| chgtol 1e-16, inner nodes held until fire | 711, 246, 246 | all right | 281 s |
| chgtol 1e-15, inner nodes held until fire | 711, 246, 246 | all right | 211 s |
| chgtol 1e-15, bypass on, inner nodes held until fire | 711, 246, 246 | all right | 145 s |
| chgtol 1e-15 without the pacing source | | a decision lost | 166 s |

These runs simulate the comparator's schematic; "all right" means that every decision followed its residue when read from the transient. The error control alone does not replace the paced step: without the pacing source a decision was lost again, so the decks keep both. With chgtol 1e-16 and the schematic comparator of the previous commit the convert bench at fast gave 9.402 bits against 7.167 before.
