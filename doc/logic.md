# SAR logic

The SAR logic (module `sar_logic`) is SystemVerilog in `rtl/sar_logic.sv` and `rtl/sar_delay.sv`. Its handshake is written as instances of sky130_fd_sc_hd cells, because the order of its gates is the design, and only the redundancy decode and the output register are left to synthesis. It runs as the kit's transistor netlists in every whole-ADC bench.

Each decision has two set-reset flags, ph_k and nh_k, which the comparator's outp and outn set directly. The flags drive the DAC, a flag that has set arms the next decision once the comparator is idle again, and start is derived from the decision that is still listening. No clock samples a decision, so there is no setup or hold window between the comparator and the flags.

## Building and testing

`make logic` synthesises the RTL with Yosys (`scripts/synth_logic.ys`) and converts the gate-level Verilog with `scripts/gates_to_spice.py` into `build/logic/sar_logic.spice`. That file holds `.subckt sar_logic` with the module's ports in order, followed by vdd and vss, and bus bits named `NAME_i` (for example `sw_p_a_9`). The converter copies each kit cell that the design uses under the name `sar_logic__CELL` and adds junction areas and perimeters to every transistor (ad = as = 0.29 um times W, pd = ps = 2 (W + 0.29) um, as the kit's xschem symbols compute them). It also loads every net with an estimated wire capacitance of 1 fF plus 0.5 fF a driven input pin. Without these the hd cells' inner nodes are nearly weightless, and flip-flops changed state with no clock edge in the first cut.

`tests/logic/run_logic.sh` simulates the RTL and the gate-level netlist in Icarus with the kit's functional models and a behavioural comparator and DAC, and exits non-zero on any failure. `tests/logic/sar_logic_tran.sp` converts one input of 100.3 LSB with the transistor netlist and a behavioural comparator (`ngspice -b tests/logic/sar_logic_tran.sp` from the repository root, with a `.spiceinit` that sets `ngbehavior=hsa`, `num_threads=1` and `ng_nomodcheck`).

## Handshake

| Signal | Function |
| --- | --- |
| convert | nor2 of clk and pd; reset_n is its buffered copy, track its inverse, track_b its buffered copy |
| sel_k | decision k armed: sel_1 is reset_n, sel_k+1 is a set-reset latch (a222oi with an inverter) set by (ph_k or nh_k) and ready |
| listen_k | sel_k and neither flag of decision k set (nor3) |
| ph_k, nh_k | flag latch (a22oi with an inverter): set by outp (outn) and listen_k, held by its own output and reset_n |
| pending | any listen_k (nor4, nor4, nor3 into a nand3) |
| settled | pending through four dlygate4sd3_1 cells |
| start | pending and settled and reset_n |
| idle, ready | idle is nor4 of outp, outn, valid and settled; ready is idle and reset_n |
| lp_en | sel_6 low and reset_n high, so decisions 1 to 5 |
| finished | sel_12, armed after decision 11; its rising edge clocks the dout register and done |

A decision runs as follows:

1. sel_k rises, so listen_k and pending rise, and after the settling delay start rises.
2. The comparator raises outp (or outn) and valid.
3. outp and listen_k pull the a22oi of ph_k down, ph_k rises and holds the latch through its own B input.
4. ph_k high drops listen_k and pending, so start falls at once. The DAC has already moved, because the flags drive it.
5. The comparator resets and outp, outn and valid fall. settled falls a settling delay after pending.
6. With the comparator idle and settled low, ready rises, and ph_k and ready set sel_k+1. The next decision starts at step 1.

## Why each capture holds

Every step above waits for the output of the step before it, so the order holds whatever the gate delays are.

- A flag's set input (outp and listen_k) stays high until the flag's own output has risen. listen_k falls only through ph_k, and outp falls only after start has fallen, which itself follows ph_k. When ph_k has risen, its a22oi is already held by the B input, so the loop has regenerated before its set input goes away.
- The flags of decision k+1 cannot see the output of decision k. sel_k+1 rises only through ready, which needs outp, outn and valid low at the logic's own inputs. The same outp wire sets the flags, so a flag of decision k+1 can only be set by a new comparator output.
- No flag of an earlier decision can be set again, because listen_k stays low once a flag of decision k has set.
- The settling delay cannot swallow a pulse. pending stays high until start has risen and a decision has been made, so for longer than the delay, and it stays low until settled has fallen, because ready waits for that. The delay therefore always times the next settling from its beginning.
- The dout register is clocked when finished rises. The flags are frozen from the last capture until reset_n falls at the next rising clk, and finished rises only after the comparator has reset and the settling delay has cleared, so the code is stable for at least one settling delay before the edge.

The settling delay separates the DAC's move from the next decision twice, because the move starts at step 3 and the next start needs settled to fall and rise again.

A balanced input that never decides leaves start high until clk rises. reset_n then resets every latch, the next conversion starts clean, and dout keeps the previous code. pd forces convert low (reset) and clears dout.

## Redundancy decode

The code is dout = 480·ph_1 + 256·ph_2 + 128·ph_3 + 64·ph_4 + 32·ph_5 + 32·ph_6 + 16·ph_7 + 8·ph_8 + 4·ph_9 + 2·ph_10 + ph_11. The lowest five bits are ph_7 to ph_11 directly. The upper five are a small adder that Yosys maps.

## Size

The netlist has 128 cells and 1,052 transistors (`make logic`, `build/logic/sar_logic.stat`), against 165 cells and 1,926 transistors in the first cut, which clocked the flags and the sequencer with 44 flip-flops. The 11 flip-flops that remain are the dout register and done.

| Group | Cells | Transistors |
| --- | --- | --- |
| Flags, 22 a22oi latches with their inverters | 44 | 240 |
| Arming, 11 a222oi latches with their inverters | 22 | 154 |
| listen, pending, idle, ready, start, lp_en | 19 | 122 |
| Settling delay, four dlygate4sd3_1 | 4 | 32 |
| Clock gating, track, reset, DAC buffers | 12 | 62 |
| Decode | 15 | 132 |
| dout and done registers with the tie cell | 12 | 310 |

## Results

`tests/logic/run_logic.sh` passes 2,688 checks with no failures on both the RTL and the gate-level netlist, and reports zero unknown outputs after reset. The testbench covers both ends of the range, code transitions near 0, 16, 32, 240 and 256 LSB, 20 inputs that need the redundancy after a low-power decision with a 15 LSB offset of either sign, 20 random inputs, conversions that stall in decision 1 and 11, and a power-down in the middle of a conversion.

`tests/logic/sar_logic_tran.sp` at typical converts 100.3 LSB to the expected 612. The tgates open 2.5 ns before the first start, start stays low for 4.4 to 5.2 ns between decisions, and done rises 110 ns after the tgates open with its behavioural comparator (2.4 ns low-power, 6.2 ns low-noise decisions).

In the whole ADC at typical, the capture bench (`benches/capture.sp`) converts +452 mV and then -601 mV twice. Every decision is read from the transient together with the differential top-plate voltage at its start, and the codes are 707, 251 and 251 in the CI run with the bootstrapped sampling switch (712, 245 and 245 with the earlier transmission gate), each equal to the decode of its decisions, with no decision against a residue beyond the comparator's offset.
