# Crossing corners

The sign-off corners pair slow transistors with high passives at the low supply and cold, and fast transistors with low passives at the high supply and hot. The ranges of the specification also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI, with `make crossings` (benches/crossings/run.sh). Slow and cold is the sign-off slow corner itself (ss, 1.62 V, 0 C), whose runs are in the README.

| Crossing | Process, supply, temperature, passives |
| --- | --- |
| fast_low_supply | ff, 1.62 V, 70 C, res and cap low |
| fast_passives_high | ff, 1.98 V, 70 C, res and cap high |
| slow_passives_low | ss, 1.62 V, 0 C, res and cap low |

The corners are defined in benches/crossings/crossings.toml for the sign-off benches and in benches/blocks/corners.lib for the sampling switch's testbench. Every figure below is from the schematic netlists of the commit that added this page, with the drawn comparator not yet in the deck.

## Results

| Bench | Figure | fast_low_supply | fast_passives_high | slow_passives_low |
| --- | --- | --- | --- | --- |
| sampling switch (tgate_tb.sh) | on-resistance spread over 0.3 to 1.5 V (Ohm, at most 600) | 75 | 15 | 37 |
| energy | preamplifier energy, 100 mV over 0.5 mV (at most 0.45) | 0.428 | 0.386 | 0.465 |
| energy | self-trigger between 25 and 60 mV | yes | yes | no (no self-fire at 60 mV) |
| energy | low-noise decision at 0.5 mV (ns) | 16.9 | 20.7 | 21.6 |
| capture (whole ADC) | codes of +452 mV, -601 mV, -601 mV | 711, 247, 247 | 709, 249, 250 | 710, 247, 247 |
| capture (whole ADC) | decisions against their residue | all 33 right | all 33 right | all 33 right |

The whole ADC converts every decision of the capture pairs right at each crossing, and the sampling switch keeps its spread far inside the budget.

The comparator misses at slow_passives_low. With slow transistors and low MIM capacitance the low-power gain falls, so the self-trigger no longer fires at 60 mV, and the 100 mV decision runs longer before it fires, which raises the energy ratio to 0.465. The ADC still converts right there, because a decision that does not fire by itself runs on in low-noise mode. The case is listed in the project's open items as crossing_slow_passives_low and has not been mended yet.

## With the extracted comparator

Once the drawn comparator was extracted into the whole ADC, with its latch's inner nodes held until fire and the whole-ADC decks at chgtol 3e-16, the energy and capture benches were run again at each crossing, outside CI, on commit aa4a0ad (`signoff sim benches/crossings/crossings.toml BENCH --corner NAME -j 1`). The sampling switch did not change, so its figures above stand.

| Bench | Figure | fast_low_supply | fast_passives_high | slow_passives_low |
| --- | --- | --- | --- | --- |
| energy | preamplifier energy, 100 mV over 0.5 mV (at most 0.45) | 0.5185 | 0.4961 | 0.8406 |
| energy | decided before ln_en at +60 and -60 mV, not at +25 and -25 mV | no (neither 60 mV input) | yes | no (not even 100 mV) |
| energy | low-noise decision at 0.5 mV (ns) | 21.0 | 23.6 | 40.8 |
| capture (whole ADC) | codes of +452 mV, -601 mV, -601 mV | 712, 245, 245 | 709, 249, 249 | 712, 246, 246 |
| capture (whole ADC) | decisions against their residue | all 33 right | all 33 right | all 33 right |

The whole ADC still converts every decision of the capture pairs right at each crossing. The energy ratio misses at every crossing, as at the sign-off corners, and the self-trigger misses at two of them; both stay in the project's open items (energy ratio, self-trigger level and crossing_slow_passives_low).

## With the redesigned comparator

After the FIA's reset, modes and low-power window were redesigned (comparator document), the energy and capture benches were run again at each crossing, outside CI, with the comparator extracted from the present drawing (`signoff sim benches/crossings/crossings.toml BENCH --corner NAME -j 1`), and the delay generator's testbench at each crossing section of corners.lib. The sampling switch did not change, so its figures above stand.

| Bench | Figure | fast_low_supply | fast_passives_high | slow_passives_low |
| --- | --- | --- | --- | --- |
| energy | preamplifier energy, 100 mV over 0.5 mV (at most 0.45) | 0.2367 | 0.2174 | 0.2604 |
| energy | latch fires at +60 and -60 mV, from start (ns) | 3.91, 4.06 | 4.29, 5.06 | 11.75, 12.35 |
| delay generator | ln_en from start, T1 (ns) | 7.54 | 4.70 | 13.61 |
| energy | 60 mV of either sign fires at least 1 ns before ln_en, 25 mV does not fire before it | yes | no (+60 mV under 0.5 ns before, -60 mV after) | yes |
| energy | low-noise decision at 0.5 mV (ns) | 18.2 | 16.8 | 28.0 |
| capture (whole ADC) | codes of +452 mV, -601 mV, -601 mV | 711, 246, 246 | 709, 250, 250 | 711, 247, 247 |
| capture (whole ADC) | decisions against their residue | all right | all right | all right |

The energy ratio held at every crossing, and the self-trigger window at two of them. At fast transistors with high passives 60 mV fired too late. The first explanation, that the high MIM capacitance slows the FIA while the low-power window follows only the transistors and the supply, did not hold. Probed runs of the same energy deck at this crossing, outside CI (the sign-off deck with the comparator's internal nodes saved), showed that the reservoir Cr1 was connected while the FIA's joining gates still held its nodes together, so the FIA lost its first differential and the detection NAND, which sees the falling output's level as its low, took about 2 ns to fire. How long the two overlapped depended on the edge of start: with a netlist of the start driver's hd cells that carries junction areas and perimeters, 60 mV fired at 2.78 and 2.86 ns, 1.6 ns before ln_en (design failure note on the reservoir connected before the reset let go).

## With the reservoir connected after the reset

The comparator's run is now a NOR3 of start_b, fire and reset, so Cr1 connects only once the reset has let go, and the delay generator's low-power window is about 3% longer to give the reset that time at slow. The energy bench was run again at each crossing, outside CI, on the circuits of commit 78e5115 (`signoff sim benches/crossings/crossings.toml energy --corner NAME -j 1`, which extracts the present drawing), and the delay generator's testbench at each crossing section of corners.lib. The capture bench, which now converts its two pairs side by side, was run at each crossing on the same commit.

| Bench | Figure | fast_low_supply | fast_passives_high | slow_passives_low |
| --- | --- | --- | --- | --- |
| energy | preamplifier energy, 100 mV over 0.5 mV (at most 0.45; at most 0.40 asked) | 0.2345 | 0.2049 | 0.2590 |
| energy | latch fires at +60 and -60 mV, from start (ns) | 3.97, 4.02 | 2.62, 2.66 | 12.07, 12.56 |
| delay generator | ln_en from start, T1 (ns) | 7.71 | 4.77 | 14.23 |
| energy | 60 mV of either sign fires at least 1 ns before ln_en | yes (decided and start low before ln_en) | yes (1.87 ns before) | yes (1.47 ns before) |
| energy | 25 mV of either sign does not fire before ln_en | yes | yes | yes |
| energy | low-noise decision at 0.5 mV (ns) | 18.4 | 16.9 | 28.6 |
| capture (whole ADC) | codes of +452 then -601 mV, and of -601 mV twice | 711, 246; 246, 246 | 709, 250; 250, 250 | 711, 247; 247, 247 |
| capture (whole ADC) | decisions against their residue | all right | all right | all right |

The energy ratio and the self-trigger window hold at every crossing, and the former open item crossing_fast_passives_high is met.
