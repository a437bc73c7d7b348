# Whole ADC: simulation cost

The whole ADC has about 2,200 transistors, 1,916 of them in the 162 hd cells of the logic. One Newton iteration takes about 9.7 ms, and the hd cells need about 6 to 10 iterations a time point, so a microsecond of conversion costs about 3 to 4 minutes of ngspice, three to four times the plan's estimate. A 16-conversion sine therefore takes about an hour at each corner.

The measures taken so far are a 0.5 ns step cap (needed anyway, see the flip-flop note) and a clean operating point. Tighter or looser tolerances and Gear integration were tried on the logic alone and gave no gain. The CI time in the README follows from this, and reducing the logic's cell count is the next lever.
