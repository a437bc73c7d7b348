# Comparator: a 1.0 mV trim step needed a large low-noise reservoir

The trim step is the differential charge of one unit over the low-noise gain, and that gain is the FIA's gm/I times the charge it integrates. With 1 um MIM units (2.65 fF, the kit's smallest), Cr2 of 17 um (about 600 fF) still gave 1.07 mV a code, and extrapolation put a 1.0 mV step near 19 um, with each low-noise decision well above 1 pJ.

Each unit is now two 1 um MIM in series (1.3 fF), with its middle node reset to vss, so the same step needs half the charge. Cr2 is 9.4 um and a low-noise decision takes about 0.93 pJ at typical. The steering switches and the reset devices are repeated with the units (mult), so every parasitic stays binary and the steps stay within 0.08 mV of each other.
