# Energy bench: a self-fired decision has no ln_en edge

The energy bench's script looked for the rising edge of ln_en in every decision to tell whether the latch had fired by itself. In a decision that fires in low-power mode, start falls before T1, so ln_en never rises and the script stopped with an error.

A decision whose window holds no ln_en edge now counts as self-fired.

Later the same script stopped when the latch never fired in a request window: under the planted detection fault at slow, the 100 mV decision was cut short by the next request before fire rose, so the fault check got no figure and counted the fault as missed. A window without a fire edge now counts as not self-fired, with latch_fired = 0 and no fire time printed, and the ratio is computed from the energies as before; the fault then fails the energy ratio at typical and fast.
