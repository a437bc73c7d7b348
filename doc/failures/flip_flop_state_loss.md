# Whole ADC: flip-flops changed state with no clock edge

In the first whole-ADC run a flip-flop of the one-hot sequencer fell with no clock edge while its reset was high, so the sequencer lost its token after decision 7. ngspice had taken a 2 ns step in a quiet stretch, and the Newton iteration settled the flip-flop's latch in its other state. The cause is in the netlist, not the simulator: the kit's hd cell netlists have no junction areas (`.option defad` does not reach them), so their inner nodes are nearly weightless.

The logic netlist is now written with junction areas and perimeters on every transistor of the hd cells and an estimated wire load on every net (scripts/gates_to_spice.py), and the logic has only the 11 flip-flops of the output register. Whole-ADC decks still cap the step at 0.5 ns. At a 1 ns cap the capture deck gives other codes (711, 179 and 243 against 712, 245 and 245), because a slow self-triggered decision of the comparator then regenerates and completes the whole handshake within a single time step (see the simulation-cost note).
