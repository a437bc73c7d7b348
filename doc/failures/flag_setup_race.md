# SAR logic: flags still miss their capture in the whole ADC

With the sequencer stepping on the falling decision clock and three clkbuf_1 cells ahead of the clkbuf_8, the whole ADC at typical still lost the move of one decision in many conversions (for example decision 1 of a -0.6 V input, so every later decision came out low and the code was 0). The logic alone, with a behavioural comparator in tests/logic/sar_logic_tran.sp at a 0.2 ns step, lost the move of decision 5 in the same way.

The cause is a race between the flag's data and its clock. valid rises about one gate after outp, the flag's D input follows outp through two NAND gates, and the clock follows valid through only about 0.3 ns of buffers, so the setup time is about 0.15 ns. At the same time start falls one gate after the clock, and the comparator clears outp about 0.3 ns later, so a longer clock delay alone would eat the hold time.

The fix, tried in a copy of the logic and not yet in the product, separates the two: six clkbuf_1 cells ahead of the clkbuf_8 for setup, and three more behind it, whose output releases start and re-arms the settling delay, for hold. With it, sar_logic_tran.sp at a 0.2 ns step decided all 11 decisions of 100.3 LSB correctly and gave code 612. In the whole ADC at typical (agreement bench, outside CI, logic changed in a copy only) it brought the segment of small inputs from 183 to 14.2 LSB rms, with 5 of its 8 codes within 2 LSB of the model. Inputs of several hundred mV are still converted far off (for example -601 mV gave code 0 and +1051 mV gave 480, against 248 and 972), so a second fault remains. It depends on the previous sample: with the fix, -601 mV held over two conversions converted to 245 (11 decisions read from the transient), but the same input after a +452 mV sample gave 0, and the other misses also follow a large change of sign. That one is not understood yet, and the fix stays out of the product until both are mended, so the committed figures are those of the present logic.
