# SAR logic: delay cells turned valid into a runt clock

To give the first cut's flag flip-flops more setup time, valid was delayed by two dlygate4sd3_1 cells before the decision clock buffer. The clock then crept up over about 1 ns and a flag with a stable D input was not captured, because valid is only about 1.5 ns wide and the delay cells' slow inner nodes could not pass it.

The present logic has no decision clock. Its only delay cells form the settling delay, whose input the handshake holds in each state until the delayed copy has followed it, so every pulse in the chain is longer than the chain's own delay.
