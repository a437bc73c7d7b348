// SAR logic testbench

`timescale 1ns / 1ps

module tb_sar_logic;

  localparam real T_HIGH = 300.0;
  localparam real T_LOW = 700.0;
  localparam real T_DECIDE_LP = 3.0;
  localparam real T_DECIDE_LN = 8.0;
  localparam real T_RESET = 1.0;
  localparam real T_SEE = 1.5;

  logic       clk = 1'b0;
  logic       pd;
  logic       outp = 1'b0;
  logic       outn = 1'b0;
  logic       valid;
  logic       track, track_b, start, lp_en;
  logic [9:1] sw_p_a, sw_p_b, sw_n_a, sw_n_b;
  logic       sw_p_l, sw_n_l;
  logic [9:0] dout;
  logic       done;

  sar_logic dut (.*);

  assign #0.2 valid = outp | outn;

  integer passes = 0;
  integer failures = 0;
  integer reset_unknowns = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passes++;
    else begin
      failures++;
      $display("FAIL %.1f ns: %s", $realtime, what);
    end
  endtask

  // Count unknown outputs
  function automatic int unknown_outputs(input bit with_dout);
    int count;
    count = $countbits({track, track_b, start, lp_en, sw_p_a, sw_p_b, sw_p_l, sw_n_a, sw_n_b, sw_n_l, done},
                       1'bx, 1'bz);
    if (with_dout) count += $countbits(dout, 1'bx, 1'bz);
    return count;
  endfunction

  task automatic count_unknowns(input bit with_dout, input string when);
    int count;
    count = unknown_outputs(with_dout);
    reset_unknowns += count;
    $display("tb_sar_logic: %0d unknown outputs %s", count, when);
  endtask

  // Read the model's vectors
  int         half_units[1:9];
  int         output_weights[1:11];
  int         low_power;
  int         vector_count;
  real        vector_value[];
  real        vector_offset_lp[];
  real        vector_offset_ln[];
  int         vector_code[];
  logic [1:11] vector_decisions[];
  string      vector_label[];

  task automatic read_vectors(input string path);
    int file, fields, index, code;
    real value, offset_low_power, offset_low_noise;
    logic [1:11] decisions;
    string line, word, label;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tb_sar_logic: error: cannot open %s", path);
    vector_count = -1;
    index = 0;
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s", word);
      if (word == "half_units") begin
        fields = $sscanf(line, "%s %d %d %d %d %d %d %d %d %d", word, half_units[1], half_units[2],
                         half_units[3], half_units[4], half_units[5], half_units[6], half_units[7],
                         half_units[8], half_units[9]);
        if (fields != 10) $fatal(1, "tb_sar_logic: error: garbled line %s", line);
      end else if (word == "output_weights") begin
        fields = $sscanf(line, "%s %d %d %d %d %d %d %d %d %d %d %d", word, output_weights[1],
                         output_weights[2], output_weights[3], output_weights[4], output_weights[5],
                         output_weights[6], output_weights[7], output_weights[8], output_weights[9],
                         output_weights[10], output_weights[11]);
        if (fields != 12) $fatal(1, "tb_sar_logic: error: garbled line %s", line);
      end else if (word == "low_power") begin
        if ($sscanf(line, "%s %d", word, low_power) != 2) $fatal(1, "tb_sar_logic: error: garbled line %s", line);
      end else if (word == "vectors") begin
        if ($sscanf(line, "%s %d", word, vector_count) != 2 || vector_count < 1)
          $fatal(1, "tb_sar_logic: error: garbled line %s", line);
        vector_value = new[vector_count];
        vector_offset_lp = new[vector_count];
        vector_offset_ln = new[vector_count];
        vector_code = new[vector_count];
        vector_decisions = new[vector_count];
        vector_label = new[vector_count];
      end else begin
        if (vector_count < 0 || index >= vector_count)
          $fatal(1, "tb_sar_logic: error: vector before its count or beyond it: %s", line);
        fields = $sscanf(line, "%f %f %f %d %b %s", value, offset_low_power, offset_low_noise, code,
                         decisions, label);
        if (fields != 6) $fatal(1, "tb_sar_logic: error: garbled vector %s", line);
        vector_value[index] = value;
        vector_offset_lp[index] = offset_low_power;
        vector_offset_ln[index] = offset_low_noise;
        vector_code[index] = code;
        vector_decisions[index] = decisions;
        vector_label[index] = label;
        index++;
      end
    end
    $fclose(file);
    if (vector_count < 0 || index != vector_count || low_power < 1 || half_units[1] == 0
        || output_weights[11] == 0)
      $fatal(1, "tb_sar_logic: error: %s is incomplete (%0d of %0d vectors)", path, index, vector_count);
    $display("tb_sar_logic: %0d vectors from %s", vector_count, path);
  endtask

  // Model the DAC and the comparator
  real vin = 0.0;
  real held = 0.0;
  real offset_lp = 0.0;
  real offset_ln = 0.0;
  integer stall_at = 0;
  integer decision = 0;
  integer token = 0;

  function automatic real residue();
    real r = held;
    for (int k = 1; k <= 9; k++) begin
      r -= half_units[k] * (sw_p_a[k] + (1 - sw_n_b[k]));
      r += half_units[k] * (sw_n_a[k] + (1 - sw_p_b[k]));
    end
    r -= sw_p_l;
    r += sw_n_l;
    return r;
  endfunction

  always @(negedge track) begin
    held = vin;
    decision = 0;
  end

  task automatic decide();
    int my_token;
    real wait_ns;
    // Wait before reading lp_en and start. The functional cell models carry no delay
    // cell or buffer delay, so start can rise in the same instant as the sequencer
    // steps, which the settling delay of the real logic rules out.
    #(T_SEE);
    if (!start) return;
    decision++;
    token++;
    my_token = token;
    check(!track, "start rose while tracking");
    check(decision <= 11, $sformatf("decision %0d started", decision));
    check(lp_en === (decision <= low_power), $sformatf("lp_en %b in decision %0d", lp_en, decision));
    wait_ns = lp_en ? T_DECIDE_LP : T_DECIDE_LN;
    #(wait_ns);
    if (start && my_token == token && decision != stall_at) begin
      if (residue() + (lp_en ? offset_lp : offset_ln) > 0.0) outp = 1'b1;
      else outn = 1'b1;
    end
  endtask

  always @(posedge start) decide();

  always @(negedge start) begin
    token++;
    #(T_RESET);
    outp = 1'b0;
    outn = 1'b0;
  end

  // Decode decisions with the model's weights
  function automatic int decode(input logic [1:11] decisions);
    int code = 0;
    for (int k = 1; k <= 11; k++) if (decisions[k]) code += output_weights[k];
    return code;
  endfunction

  // Check the DAC and comparator inputs while tracking
  task automatic check_tracking(input string label);
    check(start === 1'b0 && lp_en === 1'b0 && sw_p_a === '0 && sw_n_a === '0 && sw_p_b === '1
          && sw_n_b === '1 && sw_p_l === 1'b0 && sw_n_l === 1'b0, $sformatf("%s: DAC not reset while tracking", label));
  endtask

  // Run one model vector and check it
  task automatic convert_vector(input int index);
    logic [1:11] decisions;
    string label;
    label = $sformatf("%s %.2f (lp %.1f, ln %.1f)", vector_label[index], vector_value[index],
                      vector_offset_lp[index], vector_offset_ln[index]);
    vin = vector_value[index];
    offset_lp = vector_offset_lp[index];
    offset_ln = vector_offset_ln[index];
    @(negedge clk);
    #(T_LOW - 1.0);
    check(done === 1'b1, $sformatf("%s: done low at the end of the conversion", label));
    check(decision == 11, $sformatf("%s: %0d decisions", label, decision));

    // Read the decisions from the DAC inputs, the last one from the code's parity
    for (int k = 1; k <= 9; k++) begin
      decisions[k] = sw_p_a[k];
      check((sw_p_a[k] ^ sw_n_a[k]) === 1'b1, $sformatf("%s: flags of decision %0d are %b%b", label, k,
                                                         sw_p_a[k], sw_n_a[k]));
    end
    decisions[10] = sw_p_l;
    check((sw_p_l ^ sw_n_l) === 1'b1, $sformatf("%s: flags of decision 10 are %b%b", label, sw_p_l, sw_n_l));
    decisions[11] = dout[0];
    check(decisions === vector_decisions[index], $sformatf("%s: decisions %b, model %b", label, decisions,
                                                            vector_decisions[index]));
    check(dout === 10'(vector_code[index]), $sformatf("%s: dout %0d, model %0d", label, dout, vector_code[index]));
    check(dout === 10'(decode(decisions)), $sformatf("%s: dout %0d, decode of its decisions %0d", label, dout,
                                                      decode(decisions)));
    @(posedge clk);
    #5;
    check(done === 1'b0, $sformatf("%s: done still high after clk rose", label));
    check(dout === 10'(vector_code[index]), $sformatf("%s: dout not held", label));
    check_tracking(label);
  endtask

  // Run a conversion that never decides
  task automatic convert_stalled(input real v, input int at);
    int previous;
    previous = dout;
    vin = v;
    offset_lp = 0.0;
    offset_ln = 0.0;
    stall_at = at;
    @(negedge clk);
    #(T_LOW - 1.0);
    check(done === 1'b0, $sformatf("stall at %0d: done rose", at));
    check(start === 1'b1 && decision == at, $sformatf("stall at %0d: not waiting in decision %0d", at, decision));
    @(posedge clk);
    #5;
    check_tracking($sformatf("stall at %0d", at));
    check(dout === 10'(previous), $sformatf("stall at %0d: dout changed", at));
    stall_at = 0;
  endtask

  // Raise clk and pd 1 ns after time zero
  // The RTL's asynchronous resets act on their edges, and an edge at time zero races
  // the start of the processes that wait for it.
  initial begin
    #1 clk = 1'b1;
    forever begin
      #(T_HIGH) clk = 1'b0;
      #(T_LOW) clk = 1'b1;
    end
  end

  initial begin
    string path, powerup;
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "tb_sar_logic: error: no +vectors=FILE");
    if (!$value$plusargs("powerup=%s", powerup)) powerup = "pd";
    if (powerup != "pd" && powerup != "clk") $fatal(1, "tb_sar_logic: error: +powerup=%s, not pd or clk", powerup);
    read_vectors(path);

    // Power up from unknown state
    // In pd mode the logic starts powered down. In clk mode only clk resets it, and dout,
    // which clk leaves alone, holds its unknown state until the first conversion ends.
    pd = 1'b0;
    vin = vector_value[0];
    offset_lp = vector_offset_lp[0];
    offset_ln = vector_offset_ln[0];
    #1 pd = powerup == "pd";
    if (powerup == "pd") begin
      $display("tb_sar_logic: power-up in power-down");
      #(3 * (T_HIGH + T_LOW) + 250.0);
      check(track === 1'b1 && track_b === 1'b0 && start === 1'b0, "power-down: tgates or start wrong");
      check(dout === '0 && done === 1'b0, "power-down: dout or done not reset");
      count_unknowns(1, "in power-down");

      // Release power-down while clk is high
      @(posedge clk);
      #10 pd = 1'b0;
      #100;
      count_unknowns(1, "after power-down, tracking");
      check_tracking("after power-down");
    end else begin
      $display("tb_sar_logic: power-up with clk alone");
      #(T_HIGH - 2.0);
      count_unknowns(0, "after the first tracking phase, dout aside");
      check_tracking("first tracking phase");
      #(T_LOW - 1.0);
      check(done === 1'b1, "first conversion: done low");
      count_unknowns(1, "after the first conversion");
      @(posedge clk);
    end

    $display("tb_sar_logic: model vectors");
    for (int i = 0; i < vector_count; i++) convert_vector(i);

    $display("tb_sar_logic: undecided conversions");
    convert_stalled(100.5, 1);
    convert_vector(0);
    convert_stalled(-0.25, 11);
    convert_vector(vector_count - 1);

    $display("tb_sar_logic: power-down mid-conversion");
    @(negedge clk);
    #100 pd = 1'b1;
    #5;
    check(track === 1'b1 && track_b === 1'b0 && start === 1'b0 && done === 1'b0 && dout === '0,
          "power-down mid-conversion: not in reset");
    count_unknowns(1, "after power-down mid-conversion");
    @(posedge clk);
    #10 pd = 1'b0;
    convert_vector(vector_count / 2);
    count_unknowns(1, "after the conversion that follows");

    $display("tb_sar_logic: reset_unknowns %0d", reset_unknowns);
    $display("tb_sar_logic: %0d passed, %0d failed", passes, failures);
    $finish;
  end

endmodule
