# Comparator: self-trigger level too far apart between the corners

After the reset was fixed, the self-trigger level came out at 69 mV at typical and fast and 100 mV at slow, and raising the low-power gain to bring the slow corner under 60 mV pushed the fast corner's output common mode above 1.3 V, where it never fired even at 200 mV.

Two causes were found. First, the output common mode follows the supply and the thresholds, about 0.65, 0.85 and 1.1 V at slow, typical and fast, and the FIA can only produce a difference of twice the distance from the common mode to head or tail. With the 0.15 um pmos, head settles at 1.54 V at fast and leaves too little room above a 1.2 V common mode. Second, the detection devices discharged the latch nodes themselves, about 12 fF with the cross-coupled pair and the output buffer, so they needed 0.7 to 0.8 V of difference at slow to fire before ln_en.

The detection devices now discharge their own sense nodes of about 4 fF, which fire the latch through a symmetric NAND, an AOI gate and the fire NOR, and the latch then decides from the forced pair. The pmos length went to 0.18 um, which keeps head near 1.65 V at fast and still lets the pmos drive at 1.62 V. The energy bench now fires at 60 mV and not at 25 mV at all three corners.
