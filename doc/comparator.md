# Comparator

The comparator is a floating-inverter amplifier (FIA) followed by a latch that detects the noise-critical moment, after "Energy-scalable FIA comparator with a noise-critical-moment auto-detecting latch", Section II. A large input is meant to fire the latch by itself in low-power mode. A small one runs on into low-noise mode and is decided by trig.

This is a first schematic cut. The low-noise path decides, but the self-trigger fires too late and a systematic offset of about 20 to 30 mV is present at code 16 (see Results).

## Operation

While start is low, every reservoir plate is recharged (top plates to vdd_fia, bottom plates to vss), the FIA outputs fa and fb are reset to vss, and a helper capacitor on each side is charged to vdd_fia. The latch nodes are precharged and the latch tail is cut by a start-gated device, so the outputs and valid are low and no static path exists.

When start rises, the helper joins its output through a transmission gate, so both outputs share charge to mid-supply. The inverters' sources (head and tail) then connect to the low-power reservoir Cr1. Cr1 is made of the floating trim capacitors themselves. When ln_en rises, Cr1 leaves head and tail and the low-noise reservoir Cr2 (freshly charged) takes its place. At the same time each trim capacitor is placed across the outputs, with its polarity set by its bit. Each capacitor carries the voltage the reservoir had left at ln_en, so its differential charge follows the reservoir and not a fixed reference. A fixed unit of the opposite polarity puts code 16 in the middle (net charge is proportional to 2 code - 32). The trim capacitors also act as the low-noise load Cp2.

The latch has a forced input pair (gates on fa and fb, sources on the latch tail) and a pair of lvt noise-critical-moment devices, each with its gate on one FIA output and its source on the other. When the FIA's differential output exceeds their threshold, one latch node falls. A skewed NAND detects it, and with lp_en high it turns on the latch tail. trig turns on the tail in every case. The quench signal (start and not valid) disconnects both reservoirs as soon as valid rises.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| inp, inn | input | array top plates |
| start | input | low resets, rising starts the low-power integration |
| lp_en | input | enables the self-trigger |
| ln_en | input | switches to low-noise mode and applies the trim |
| trig | input | forces the latch |
| trim4..trim0 | input | offset binary trim, 16 in the middle |
| outp, outn | output | decision, both low in reset |
| valid | output | outp or outn, buffered for 60 fF |
| vdd_fia | supply | reservoirs, helper capacitors and trim recharge |
| vdd, vss | supply | latch, logic, buffers |

## Sizes

| Device | Size | Reason |
| --- | --- | --- |
| FIA pmos | pfet_01v8, 8/0.15 | sky130 pfet at L = 0.5 has about 1 V threshold and starved the FIA (see Failures) |
| FIA nmos | nfet_01v8_lvt, 4/0.25 | headroom, so the reservoir can swing at 1.62 V |
| Cr2 | cap_mim_m3_1, 12 x 12 | about 300 fF of low-noise charge |
| Trim unit (Cr1) | cap_mim_m3_1, 1 x 1, MF 1 to 16 and a fixed unit | 2.8 fF, the smallest drawn MIM; 32 units form Cr1 (about 90 fF) |
| Helper Cp1b | cap_mim_m3_1, 3.5 x 3.5 | equals the parasitic load of fa (about 27 fF), so sharing gives mid-supply |
| Forced latch pair | nfet_01v8, 2/0.3 | latch offset divided by the FIA gain |
| Noise-critical-moment pair | nfet_01v8_lvt, 4/0.15 | low threshold, detects the FIA differential output |

## Results

Every figure is from benches/blocks/comparator_tb.sp at typical (tt, 1.8 V, 27 C, T1 = 6 ns, T2 = 16 ns, code 16), with the schematic netlist. Times are from the start edge, and energy is the vdd_fia charge of one 40 ns decision cycle (including the recharge) times the supply.

| Input | lp_en | Decision (ns) | outp | FIA energy (pJ) |
| --- | --- | --- | --- | --- |
| +100 mV | high | 7.49 | high | 0.357 |
| -100 mV | high | 8.91 | low | 0.519 |
| +0.5 mV | low | 17.24 | low (wrong) | 0.680 |
| -0.5 mV | low | 17.24 | low | 0.683 |
| +10 mV | high | 17.26 | low (wrong) | 0.679 |
| +20 mV | high | 17.26 | low (wrong) | 0.674 |
| +30 mV | high | 17.17 | high | 0.670 |
| +40 mV | high | 17.17 | high | 0.667 |
| +60 mV | high | 17.14 | high | 0.653 |

The energy ratio (100 mV over 0.5 mV) is 0.525 against a limit of 0.45. No input self-fires before ln_en (6 ns), so the self-trigger level is above 100 mV. The 100 mV decisions fire on the detector shortly after ln_en, and the smaller inputs wait for trig.

## Failures and fixes

| Symptom | Cause | Fix |
| --- | --- | --- |
| Latch held after start fell | the detector kept the tail on with lp_en high | a start-gated device in series with the tail |
| FIA outputs settled near 0.3 V | the helper capacitor was smaller than the output's parasitic load | helper enlarged to about 27 fF |
| Reservoir swung only 90 mV | pfet_01v8 at L = 0.5 has about 1 V threshold, so the inverters starved | pmos L = 0.15, nmos lvt |
| 1.5 pJ per decision | the head and tail reset devices formed a crowbar through the inverters in reset | removed, head and tail float in reset |
| Self-trigger too slow | the noise-critical-moment devices see at most about 0.6 V of gate drive with their source at about 0.6 V, so they discharge the latch node over several ns | open |

## Open items

- The self-trigger must fire within a few ns at 25 to 60 mV. Options are a higher FIA output swing (outputs reset nearer vss so the lvt devices see less body effect) or a lighter latch node with a separate sense device.
- The systematic offset of 20 to 30 mV at code 16 must be located. The likely cause is the charge step when the trim capacitors move across the outputs at ln_en.
- The noise deck, trim sweeps (codes, 0 and 70 C, 1.62 and 1.98 V), mismatch runs, slow and fast corners and the power-down current check have not been run.
