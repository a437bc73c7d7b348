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

The energy ratio holds at every crossing, and the self-trigger window at two of them. At fast transistors with high passives the MIM capacitance is high, which slows the FIA, but the low-power window follows only the transistors and the supply, so 60 mV fires too late there. That case stays in the project's open items as crossing_fast_passives_high. The former crossing_slow_passives_low item is met.

Probed runs of the same energy deck at this crossing, outside CI (the sign-off deck with the comparator's internal nodes saved), show why the detection is slow there. Each detection device pulls its sense node down only to the other FIA output, and at 60 mV the falling output stays near vmid (0.93 V at this crossing), so the detection NAND sees a low of about 1.05 V at a 1.98 V supply and its output takes about 2 ns to rise before fire. The margin also depends on the edge of start: with a netlist of the start driver's hd cells that carries junction areas and perimeters, the falling output dips 80 mV further and 60 mV fires at 2.78 and 2.86 ns, 1.6 ns before ln_en. The sign-off benches drive start from the kit's cell netlists, which carry no parasitics, and the open item stands on those.
