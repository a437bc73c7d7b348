# Sampling switch: the bootstrap did not start

In a draft of the bootstrapped switch, pass_gate was pulled up in hold by a pfet from boost_top whose gate was switch_gate. At the rising en this pfet and MPASS_ON were both on, so a current ran from boost_top through pass_gate to boost_bottom and discharged the boost capacitor. Once MPASS was made long to slow the rise of switch_gate, that current won the race, and at the fast corner switch_gate stopped at 0.73 V with the switch open (draft of tgate_tb, fast).

pass_gate is now pulled up by MPASS_OFF, a pfet from vdd with its gate on en, which is off while the switch tracks and so never fights MPASS_ON.

A later trial added an nfet from in to boost_bottom with its gate on en, to tie boost_bottom to the input when the boost is lost. It lifted boost_bottom before switch_gate had turned MCHARGE off, so boost_top stayed at vdd and the capacitor discharged on every cycle. switch_gate peaked at 1.85 V and the sampled sine lost its shape at slow (tgate_tb, slow). The device was removed. boost_bottom now rises only through MINPUT, whose gate is switch_gate.
