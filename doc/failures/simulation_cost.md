# Whole ADC: simulation cost

The first whole ADC had about 2,200 transistors, 1,926 of them in the hd cells of the logic, and cost 120 to 150 CPU-s a simulated microsecond, so a 16-conversion sine took about an hour at each corner. The logic's 44 flip-flops were 62% of its transistors.

The logic now has 1,052 transistors (128 cells, 11 of them flip-flops), against 273 in the analog blocks. Every transient deck of the whole ADC or its front end sets `.option klu bypass=1`. KLU is not set in the sign-off configuration, because it breaks .noise. The step stays capped at 0.5 ns in the whole-ADC decks.

The capture deck (three conversions, 3.2 us, typical) was run with the same netlist under four settings. The codes are the three conversions of +452 mV, -601 mV and -601 mV.

| Solver, step cap | Codes | Decisions against the 0.5 ns KLU run | ngspice analysis time |
| --- | --- | --- | --- |
| KLU with bypass, 0.5 ns | 712, 245, 245 | reference | 178 s, 7,982 time points, 35,381 iterations |
| SPARSE, 0.5 ns | 712, 245, 245 | all 33 equal | 334 s |
| KLU with bypass, 1 ns | 711, 179, 243 | several lost | 109 s |
| KLU with bypass and chgtol 1e-15, 1 ns | not read | a decision not resolved | 177 s |

So the solver no longer changes a single decision at a 0.5 ns cap, but a 1 ns cap does. In the 1 ns run a slow self-triggered decision (decision 4 of +452 mV, residue 55.7 mV) regenerated over several nanoseconds, and the latch firing, the flag capture, start falling and the comparator's reset all fell within one 0.8 ns time step, so the run is not a circuit result. A tighter chgtol did not let the error control see that event, and a larger trtol at a 2 ns cap did not either, so the 0.5 ns cap stays. Of the analysis time, 72% is spent loading the device models and 12% factoring the matrix, and 4.4 Newton iterations are taken per time point.

The convert bench at typical (16.35 us) took 926 s of CPU with four other ngspice runs on the machine, which is 57 CPU-s a simulated microsecond. The capture run above, on a quieter machine, gives 55 CPU-s a microsecond for its analysis alone. Both are above the 40 CPU-s a microsecond that the plan budgets. About 550 of the 2,300 time points a microsecond fall in the 150 ns of a conversion and take most of the iterations, and the rest are tracking and the wait for the next clock.
