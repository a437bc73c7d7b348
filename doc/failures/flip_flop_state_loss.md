# Whole ADC: flip-flops lost their state in the transient

In the first whole-ADC run the one-hot sequencer lost its token after decision 7, so the logic kept issuing decisions and the DAC stopped moving. A dfrtp_1 output fell with no clock edge and its reset held high. ngspice had taken a 2 ns step in a quiet stretch, and the Newton iteration settled the flip-flop's slave latch in the other state. The kit's cell netlists carry no junction capacitance, so their inner nodes are very light.

Every bench that runs the hd cells now caps the transient step at 0.5 ns (0.2 ns for the small benches). With that cap the sequencer completed all 11 decisions in the same window. Gear integration was tried too and was slower, with more time points.
