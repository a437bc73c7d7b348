# SAR logic constraints
# Times in ns, capacitances in pF.

# Budgets
set conversion_ns 1000.0
set track_ns 300.0
set decision_ns 35.0
set comparator_ns 10.0
set comparator_idle_ns 17.0
set dac_settle_ns 2.0
set settle_min_ns 1.37
set sample_ns 2.0
set reset_ns 20.0
set output_ns 10.0

# Conversion clock
# Virtual, because clk only tracks, resets and gates here: a clock on the port would
# make the whole handshake a clock network for the tree builder.
create_clock -name conversion -period $conversion_ns -waveform [list 0 $track_ns]
set_input_delay 0 -clock conversion -rise [get_ports clk]
set_input_delay 0 -clock conversion -clock_fall -fall -add_delay [get_ports clk]

# Decision clock
# Virtual: one low-power decision cycle, from one rising start to the next. The loop
# closes through the comparator outside this block.
create_clock -name decision -period $decision_ns

# Register clock
# Created on the inner pin that drives finished, so that the tree reaches the dout
# and done registers and nothing else.
create_clock -name finished -period $conversion_ns [get_pins {g_decision\[11\].u_sel/Y}]

# Comparator outputs
# A decision arrives within the low-power decision time, and the outputs fall again once
# start has fallen and the comparator has reset.
set comparator [get_ports {outp outn valid}]
set_input_delay -max $comparator_ns -rise -clock decision $comparator
set_input_delay -max $comparator_idle_ns -fall -clock decision $comparator
set_input_delay -min 0 -clock decision $comparator

# Comparator and DAC inputs
# start and lp_en must be ready for the next decision, and the array must settle
# before it.
set dac [get_ports {sw_p_a* sw_p_b* sw_p_l sw_n_a* sw_n_b* sw_n_l}]
set_output_delay -max 0 -clock decision [get_ports {start lp_en}]
set_output_delay -max $dac_settle_ns -clock decision $dac
set_output_delay -min 0 -clock decision [concat [get_ports {start lp_en}] $dac]

# Result
# dout and done are read after done has risen, well before the next conversion ends.
set_output_delay -max [expr {$conversion_ns - $output_ns}] -clock finished [get_ports {dout* done}]
set_output_delay -min 0 -clock finished [get_ports {dout* done}]

# Cut the handshake's loops
# The timer cuts each flag loop at listen's flag inputs (report_disabled_edges), so the
# path from a flag through listen and pending to the falling start is not timed. It is
# six gates against the comparator's 7 ns from decision to idle.
set listen [get_cells {g_decision*.u_listen}]
set_disable_timing -from B -to Y $listen
set_disable_timing -from C -to Y $listen
# Each flag holds through its own output on B1 until reset_n falls.
set flags [get_cells {g_decision*.u_ph_loop g_decision*.u_nh_loop}]
set_disable_timing -from B1 -to Y $flags
# listen only rises while outp and outn are low, because ready waits for idle, so a flag
# is always set through A1 and never through listen on A2.
set_disable_timing -from A2 -to Y $flags
# Each arming latch holds through its own output on C1 until reset_n falls.
set_disable_timing -from C1 -to Y [get_cells {g_decision*.u_sel_loop}]
# The settling loop is cut at idle's settled input. The arming path from idle onward is
# timed from the comparator's falling outputs through the same gate.
set_disable_timing -from D -to Y [get_cells u_idle]

# A falling comparator output never clears a flag, which holds through B1.
set_false_path -fall_from [get_ports {outp outn}] \
  -through [get_pins {g_decision*.u_ph_loop/A1 g_decision*.u_nh_loop/A1}]
# When settled falls, start has already fallen with pending.
set_false_path -fall_through [get_pins u_start/B]

# Settling delay
# The next start waits for settled to rise through the chain, so every path through the
# rising chain to start must outlast the array's settling: 1.37 ns to 0.5 LSB at
# typical, which bounds the fast corner. At the slow corner the array needs 1.93 ns and
# the chain alone takes twice that.
set_min_delay $settle_min_ns -rise_through [get_pins {u_settle.g_stage\[4\].u_late/X}] \
  -rise_to [get_ports start]

# Sampling instant
# The tgates open within sample_ns of the falling clk, so the sampling instant stays
# close to the clock edge.
set_max_delay $sample_ns -from [get_ports clk] -to [get_ports {track track_b}]

# Reset by clk
# The rising clk resets the DAC drivers, the comparator, the flags and done early in the
# tracking phase, and the falling clk starts the first decision through the settling
# delay. These paths cross from the conversion clock into the decision and register
# clocks, so each gets this bound in place of a clock relationship. The bound counts the
# DAC inputs' output delay too.
set reset_outputs [concat $dac [get_ports {start lp_en done}]]
set register_inputs [get_pins -of_objects [all_registers] -filter "name==D || name==RESET_B"]
set_max_delay $reset_ns -from [get_ports clk] -to [concat $reset_outputs $register_inputs]
# The registers clock only at the end of a conversion, a whole tracking phase after clk
# rises, and the DAC and done have no hold requirement at the conversion's edges.
set_false_path -hold -from [get_ports clk] -to [concat $dac [get_ports {lp_en done}] $register_inputs]
# start rises only through settled. Through its reset input it only falls, which is the
# reset above. Its rising hold is the settling bound.
set_false_path -hold -from [get_ports clk] -through [get_pins u_start/C]

# Power-down
# pd is asynchronous and takes effect at every output and register within reset_ns.
set_max_delay $reset_ns -from [get_ports pd] -to [concat [all_outputs] $register_inputs]
# Its release leaves the registers a whole conversion before finished can rise.
set_false_path -hold -from [get_ports pd]

# Decode into dout
# The flags are frozen from the last capture until clk rises. finished waits for settled
# to fall after the last decision, so that decision's flag reaches dout within the
# shortest settling delay. Every other flag has at least one more decision cycle.
set dout_d [get_pins -of_objects [all_registers] -filter "name==D"]
set_max_delay [expr {$comparator_ns + $decision_ns}] -from $comparator -to $dout_d
set_max_delay [expr {$comparator_ns + $settle_min_ns}] -rise_from [get_ports outp] \
  -through [get_pins {g_decision\[11\].g_small.u_ph/Y}] -to $dout_d
set_false_path -hold -from $comparator -to $dout_d

# Drive and load
# Inputs come through small buffers. Loads are the array drivers' gates at about
# 1.5 fF a micron of gate width, the tgates, the comparator and the delay generator.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.031 [get_ports {sw_p_a[1] sw_p_b[1] sw_n_a[1] sw_n_b[1]}]
set_load 0.016 [get_ports {sw_p_a[2] sw_p_b[2] sw_n_a[2] sw_n_b[2]}]
set_load 0.008 [get_ports {sw_p_a[3] sw_p_b[3] sw_n_a[3] sw_n_b[3]}]
set_load 0.004 [get_ports {sw_p_a[4] sw_p_a[5] sw_p_a[6] sw_p_a[7] sw_p_a[8] sw_p_a[9] sw_p_l}]
set_load 0.004 [get_ports {sw_p_b[4] sw_p_b[5] sw_p_b[6] sw_p_b[7] sw_p_b[8] sw_p_b[9]}]
set_load 0.004 [get_ports {sw_n_a[4] sw_n_a[5] sw_n_a[6] sw_n_a[7] sw_n_a[8] sw_n_a[9] sw_n_l}]
set_load 0.004 [get_ports {sw_n_b[4] sw_n_b[5] sw_n_b[6] sw_n_b[7] sw_n_b[8] sw_n_b[9]}]
set_load 0.030 [get_ports {track track_b}]
set_load 0.010 [get_ports start]
set_load 0.005 [get_ports {lp_en dout* done}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
