# Comparator

The comparator is a floating-inverter amplifier (FIA) followed by a StrongARM latch, with a pair of cross-connected detection devices that sense the noise-critical moment, after "Energy-scalable FIA comparator with a noise-critical-moment auto-detecting latch", Sections II and III. A large input fires the latch by itself in low-power mode and quenches the FIA at once. A small one runs on into low-noise mode, where the larger reservoir, the larger loads and the trim capacitors are switched in, and trig forces the latch.

Its source is the schematic xschem/comparator.sch, which you edit in xschem or as text, with the reason for each size beside the device. The drawing is described in the comparator layout document. The present FIA joins its own nodes in reset instead of pulling them to the rails, which removed the fixed charge that every decision of the earlier drawn comparator spent (design failure notes on the FIA's reset charge, on the extracted self-trigger and on an aborted decision's reset).

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| inp, inn | input | top plates of the two arrays |
| start | input | low resets the comparator, rising starts a decision |
| lp_en | input | high enables the self-trigger (decisions 1 to 5) |
| ln_en, trig | input | from the delay generator: low-noise mode, then the forced decision |
| trim4 to trim0 | input | offset trim, offset binary, code 16 in the middle |
| vmid | input | the delay generator's 0.9 V tap, to which the FIA's nodes are joined in reset |
| outp, outn | output | both low in reset, one rises with the decision; each drives about 35 fF |
| valid | output | rises two gates after outp or outn; drives about 10 fF |
| vdd_fia | supply | the FIA's own supply, tied to vdd in the top |
| vdd, vss | supply | |

## Operation

In reset, transmission gates join fa, fb, head and tail to each other and head to vmid, so neither inverter conducts whatever the top-plate voltage. Cr1 and Cr2 are disconnected and recharged across vdd_fia and vss. The low-noise load nodes and the trim units' middle nodes are held at vss, and the low-noise load helpers at vdd_fia. The latch nodes, the latch's inner nodes, the latch tail and the two sense nodes are precharged to vdd, and the inner nodes and the latch tail stay precharged until fire rises. No node is left floating and no path conducts, so the comparator draws only leakage in reset.

The FIA's resets are driven by reset and reset_b, made from resting = not (start or cr1_on or low_noise), so they switch on only after every reservoir and load switch has opened. Normally a decision ends at fire, which has opened them already, and the reset follows start within three gates. A decision that start cuts short still resets cleanly.

When start rises, the joining gates let go first, and only then does run rise and switch Cr1 across head and tail (low-power mode): run is a NOR3 of start_b, fire and reset, so the reservoir never drives the FIA while its nodes are still joined (design failure note on the reservoir connected before the reset let go). Head jumps above the joined level and the tail below it, and the FIA integrates on its outputs. The charge that the outputs pass to the tail while they integrate is not lost: joining the nodes again in reset returns it, so vdd_fia only refills what the reservoirs delivered. Each detection device has its gate on one FIA output and its source on the other, so it discharges its own sense node once the FIA's differential output passes its threshold. With lp_en high, the NAND of the sense nodes fires the latch tail. Fire also ends run, which opens both reservoir switches and blocks low-noise mode, so a large input costs only part of Cr1's charge, and the latch resolves on the held outputs through the forced pair.

If the latch has not fired when ln_en rises, Cr2 (freshly charged) joins Cr1, and each output joins its low-noise load node and load helper. Each trim group is steered statically to fa_load for a high bit and to fb_load for a low one, and one fixed unit always goes to fb_load, so the differential charge that the units take from the outputs is proportional to the code minus 16. trig then fires the latch, which opens the reservoirs as well.

The trim acts in low-noise mode only, so the low-power offset is the untrimmed one. The load helpers are about four times the outputs' low-power load, which sets the level that the trim units charge to and keeps the trim weight within 8% over the supply range.

Note that a detection device can pull its sense node down only to the lower output's level, which sits near 0.9 V at the fast corner where the p-channel pair is strong. The NAND's 2 um p-channel devices over 0.35 um n-channel stacks therefore switch with the sense node well above mid-supply, and the 14 um Cr1 gives the extracted FIA, whose outputs each carry about 26 fF of wiring, the gain to fire at 60 mV in time at every corner.

## Sizes

| Device group | Size | Reason |
| --- | --- | --- |
| FIA pmos | pfet 16/0.18, 2 fingers | offset sigma; L 0.18 keeps head high at the fast corner |
| FIA nmos | lvt nfet 8/0.8, 2 fingers | offset sigma; long and narrow it adds little input capacitance; lvt for headroom at 1.62 V |
| joining gates | five transmission gates, nfet and pfet 0.42/0.15 | fa to fb, fa and fb to head, head to tail, head to vmid; a few fF settle well inside the reset, and fa and fb each see one gate to the other output and one to head |
| reset gate | NOR3 of 1 um pfets over nfets of 1 um (start) and 0.42 um, then two inverters of 2/1 um | the resets wait for every switch to open; reset drives the trim units' middle-node resets too; the start nfet lets the reset go within a gate of start |
| run gate | NOR3 of start_b, fire and reset: three 2 um pfets in series, reset's nearest run, over 0.42 um nfets | Cr1 connects only once the reset has let go, promptly at slow |
| Cr1 | 14 um MIM, about 420 fF | low-power charge that fires 60 mV at least 1 ns before ln_en at every corner, extracted |
| Cr2 | 16 um MIM, about 540 fF | low-noise charge |
| low-noise load helpers | 7.5 um MIM, about 120 fF | four times the low-power load, and a trim weight that moves under 10% over the supply |
| trim unit | two 1 um MIM in series, about 1.3 fF | half the charge of the kit's smallest MIM |
| trim groups | units, steering switches and middle-node resets repeated 1, 2, 4, 8, 16 times (mult) | binary parasitics, so the steps stay even |
| recharge switches, reservoir switches | 2 um; 4 um pfet to head, 2 um nfet to tail | recharge within the reset; little drop |
| detection devices | lvt nfet 1.5/0.15 | lowest threshold the kit offers; each loads fa and fb with a gate and a source, so small is fast |
| detection NAND | pfets 2/0.15, nfets 0.42/0.35 in two stacks | switches while a sense node is still above mid-supply |
| forced pair | lvt nfet 8/0.15 | drive from the low output level at the slow corner; its offset is divided by the low-noise gain |
| cross-coupled pair | 1 um | regeneration after trig |
| latch tail | two nfet 0.42/1.6 in parallel | slow onset, so the forced pair sets the imbalance before the cross-coupled pair regenerates (design failure note on the redrawn comparator in the ADC) |
| first output stage | nfet 1.0, pfet 0.42 | switches near 0.5 V, so a latch node that has only started to fall passes no runt to the logic |
| later output stages | 0.84/1.68, 2/4 | 35 fF of logic on outp and outn |

## Results

The energy bench below is the comparator sign-off's (`signoff sim signoff/comparator.toml energy --corner NAME`), on the extracted netlist with the delay generator's schematic; the trim bench and the noise bench are signoff/adc.toml's, on the same extraction. Their figures come from the clean-clone CI run of commit 78e5115. The block testbenches in benches/blocks simulate the schematic netlist unless a row says otherwise. The crossings are in the crossing corners document.

| Figure | Typical | Slow | Fast | Bench |
| --- | --- | --- | --- | --- |
| Preamplifier energy, 100 mV over 0.5 mV (at most 0.45), extracted | 0.2275 | 0.2256 | 0.2327 | energy |
| FIA energy at 100 mV, 0.5 mV, extracted (fJ) | 238, 1047 | 149, 660 | 360, 1548 | energy |
| Latch fires at 100 mV, +60, -60 mV, from start, extracted (ns) | 2.80, 4.04, 4.09 | 5.71, 9.43, 9.70 | 2.01, 2.83, 2.89 | energy |
| ln_en from start, T1 (ns) | 6.59 | 14.23 | 4.77 | delay generator testbench |
| Fires before ln_en at +25 and -25 mV, extracted | no | no | no | energy |
| Low-noise decision at 0.5 mV, from start, extracted (ns) | 17.3 | 29.1 | 14.6 | energy |
| Preamplifier energy ratio, schematic | 0.155 | 0.150 | | energy ledger |
| Low-noise input noise at 70 C, estimate, extracted (mV rms) | | 0.104 | | noise |
| Trim weight at 27 C, 1.8 V, schematic (mV a code) | 0.895 | | | comparator trim sweep |
| Trim steps over all 31 codes, schematic (mV) | 0.879 to 0.916, monotonic | | | comparator trim sweep |
| Trim range, codes 0 and 31, schematic (mV) | +14.32, -13.41 | | | comparator trim sweep |
| Trim weight at 0 C, 70 C against 27 C, schematic | +2.3%, -2.2% | | | comparator trim sweep |
| Trim weight at 1.62 V, 1.98 V against 1.8 V, schematic | +7.8%, -6.7% | | | comparator trim sweep |
| Offset after +300 mV and after -300 mV, 3 ns reset (mV) | -0.20, +0.19 | | | comparator offset after a decision |
| Input capacitance in reset, top plate at 0.6, 0.9, 1.2 V (fF) | 20.7, 21.0, 26.6 | | | comparator input capacitance |
| Power at 1 MS/s, FIA and latch, schematic (uW) | 16.8 | | | comparator conversion |
| Power at 1 MS/s, FIA and latch, extracted (uW) | 28.0 (8.6 pJ from vdd_fia, 19.3 pJ from vdd) | | | comparator conversion with the extracted netlist |

The trim rows above are the schematic's in its block testbench, which drives vmid from a 0.9 V source and ln_en and trig at fixed times. The drawn comparator's step in the macro is larger, and no project bench reports it, so the code is taken from the shorted-input search (trim bench), never computed from a measured offset and the step. The drawn comparator's weight over supply and temperature was not swept; the measured bound is the trim bench's below, at most 1.09 mV after trim.

Offsets and self-trigger levels of the 16 fixed-seed samples, trimmed at typical, 27 C and 1.8 V and re-measured at 0 and 70 C, with the extracted comparator (`signoff sim signoff/adc.toml trim --corner typical --samples 16 --at temp=0`, and the same at temp=70):

| Worst of 16 samples (mV) | 0 C | 70 C |
| --- | --- | --- |
| Low-noise offset before trim | 7.34 | 7.34 |
| Low-noise offset after trim (at most 2) | 0.78 | 1.09 |
| Low-power offset (untrimmed by design, inside 37.5) | 7.32 | 7.32 |
| Self-trigger levels, smallest and largest magnitude | 39.55, 54.79 | 34.28, 48.93 |

The model bench without mismatch finds the two self-trigger edges at +43.7 and -45.4 mV at typical (level 44.5 mV, low-power offset 0.88 mV), +48.9 and -49.5 mV at slow and +42.5 and -44.2 mV at fast. The trim bench and the model bench judge a decision self-fired when the latch's fire node rises before ln_en, as the energy bench does.

## Energy ledger

The energy ledger testbench splits the vdd_fia charge of a decision by the node group that each supply branch refills: the outputs (fa, fb, and the output helpers where a comparator has them), head, tail, Cr1, and Cr2 with the low-noise loads and trim units. It drives the comparator and the delay generator exactly as the energy bench does, with every element terminal on vdd_fia on its own 0 V source, and integrates each branch over the 100 mV and the 0.5 mV request windows, reset included. The branches add up to the whole vdd_fia charge within 0.001%. It uses the kit's SPICE netlists of the start handshake cells, so its extracted totals differ by under 1% from the comparator sign-off, whose handshake cells are extracted, and its slow section loads the inputs with 2.9 pF rather than 2.3 pF.

The first table was run on the comparator of commit 49b58d5, before the redesign: its schematic netlist, and the extracted netlist that `signoff sim signoff/comparator.toml energy --corner typical` wrote.

| Group, energy per decision (fJ) | Schematic, typical, 100 mV | 0.5 mV | Extracted, typical, 100 mV | 0.5 mV | Schematic, slow, 100 mV | 0.5 mV | Extracted, slow, 100 mV | 0.5 mV |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Outputs and helpers | 76.2 | 70.5 | 131.8 | 146.5 | 68.4 | 55.4 | 124.3 | 134.6 |
| Head | 7.9 | 9.1 | 8.5 | 14.3 | -2.8 | -3.2 | -16.8 | -14.0 |
| Tail | 55.5 | 45.2 | 108.3 | 102.3 | 46.2 | 36.5 | 107.9 | 95.0 |
| Cr1 | 245.8 | 468.8 | 363.5 | 511.3 | 140.4 | 266.2 | 186.1 | 325.4 |
| Cr2, low-noise loads and trim | 0.0 | 345.4 | 0.0 | 413.9 | 0.0 | 268.6 | 283.9 | 325.2 |
| Wells and other | 0.1 | 0.2 | -0.2 | 0.0 | 0.1 | 0.0 | 0.1 | -0.1 |
| Total | 385.4 | 939.3 | 612.0 | 1188.4 | 252.3 | 623.6 | 685.6 | 866.3 |
| Ratio | 0.410 | | 0.515 | | 0.405 | | 0.791 | |

The outputs and the tail were a fixed cost. Both were reset to vdd_fia, so their refill cost about 240 fJ of every extracted decision at typical, whatever the input, and the wiring doubled it against the schematic. At slow the extracted 100 mV decision was not decided before ln_en, so it paid for Cr2 as well. Head returned charge at slow; a short run showed head and Cr1's top plate about 0.12 V above vdd_fia after start, which points to the tail's reset charge lifting the floating Cr1, but this was not examined further.

The second table was run on the present comparator (commit 78e5115): its schematic netlist, and the extracted netlist that the comparator sign-off's energy bench wrote at typical.

| Group, energy per decision (fJ) | Schematic, typical, 100 mV | 0.5 mV | Extracted, typical, 100 mV | 0.5 mV | Schematic, slow, 100 mV | 0.5 mV | Extracted, slow, 100 mV | 0.5 mV |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Outputs | 0.0 | 0.0 | -1.0 | 0.5 | 0.0 | 0.0 | -1.7 | 1.4 |
| Head | 0.0 | 0.0 | -0.2 | 0.1 | 0.0 | 0.0 | -0.3 | 0.3 |
| Tail | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| Cr1 | 144.7 | 290.2 | 243.9 | 308.9 | 89.4 | 151.3 | 158.9 | 159.9 |
| Cr2, low-noise loads and trim | -0.2 | 640.0 | -0.2 | 733.9 | 0.1 | 424.0 | -0.4 | 491.5 |
| Wells and other | -0.7 | 0.6 | -3.6 | 2.7 | -3.1 | 1.3 | -7.3 | 6.2 |
| Total | 143.8 | 930.7 | 239.0 | 1046.0 | 86.4 | 576.5 | 149.2 | 659.2 |
| Ratio | 0.155 | | 0.228 | | 0.150 | | 0.226 | |

The outputs, head and tail now take no supply charge: joining them in reset returns what they exchanged while the FIA integrated. A self-fired decision costs only part of Cr1's charge, and a low-noise one adds Cr2 and the load helpers, so the ratio follows the reservoirs. The extracted 100 mV decision takes more of Cr1 than the schematic's, because the outputs' wiring slows the FIA and the latch fires later.

## Testbenches

| Bench | Command | What it prints |
| --- | --- | --- |
| energy | `signoff sim signoff/comparator.toml energy --corner NAME` | energy, decision time, fire time and self-firing of 100 mV, 0.5 mV, then plus and minus 25 and 60 mV back to back; trigger_margin_ns, trigger_in_window, ratio, decision_ns |
| noise | `signoff sim signoff/adc.toml noise --corner slow -j 1` | low-noise input noise at 70 C from .noise at mid-integration |
| trim | `signoff sim signoff/adc.toml trim --corner typical --samples 16 --at temp=0 -j 4` | trim code, offsets before and after trim in both modes and the self-trigger levels, for each of the 16 samples (about 15 minutes on four cores) |
| comparator trim sweep | `python3 comparator_trim.py` in benches/blocks | offset at every code, the steps, and the weight at 0 and 70 C and 1.62 and 1.98 V (about 10 minutes) |
| comparator offset after a decision | `python3 comparator_history.py` in benches/blocks | the offset bisected once after a +300 mV and once after a -300 mV decision |
| comparator input capacitance | `ngspice -b comparator_input.sp` in benches/blocks | input capacitance in reset at three top-plate levels |
| comparator conversion | `ngspice -b comparator_tb.sp` in benches/blocks | the 11 decisions of one conversion, their energy, and the power at 1 MS/s |
| energy ledger | `python3 energy_ledger.py NETLIST CORNER` in benches/blocks | vdd_fia energy per node group at 100 mV and 0.5 mV, with the check against the whole supply (about 10 s a corner) |
| comparator reset current | `ngspice -b comparator_reset.sp` in benches/blocks | supply current with start low at ff, 1.98 V, 70 C |

The block testbenches in benches/blocks drive vmid from a 0.9 V source, as the delay generator holds it within 40 mV at every corner, and ln_en and trig at fixed times. The energy, noise, trim and model benches use the delay generator itself.

## Planted faults

Three deliberate slips are planted, each as a patch that the sign-off applies to a copy. tests/faults/detection_gate_own_side.patch gives each detection device its gate on its own side's output, so the latch never fires by itself and every decision pays for low-noise mode: signoff/adc.toml aims it at the energy_ratio row. tests/faults/forced_pair_crossed.patch crosses the forced pair's gates in the schematic and the drawing alike, so every decision goes the wrong way: signoff/adc.toml aims it at the energy_decisions row, which counts the energy bench's six decisions that go the way of their input. tests/faults/latch_gate_own_side.patch crosses the cross-coupled gates in the drawing only, and the comparator sign-off's lvs check catches it.

## Open items

- The latch nodes are precharged to vdd and float during a decision, and the start and fire edges lift them above vdd, so the latch's n-channel devices and its first output stage see more than 1.98 V at 1.8 V and above. No bench of the project measures these nodes' voltage.
- The latch and control logic take about 19.3 pJ a conversion from vdd when extracted, against about 9 pJ on the schematic, mostly the wiring of fire, reset, reset_b and the control nets, so the comparator's extracted power at 1 MS/s (28.0 uW) is not below the 27.6 uW of the drawn comparator before the redesign, although the FIA's part fell from 10.5 to 8.6 pJ. The vdd part rose from 18.6 to 19.3 pJ with the changes to the run and reset gates.
- A larger part of a 60 mV or 100 mV decision's energy goes to Cr1 when extracted than on the schematic, because the outputs' wiring halves the low-power gain. Narrower output wiring would let Cr1 shrink.
- Each detection device pulls its sense node down only to the other output's level, near vmid, so the detection NAND works from a low of about 1 V. With the reservoir now connected after the reset, 60 mV fires at least 1.47 ns before ln_en at every corner and crossing, but a detection stage with a full low level would leave more margin.
- In reset the lvt input pair's drains and sources sit at vmid, so a top plate above about 1.1 V begins to form a channel, and the comparator adds up to about 28 fF to the top plate's parasitic at 1.56 V. The model carries it; a reset level nearer the top of the input range would remove it.
