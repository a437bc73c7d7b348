# SAR logic

The SAR logic (module `sar_logic`) is written in SystemVerilog in `rtl/sar_logic.sv` and `rtl/sar_delay.sv`, synthesised to sky130_fd_sc_hd and simulated as the kit's transistor netlists. A one-hot sequencer clocked by the falling edge of the comparator's valid steps through 11 decisions. Each decision stores its own pair of flags (ph, nh), which drive the DAC inputs directly from flip-flop outputs. A delay line built from kit delay cells holds start low until the DAC has settled. After the last decision the same delay clocks the redundancy decode into the dout register and raises done.

## Building and testing

You build the gate-level netlist and its SPICE subcircuit with `make build/logic/sar_logic.spice`. The generated `build/logic/sar_logic.spice` contains `.subckt sar_logic` with the module's ports in order, followed by vdd and vss. Bus bits are named `NAME_i` (for example `sw_p_a_9`). The kit's cell subcircuits are not included, so your deck must load the kit's hd SPICE library.

You run the logic testbench with `tests/logic/run_logic.sh`. It simulates the RTL and the gate-level netlist in Icarus with the kit's functional models and exits non-zero on any failure. The transistor-level check is the deck `tests/logic/sar_logic_tran.sp`, which you run as `ngspice -b tests/logic/sar_logic_tran.sp` from the repository root. The deck includes the netlist by its path from the root, and ngspice must find a `.spiceinit` (in the root or in your HOME) that sets `ngbehavior=hsa`, `num_threads=1` and `ng_nomodcheck`.

## State sequence

clk high or pd high holds every sequencer and flag register in reset ("decision 1 pending"). On the falling clk the reset is released and the delay line starts. Every rising edge of the buffered valid captures the flags of the pending decision, and the following falling edge advances the sequencer by one state.

| State | Pending decision | lp_en | Captured at the valid edge | DAC inputs set |
| --- | --- | --- | --- | --- |
| 1 to 5 | k | 1 | ph_k = outp, nh_k = outn | sw_p_a[k] = ph_k, sw_n_b[k] = not ph_k, sw_n_a[k] = nh_k, sw_p_b[k] = not nh_k |
| 6 to 9 | k | 0 | ph_k, nh_k | as above |
| 10 | 10 | 0 | ph_10, nh_10 | sw_p_l = ph_10, sw_n_l = nh_10 |
| 11 | 11 | 0 | ph_11 | none |
| finished | none | 0 | none | none; store and done follow after the settling delay |

The code is dout = 480·ph_1 + 256·ph_2 + 128·ph_3 + 64·ph_4 + 32·ph_5 + 32·ph_6 + 16·ph_7 + 8·ph_8 + 4·ph_9 + 2·ph_10 + ph_11. The dout register is reset only by pd, so the code is held through the next conversion. done is reset by clk high.

## Timing structure

| Signal | Function |
| --- | --- |
| convert | nor2 of clk and pd, buffered to track_b and to the registers' reset; track is its inverse |
| valid_clk | valid through three clkbuf_1 and a clkbuf_8; its rising edge clocks the flag registers |
| step_clk | the inverse of valid_clk; its rising edge, when valid falls, steps the sequencer and sets finished |
| arm | convert and not valid_clk; the input of the delay line |
| settled | end of the delay line |
| start | settled and not valid_clk and not finished |
| store | settled and finished and not valid_clk; clocks dout and done |

valid is delayed by three fast buffers before it clocks the flags, because the comparator's outp and outn reach the flag inputs through two gates while valid has little lead over them. Delay cells were tried first and failed in the whole ADC: their slow edges turned the 1.5 ns valid pulse into a runt clock. start falls from the buffered clock, not from valid, so the comparator keeps its decision until after the capturing edge.

The sequencer steps on the falling edge, once the comparator has reset. Stepping on the same edge as the flag capture let the one-hot state reach the flag inputs within their hold time in the whole-ADC transient, and a decision was lost. In the functional Icarus models the buffers and delay cells have no delay, so start can rise in the same instant as the sequencer steps; the testbench's comparator therefore reads start and lp_en 1.5 ns after start rises.

The delay line has 11 stages. Every stage is an AND of arm, the previous stage and a delayed copy of the previous stage, so the whole line clears within one gate when arm falls and rises only after arm has been high for the full delay. A pulse on arm shorter than the delay never reaches the end. The first stage uses the short dlygate4sd1_1 and the other ten use dlygate4sd3_1. A reset pulse that is narrower than one dlygate4sd3_1 would otherwise come out of the chain as several separate low pulses, and the short first stage stretches it beyond that delay.

A balanced input that never decides leaves start high until clk rises, which resets the sequencer and flags, so the next conversion starts clean and dout keeps the previous code.

## Results

The netlist has 165 cells, of which 44 are flip-flops and 21 are the hand-instantiated delay cells and gates of the delay line. The yosys report is written to `build/logic/sar_logic.stat`.

`tests/logic/run_logic.sh` passes 2,688 checks with no failures on both the RTL and the gate-level netlist, and reports zero unknown outputs after reset. The testbench covers both ends of the range, code transitions near 0, 16, 32, 240 and 256 LSB, 20 inputs that need the redundancy after a low-power decision with a 15 LSB offset of either sign, 20 random inputs, conversions that stall in decision 1 and 11, and a power-down in the middle of a conversion.

One conversion of 100.3 LSB at typical (tt, 1.8 V, 27 C) with `sar_logic_tran.sp` gave the expected code 612 with the first clocking scheme (one delay cell, sequencer on the rising edge); the table below is from that run and has not been repeated with the present scheme.

| Figure, typical | Value |
| --- | --- |
| Tgates open to the first start | 4.7 ns |
| valid falling to the next start (decisions 1 to 10) | 4.7 to 5.7 ns |
| valid falling to done | 5.3 ns |
| Conversion, tgates open to done, with a 2.3 ns low-power and 6.1 ns low-noise bench comparator | 119 ns |
| ngspice time for 160 ns | 84 s |

## Failures and fixes

| Failure | Cause | Fix |
| --- | --- | --- |
| dout unknown after reset in the RTL testbench | pd started high at time 0, so the RTL's edge-sensitive asynchronous reset never fired | The testbench raises pd with an edge after time 0 |
| Settling delay of 4.0 to 5.0 ns with 10 stages | Short dlygate4sd3_1 delay in ngspice (0.41 ns at typical with a 5 fF load) | One more stage |
| done never rose, or the one-hot token vanished, in `sar_logic_tran.sp` with `.tran 1n` | The bench comparator used discontinuous behavioural sources, and at 1 ns steps ngspice flipped flip-flops that had no clock edge (a 0.2 ns step cap also avoided it) | The bench comparator uses smooth tanh expressions |

With `.options method=gear` and `.tran 1n` the deck still fails (dout 64), with a flip-flop output changing where no clock edge occurs. The default trapezoidal method passes. The cause is not understood yet, so you should treat a whole-ADC deck that uses Gear integration with caution.
