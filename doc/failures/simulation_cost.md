# Whole ADC: simulation cost

The first whole ADC had about 2,200 transistors, 1,926 of them in the hd cells of the logic, and cost 120 to 150 CPU-s a simulated microsecond, so a 16-conversion sine took about an hour at each corner. The logic's 44 flip-flops were 62% of its transistors.

The logic now has 1,052 transistors (128 cells, 11 of them flip-flops), against 273 in the analog blocks. Every transient deck of the whole ADC or its front end sets `.option klu bypass=1`. KLU is not set in the sign-off configuration, because it breaks .noise.

## Step size

The capture deck (three conversions, 3.2 us, typical, first-cut comparator and transmission gate) was run with the same netlist under these settings. The codes are the three conversions of +452 mV, -601 mV and -601 mV.

| Solver, step | Codes | Decisions against the first row | ngspice analysis time |
| --- | --- | --- | --- |
| KLU with bypass, 0.5 ns cap | 712, 245, 245 | reference | 178 s, 7,982 time points, 35,381 iterations |
| SPARSE, 0.5 ns cap | 712, 245, 245 | all 33 equal | 334 s |
| KLU with bypass, 1 ns cap | 711, 179, 243 | several lost | 109 s |
| KLU with bypass and chgtol 1e-15, 1 ns cap | | a decision not resolved | 177 s |
| KLU with bypass and trtol 2, 2 ns cap | | a decision not resolved | 255 s |

So the solver no longer changes a single decision at a 0.5 ns cap, but a 1 ns cap does. In the 1 ns run a slow self-triggered decision (decision 4 of +452 mV, residue 55.7 mV) regenerated over several nanoseconds, and the latch firing, the flag capture, start falling and the comparator's reset all fell within one 0.8 ns time step. A tighter chgtol or trtol did not let the error control see that event. Each variant is the capture deck with its `.option klu bypass=1` line or its `tran` line changed as the table says.

Of the analysis time, 72% is spent loading the device models and 12% factoring the matrix, and 4.4 Newton iterations are taken per time point. Only about 550 of the 2,300 time points a microsecond fall in the 150 ns of a conversion, and the rest are tracking and the wait for the next clock, where nothing switches. The whole-ADC decks therefore keep the step near 0.5 ns only while a conversion runs. A behavioural source in the fixture, which loads only its own capacitor, carries a 350 MHz tone while clk and done are both low, and the error control keeps the step short to follow it. Elsewhere the step may grow to 5 ns. With the bootstrapped switch, the same capture deck gives 707, 251 and 250 with the 0.5 ns cap throughout and 708, 251 and 251 with the paced step, where decision 9 of the first conversion, at a residue of 0.6 mV, goes the other way and the code moves by 1 LSB. These took 205 s and 120 s of CPU.

## Cost

| Run | CPU | Simulated | CPU-s a microsecond |
| --- | --- | --- | --- |
| Convert bench, typical, 0.5 ns cap, transmission gate, four other runs on the machine | 926 s | 16.35 us | 57 |
| Convert bench, typical, paced step | 733 s | 16.35 us | 44.8 |
| Convert bench, slow, paced step | 777 s | 16.35 us | 47.5 |

These are above the 40 CPU-s a microsecond that the plan budgets, after three attempts: the smaller logic with KLU, a coarser step with tighter error control, and the paced step. Each convert run stays under 15 minutes. The trim bench's front end paces its step the same way, at about 0.05 ns from trig until valid, because the latch resolves within a fraction of a nanosecond and coarse steps can move a forced decision by millivolts.

## With the redrawn comparator

The capture deck was run again at typical with the redrawn comparator (single 0.5/1 latch tail, low-threshold output stage, bypass on). KLU and SPARSE at the paced 0.5 ns step gave 709, 248, 248 and 710, 248, 248, within 1 LSB; SPARSE took 208 s of CPU. With the pacing tone halved, so that the step grows to about 1 ns during conversions, a decision of the first conversion ended without an output (start rose at 452 ns and no decision followed), so the 1 ns cap still does not agree and stays open. These runs were made on copies of the deck with the `.option` line or the pacing tone changed, and were not repeated with the present two-device tail or with bypass off.

With bypass on, the convert bench cost 366 CPU-s at typical (22.4 CPU-s a simulated microsecond). Bypass lost a logic latch state (design failure note on device bypass) and is now off, and the same bench then took 714 CPU-s at typical and 707 at fast with other runs sharing the machine (43.7 and 43.2 CPU-s a microsecond), against the plan's 40.

## With the charge tolerance set

The decisions that differed between solvers, caps and bypass came from the error control's charge tolerance (design failure note on the charge tolerance). With `.option klu bypass=1 chgtol=1e-16` in every whole-ADC deck, the capture deck at typical with the extracted comparator gave these codes. Each run is a copy of the deck that signoff wrote, with its `.option` line, its `tran` line or the pacing tone changed, run with signoff's own .spiceinit; the CPU times were taken while up to six other runs shared the machine.

| Solver, bypass, chgtol, step | Codes | Decisions against the first row | CPU |
| --- | --- | --- | --- |
| KLU, on, 1e-16, paced 0.5 ns | 711, 247, 247 | reference | 259 s |
| KLU, on, 1e-16, paced 1 ns (tone halved) | 711, 247, 247 | all 33 equal | 262 s |
| SPARSE, on, 1e-16, paced 0.5 ns | 711, 247, 247 | all 33 equal | 554 s |
| KLU, off, 1e-15, paced 0.5 ns | 711, 247, 247 | all 33 equal | not timed |
| SPARSE, off, 1e-15, paced 0.5 ns | 711, 247, 247 | all 33 equal | 387 s |
| KLU, off, 1e-15, paced 1 ns (tone halved) | 707, 247, 247 | decisions 8 and 9 of the first conversion moved the array together | 200 s |
| KLU, on, 3e-16, paced 1 ns (tone halved) | 711, 247, 247 | all 33 equal | 202 s |
| KLU, on, 3e-16, paced 2 ns (tone quartered, 2 ns cap) | 711, 247, 247 | all 33 equal | 208 s |
| KLU, on, 3e-16, paced 0.5 ns, signoff sim with the tone off in power-down | 711, 247, 247 | codes equal | 228 s |

At chgtol 1e-15 a 1 ns cap still let an arming latch switch inside one step: the error control scales the tolerance by trtol (7), so it must lie below a net's switched charge divided by seven. At 1e-16 and at 3e-16 the codes no longer depend on the solver, the cap or bypass. The last decision of each conversion, at a residue under 1.5 mV, agrees in every run. At slow, with 3e-16, the capture deck gave 709, 249 and 249 at the paced 0.5 ns step and at the halved tone with a 1 ns cap, with all 33 decisions equal (226 and 217 CPU-s), and at fast 713, 244 and 244 at 0.5 ns against 713, 245 and 244 with 1e-16, where decision 11 of the second conversion, at a residue of 0.5 mV, went the other way. The decks now use 3e-16, which costs about a fifth less than 1e-16.

The convert bench now converts its 16 samples in two transients of eight, side by side (benches/convert.py), each from reset with its own clock before the first sample and the sine shifted by eight periods in the second, and gives the same 16 codes as one transient (9.724 bits at typical with the extracted comparator, both ways). At typical it took 1,280 CPU-s for the two parts, 10 min 52 s of wall time with only short runs alongside: 76.6 CPU-s a simulated microsecond, against the plan's 40. In one transient the same conversions took about 1,320 CPU-s at typical, 1,220 at fast and 1,520 at slow (read from the process table every 20 s), with up to six other runs on the machine. Without the pacing tone, or with it at a quarter of its rate and a 2 ns cap, the capture deck took 263 and 271 CPU-s against 259 with the same decisions, so the error control, not the tone, now sets the step during conversions; the tone stays as a floor.

The convert bench at 3e-16 gave the same codes as at 1e-16 at slow and fast, and at typical all but one: sample 6 converts to 559 against 560, so the typical ENOB reads 9.785 against 9.724 bits. The same sample gave 559 at 1e-15. The CI run with 3e-16 took 1,885 s against 2,031 s with 1e-16, still above the 30 minutes planned (listed as ci_time in signoff/pending).

## With the reservoir connected after the reset

The two capture decks that the clean-clone CI run of commit 4290b80 wrote (KLU with bypass, chgtol 3e-16, the paced 0.5 ns step) were run again outside CI on copies: once with `.option bypass=1 chgtol=3e-16` (SPARSE) in the fixture, and once with the pacing tone halved and the `tran` line's cap at 1 ns. Both gave the CI run's 44 decisions and codes, 710 and 248 for +452 mV then -601 mV and 248 and 248 for -601 mV twice; the residues at each decision's start agreed within 0.1 mV.
