# SAR logic

The SAR logic (module `sar_logic`) is SystemVerilog in `rtl/sar_logic.sv` and `rtl/sar_delay.sv`. Its handshake is written as instances of sky130_fd_sc_hd cells, because the order of its gates is the design, and only the redundancy decode and the output register are left to synthesis. It runs as the kit's transistor netlists in every whole-ADC bench.

Each decision has two set-reset flags, ph_k and nh_k, which the comparator's outp and outn set directly. The flags drive the DAC, a flag that has set arms the next decision once the comparator is idle again, and start is derived from the decision that is still listening. No clock samples a decision, so there is no setup or hold window between the comparator and the flags.

## Building and testing

`make logic` synthesises the RTL with Yosys (`scripts/synth_logic.ys`) and converts the gate-level Verilog with `scripts/gates_to_spice.py` into `build/logic/sar_logic.spice`. That file holds `.subckt sar_logic` with the module's ports in order, followed by vdd and vss, and bus bits named `NAME_i` (for example `sw_p_a_9`). The converter copies each kit cell that the design uses under the name `sar_logic__CELL` and adds junction areas and perimeters to every transistor (ad = as = 0.29 um times W, pd = ps = 2 (W + 0.29) um, as the kit's xschem symbols compute them). It also loads every net with an estimated wire capacitance of 1 fF plus 0.5 fF a driven input pin. Without these the hd cells' inner nodes are nearly weightless, and flip-flops changed state with no clock edge in the first cut.

`tests/logic/run_logic.sh` runs the testbench and the reset test on the RTL and on the gate-level netlist in Icarus (see Testbench and reset test below), and `flow/run_flow.sh` takes the same RTL through the stock OpenROAD flow (see Stock flow). `tests/logic/sar_logic_tran.sp` converts one input of 100.3 LSB with the transistor netlist and a behavioural comparator (`ngspice -b tests/logic/sar_logic_tran.sp` from the repository root, with a `.spiceinit` that sets `ngbehavior=hsa`, `num_threads=1` and `ng_nomodcheck`).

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

## Testbench and reset test

The testbench (`tests/logic/tb_sar_logic.sv`) takes its inputs and expected codes from the conversion model. `scripts/logic_vectors.py` converts each input with the model's own `convert`, `ideal_side` and `Comparator`, records the model's 11 decisions, and writes them with the model's half moves (`HALF_UNITS`) and output weights (`OUTPUT_WEIGHTS`) into `build/logic/vectors.txt` (`make build/logic/vectors.txt`). The testbench moves its DAC by those half moves, and its comparator answers each decision from the residue plus the low-power offset while lp_en is high and the low-noise offset otherwise. At the end of each conversion it reads decisions 1 to 10 from the DAC inputs and decision 11 from the parity of dout, and it checks that the decisions equal the model's, that dout equals the model's code, and that dout equals the decode of the decisions with the model's weights. Every input lies at least 0.2 LSB from each threshold, so the model and the testbench cannot decide a tie differently.

| Vectors | Count | Purpose |
| --- | --- | --- |
| edge | 23 | codes 0, 1, 1022 and 1023, inputs beyond the range, and the ends with a 14.5 LSB low-power offset |
| transition | 44 | 0.25 LSB either side of 22 code transitions from -384 to 496 LSB |
| redundancy1 to redundancy5 | 80 | a low-power offset of ±8.5 or ±14.5 LSB makes decision k (1 to 5) the first wrong one, and the code still equals the ideal one |
| beyond | 16 | a low-power offset of ±45.5 LSB, beyond the redundancy, where the model's code is wrong too |
| random | 160 | random inputs and low-power offsets up to ±15 LSB, every fourth with a low-noise offset up to ±4 LSB (seed 11) |

After the vectors the testbench lets a conversion stall in decision 1 and in decision 11, and it powers down in the middle of a conversion.

The reset test is part of the same testbench and counts outputs that are X or Z. Every run starts with every node unknown. With `+powerup=pd` the logic powers up with pd high, and the count is taken in power-down and again after pd is released. With `+powerup=clk` only clk resets the logic. The count then leaves dout out after the first tracking phase, because clk does not reset dout, and takes it after the first conversion. Both runs also count after a power-down in the middle of a conversion and after the conversion that follows. clk and pd rise 1 ns after time zero, because the RTL's asynchronous resets act on an edge and an edge at time zero races the start of the processes.

`tests/logic/run_logic.sh` runs both power-ups on both views and prints `failures` (failed checks) and `reset_unknowns` as figures. Under `make test` it exits non-zero when either is above zero. The sign-off bench `logic` runs it with `--figures`, which exits non-zero only when a run cannot finish, so that a count above zero fails its row.

## Stock flow

`flow/run_flow.sh WORK_DIR` runs the stock OpenROAD flow of `$FLOW_HOME` (sky130hd) on `rtl/` with `flow/config.mk` and `flow/sar_logic.sdc`, in WORK_DIR/orfs, on 2 cores. The sign-off bench `flow` passes `$SIGNOFF_DIR`. `flow/flow_figures.py` then reads the flow's own reports and prints `violations` (routing DRC, antenna nets and slew, capacitance and fanout violations, each also printed on its own) and the worst `setup_slack_ns` and `hold_slack_ns`. The script exits non-zero when a stage fails or a report is missing or cannot be read.

The flow times and repairs two corners, `CORNERS = slow fast`, with sky130_fd_sc_hd__ss_n40C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95. The kit has no Liberty at the specification's 1.62 V, 0 C and 1.98 V, 70 C. These two are the nearest, and at -40 C the ss corner is slower than at 100 C for all but the delay cells. The SDC derates every delay by 5%, early and late, and the flow repairs hold with a margin of 0.05 ns.

The asynchronous loop has no register in it, so the SDC times it against virtual clocks.

| Constraint | Value | Meaning |
| --- | --- | --- |
| conversion clock | 1000 ns, high 300 ns | clk as an input. A clock on the port would make the whole handshake a clock network. |
| decision clock | 35 ns | one low-power decision cycle. outp, outn and valid rise within 10 ns and fall within 17 ns. start and lp_en are due at the next edge, and the DAC inputs 2 ns before it. |
| finished clock | on the pin that drives finished | clocks dout and done, so that the tree reaches nothing else |
| settling delay | at least 1.37 ns | every path through the rising delay chain to start. The array settles to 0.5 LSB in 1.37 ns at typical, and the fast corner is quicker. At slow the chain alone lasts more than twice the array's 1.93 ns. |
| last decision into dout | at most 1.37 ns after outp | finished waits for the chain to clear after the last decision |
| sampling instant | at most 2 ns | clk to track and track_b |
| reset | at most 20 ns | clk and pd to the outputs and registers |

The flags' and arming latches' hold inputs, the flags' listen inputs and idle's settled input are disabled to cut the loops, and the timer's own cut at listen's flag inputs is named too. The path that this leaves untimed runs from a flag through listen and pending to the falling start. Each exception carries its reason in the SDC.

`flow/dont_touch.tcl` marks the cells that the RTL instantiates by hand (`u_*`) dont_touch after synthesis. Without it the placer's buffer removal took out the four delay cells and the two clock buffers. Two are left free. The tree builder moves the finished load of `g_decision[11].u_sel_loop` onto a buffer of its own. `u_ready` drives 22 latch inputs, and once routed an and2_1 misses the slow corner's limits (1.71 ns slew against 1.5 ns and 0.08 pF against 0.07 pF), so the flow sizes it up to and2_2. The RTL and the simulated netlist keep and2_1, and signoff/pending lists this. The tree builder crashed balancing finished's insertion delay against that latch input, so `CTS_ARGS` adds `-no_insertion_delay`.

## Results

The logic bench, `signoff sim signoff/adc.toml logic -j 1 --out /tmp/logic_run` on this commit, printed failures = 0 and reset_unknowns = 0. Its 323 vectors and the tests around them make 16,707 checks with power-up by pd and 16,739 with power-up by clk, on each view, 66,892 in all.

The flow bench, `signoff sim signoff/adc.toml flow -j 1 --out /tmp/logic_flow` on this commit, took 144 s on 2 cores (134 s in an earlier run of the same files).

| Figure | Value |
| --- | --- |
| Routing DRC errors, antenna nets, slew, capacitance and fanout violations | 0, 0, 0 |
| Worst setup slack, slow and fast (ns) | 0.605 (clk to track_b, against 2 ns) |
| Worst hold slack, slow and fast (ns) | 0.263 (outn to sw_n_l) |
| Settling delay, shortest path through the chain to start (ns) | 2.10 at fast, slack 0.73 |
| Last decision into dout (ns) | 0.87 at slow, slack 0.78 |
| Cells, area | 213 cells without fill and taps, 35 of them buffers that the flow added, 4,244 um2 die at 40% utilisation |

The last two rows come from OpenSTA on the run's final database and SPEF with the same SDC.

With the planted fault `tests/faults/logic_redundant_weight.patch`, which gives decision 5 the weight of its move (16) in place of 32, the logic bench printed failures = 1932 in a scratch copy. In the patched copy that `signoff run signoff/adc.toml --only faults` made, logic_bench failed with the same count. That check was stopped after 15 minutes, while its clean copy was still running the long whole-ADC rows, so it gave no verdict.

`tests/logic/sar_logic_tran.sp` at typical converts 100.3 LSB to the expected 612. The tgates open 2.5 ns before the first start, start stays low for 4.4 to 5.2 ns between decisions, and done rises 110 ns after the tgates open with its behavioural comparator (2.4 ns low-power, 6.2 ns low-noise decisions).

In the whole ADC at typical, the capture bench (`benches/capture.py`) converts the two pairs of the first cut's review, +452 mV then -601 mV, and -601 mV twice, each pair from reset in its own ngspice process side by side. Every decision is read from the transient together with the differential top-plate voltage at its start. With the present comparator extracted, the clean-clone CI run of commit 78e5115 read 710 and 248 for the first pair and 248 and 248 for the second, each equal to the decode of its decisions, with no decision against a residue beyond the comparator's offset. Earlier runs converted the three inputs in one transient: 707, 251 and 251 with the bootstrapped sampling switch, 712, 245 and 245 with the earlier transmission gate.
