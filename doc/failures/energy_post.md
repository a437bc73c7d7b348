# Energy bench: a self-fired decision has no ln_en edge

The energy bench's script looked for the rising edge of ln_en in every decision to tell whether the latch had fired by itself. In a decision that fires in low-power mode, start falls before T1, so ln_en never rises and the script stopped with an error.

A decision whose window holds no ln_en edge now counts as self-fired.
