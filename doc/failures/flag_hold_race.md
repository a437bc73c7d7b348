# SAR logic: a decision lost to a hold race

In the first cut the one-hot state and the flags were flip-flops clocked by the same valid edge, and each flag's D input was gated by its state bit, so a flag could see its enable fall as it sampled. Stepping the sequencer on the falling edge removed that case, but the transients that showed both the failure and the fix came from hd cell netlists without their capacitance, so the margins they showed were not real.

The present logic has no state register and no clocked flag. A decision stops listening only once one of its own flags has set, so there is no hold window to lose (see the SAR logic document, section Why each capture holds).
