# SAR logic: delay cells turned valid into a runt clock

To give the flags more setup time, valid was delayed by two dlygate4sd3_1 cells before the clkbuf_8 of the decision clock. In the whole ADC the clock then crept up over about 1 ns and hovered near 1.5 V, and a flag with a stable D input was not captured. valid is only about 1.5 ns wide, because start falls soon after it and the comparator resets, and the delay cells' slow inner edges cannot pass such a pulse cleanly.

The delay is now three clkbuf_1 cells with sharp edges, which give about 0.3 ns of setup time behind the comparator's outputs.
