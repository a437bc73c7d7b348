# SAR logic: a decision lost to a hold race

In the whole ADC the move after decision 2 did not happen, although the comparator had decided and the flag's D input was high at the clock edge. The one-hot state and the flags were clocked by the same edge, and each flag's D input is gated by its state bit. The state flip-flop's clock-to-Q plus one NAND was shorter than the flag flip-flop's hold time on the slow clock edge, so the flag saw its enable fall as it sampled.

The sequencer now steps on the falling edge of the decision clock, when valid falls after the comparator has reset, so the state never moves while a flag samples.
