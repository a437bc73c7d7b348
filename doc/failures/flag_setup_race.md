# SAR logic: decision flags missed their capture

In the first cut, each decision's flags were flip-flops whose D inputs followed outp and outn through two gates and whose clock was valid through a few buffers. The whole ADC lost the move of a decision in many conversions (for example decision 2 of +452 mV at typical: outn stayed high from 315.07 to 315.84 ns with decision 2 pending, the flag clock rose at 315.23 ns, and the flag stayed low). valid rises together with outp and outn, and the kit's hd cell netlists carry no junction or wire capacitance, so a chain of buffers added only about 0.16 ns of setup time.

A second fault, which seemed to depend on the previous sample, came from the same netlists. With no capacitance on their inner nodes, unclocked flip-flops settled in their other state within one Newton solve, and the same deck gave other codes when only the linear solver changed (SPARSE 644, 644, 640 against KLU 608, 384, 645). Six more clkbuf_1 cells ahead of the clock were tried and did not close the race once the cells had their capacitance, so they were never taken into the product.

The logic now captures each decision without a clock. outp and outn set the flags of the pending decision directly, the flag's own output ends the decision, and the next decision is armed only once the comparator is idle (see the SAR logic document, section Why each capture holds). The logic netlist also carries junction areas on every transistor and an estimated wire load on every net. The capture bench converts +452 mV and then -601 mV twice at typical to 712, 245 and 245, with every decision read from the transient, and the same deck gives the same decisions and codes with SPARSE and with KLU at a 0.5 ns step cap.
