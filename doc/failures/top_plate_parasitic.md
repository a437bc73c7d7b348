# Agreement: the top plate's parasitic rises near full scale

The clean-clone CI run of commit c38a5f2 failed the agreement row: segment 2 gave 1.061 LSB against 1 LSB, because the transistor codes near full scale lay 1 to 2 LSB further from mid-scale than the model's (1020 against 1019 at +1159 mV, 4 against 5 at -1157 mV). The model took the top plate's parasitic from one move at 0.9 V.

In reset the redesigned comparator joins its FIA's nodes to vmid, so the drains and sources of its lvt input pair sit near 0.9 V, and a top plate above about 1.1 V begins to form a channel. Block runs of the agreement bench's gain deck, moving group A3 from nine top-plate levels, gave 58.5 fF at 0.86 V, 64.2 fF at 1.21 V and 84.1 fF at 1.51 V at typical. A plate sampled near the top of the range therefore holds more charge than a constant parasitic gives it, and the conversion carries that charge back as a larger code.

The model now keeps the top node's charge, C_array * v plus the integral of C_p(v), through every move, with C_p(v) from the gain runs (model document). Segment 2 then gives 0.791 LSB on the same transistor codes, and the clean-clone CI run of commit 4290b80 gives 0.0, 0.612, 0.866 and 0.5 LSB for the four segments. The curve costs the model about 0.4 dB of SNDR at typical. The comparator still adds the capacitance; a reset level nearer the top of the input range would remove it (open item in the comparator document).
