# Comparator: a decision cut short by start shorted the reservoirs

When start fell before the latch had fired (the energy bench's first request at slow, before the self-trigger was fixed, and in the ADC whenever clk rises during a conversion), the FIA's reset devices switched on at once from start, while run, the Cr1 switches and low_noise followed two to four gates later. For that time Cr1's top plate was recharged to vdd_fia and its bottom plate to vss while both were still on head and tail, which the joining gates had already connected, and the low-noise load nodes were reset to vss while still on the outputs. The joined level fell to about 0.2 V, and the next decisions started far from vmid.

The FIA's resets now switch from reset and reset_b, made from resting = not (start or cr1_on or low_noise) through two inverters, so they turn on only after every reservoir and load switch has opened. A decision that ends at fire has already opened them, so its reset starts one gate later than before. Rising start still turns the resets off before the switches close.
