# Comparator

The comparator is a floating-inverter amplifier (FIA) followed by a StrongARM latch whose cross-connected input devices detect the noise-critical moment, after "Energy-scalable FIA comparator with a noise-critical-moment auto-detecting latch", Sections II and III. A large input fires the latch by itself in low-power mode and quenches the FIA. A small one runs on into low-noise mode and is decided by trig.

This is the first-cut comparator, which the ADC instantiates. Its source is the schematic xschem/comparator.sch, which you edit in xschem or as text, with the reason for each size beside the device. A redrawn comparator that meets its block benches but not yet the whole ADC is described in the redrawn comparator document.

## Operation

While start is low, Cr1 and Cr2 are charged across vdd_fia and vss and disconnected from the FIA, the outputs fa and fb are held at vss, their helper capacitors are charged to vdd_fia, the trim units are held at vss and the latch nodes are precharged high. No static path exists.

When start rises, each output joins its helper and the pair shares charge to about 0.8 V, and Cr1 is switched across the inverters (low-power mode, load Cp1). Each latch node has an nfet_01v8_lvt device with its gate on one FIA output and its source on the other. When the amplified difference passes its threshold, that device pulls its latch node down, the NAND of the latch nodes asserts, and with lp_en high the latch tail turns on. As soon as either output rises, run falls and disconnects both reservoirs, so a large input costs only Cr1's charge.

When ln_en rises first, Cr2 (freshly charged) joins Cr1, the low-noise loads Cp2 join the outputs (again a vss half with a vdd_fia half), and the five trim groups and one fixed unit join the outputs. A unit of a high bit joins fa, a unit of a low bit joins fb, and the fixed unit always joins fb, so the net charge is proportional to code minus 16. trig then turns on the latch tail. The forced pair sits under the cross-coupled nmos, so the latch current passes through the devices that the FIA drives.

| Device group | Size | Reason |
| --- | --- | --- |
| FIA pmos, nmos | 4/0.15 pfet, 2/0.25 lvt nfet | low-power gain against about 25 fF of input load; lvt for headroom at 1.62 V |
| Cr1, Cr2 | 12 and 13.5 um MIM (about 300 and 370 fF) | Cr1 sets the self-trigger level; Cr2 sets the trim step and the noise |
| Cp1, helper | 1 um and 2.2 um MIM | minimum load for low-power gain; helper sized to the node's parasitics for a mid-supply reset |
| Cp2, helper | 5 um and 5.5 um MIM | keeps the outputs in range until trig |
| trim units | 1 um MIM (2.6 fF), binary 1 to 16, plus one fixed | 1.0 mV a code at typical |
| noise-critical-moment devices | 2/0.15 lvt nfet | lowest threshold the kit offers |
| forced pair | 2/0.15 lvt nfet | drive at the slow corner |

## Results

All figures are from the schematic netlist (no layout yet) and were printed by the sign-off benches energy and noise, which use the delay generator itself, and by the comparator trim sweep in benches/blocks, with the first-cut comparator.

| Figure | Typical | Slow | Fast | Run |
| --- | --- | --- | --- | --- |
| Preamplifier energy, 100 mV over 0.5 mV | 0.237 | 0.321 | 0.244 | energy bench, CI run |
| Low-noise decision at 0.5 mV (ns from start) | 16.9 | 35.3 | 15.3 | energy bench, CI run |
| Self-fires at +25, -25, +60, -60, +100 mV | no, no, no, no, yes | no, no, no, no, no | no, no, yes, yes, yes | energy bench, CI run |
| Low-noise input noise (mV rms, 70 C) | | 0.129 | | noise bench, CI run |
| Trim step (mV a code) | 1.014 | | | trim sweep before the redraw, 27 C |
| Trim weight at 0 C, 70 C against 27 C | +5.0%, -5.5% | | | trim sweep, 1.8 V |
| Trim weight at 1.62 V against 1.8 V | +25% | | | trim sweep, 27 C |

## Open items

- The self-trigger level lies between 40 and 70 mV at typical and fast, and above 100 mV at the slow corner, against the planned 25 to 60 mV at every corner. The energy ratio still holds at slow, because a 100 mV decision resolves within 1.2 ns of ln_en there.
- The 0.5 mV decision at the slow corner takes 35 ns from start in the energy bench, against the stretch goal of 30 ns.
- The trim weight rises 25% at 1.62 V. With half a step and the largest correction of 6.3 mV that is 2.1 mV, just over the 2 mV budget at the low supply. It holds at 1.8 V over 0 to 70 C.
- Mismatch has been run only through the trim bench.
