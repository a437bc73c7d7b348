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
  logic       pd = 1'b0;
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

  task automatic check(input bit ok, input string what);
    if (ok) passes++;
    else begin
      failures++;
      $display("FAIL %.1f ns: %s", $realtime, what);
    end
  endtask

  // Model the DAC and the comparator
  real vin = 0.0;
  real held = 0.0;
  real offset_lp = 0.0;
  integer stall_at = 0;
  integer decision = 0;
  integer token = 0;

  function automatic int move(input int k);
    case (k)
      1: return 240;
      2: return 128;
      3: return 64;
      4: return 32;
      5, 6: return 16;
      7: return 8;
      8: return 4;
      9: return 2;
      10: return 1;
      default: return 0;
    endcase
  endfunction

  function automatic int weight(input int k);
    return k == 1 ? 480 : k == 11 ? 1 : 2 * move(k);
  endfunction

  function automatic real residue();
    real r = held;
    for (int k = 1; k <= 9; k++) begin
      r -= 0.5 * move(k) * (sw_p_a[k] + (1 - sw_n_b[k]));
      r += 0.5 * move(k) * (sw_n_a[k] + (1 - sw_p_b[k]));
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
    check(lp_en === (decision <= 5), $sformatf("lp_en %b in decision %0d", lp_en, decision));
    wait_ns = lp_en ? T_DECIDE_LP : T_DECIDE_LN;
    #(wait_ns);
    if (start && my_token == token && decision != stall_at) begin
      if (residue() + (lp_en ? offset_lp : 0.0) >= 0.0) outp = 1'b1;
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

  // Compute the noiseless code
  function automatic int ideal_code(input real v);
    real r = v;
    int code = 0;
    for (int k = 1; k <= 11; k++) begin
      if (r >= 0.0) begin
        code += weight(k);
        r -= move(k);
      end else r += move(k);
    end
    return code;
  endfunction

  // Run one conversion and check it
  task automatic convert(input real v, input real offset, input string label);
    int expected;
    int previous;
    vin = v;
    offset_lp = offset;
    expected = ideal_code(v);
    previous = dout;
    @(negedge clk);
    #(T_LOW - 1.0);
    check(done === 1'b1, $sformatf("%s: done low at the end of the conversion", label));
    check(decision == 11, $sformatf("%s: %0d decisions", label, decision));
    check(dout === 10'(expected), $sformatf("%s: v %.3f offset %.1f dout %0d expected %0d",
                                            label, v, offset, dout, expected));
    @(posedge clk);
    #5;
    check(done === 1'b0, $sformatf("%s: done still high after clk rose", label));
    check(dout === 10'(expected), $sformatf("%s: dout not held", label));
    check(start === 1'b0 && sw_p_a === '0 && sw_n_a === '0 && sw_p_b === '1 && sw_n_b === '1
          && sw_p_l === 1'b0 && sw_n_l === 1'b0, $sformatf("%s: DAC not reset while tracking", label));
  endtask

  // Run a conversion that never decides
  task automatic convert_stalled(input real v, input int at);
    int previous;
    previous = dout;
    vin = v;
    stall_at = at;
    @(negedge clk);
    #(T_LOW - 1.0);
    check(done === 1'b0, $sformatf("stall at %0d: done rose", at));
    check(start === 1'b1 && decision == at, $sformatf("stall at %0d: not waiting in decision %0d", at, decision));
    @(posedge clk);
    #5;
    check(start === 1'b0 && lp_en === 1'b0 && sw_p_a === '0 && sw_n_a === '0 && sw_p_b === '1 && sw_n_b === '1,
          $sformatf("stall at %0d: logic not reset", at));
    check(dout === 10'(previous), $sformatf("stall at %0d: dout changed", at));
    stall_at = 0;
  endtask

  real ramp[23];
  real near[10];
  integer seed = 7;

  always begin
    #(T_HIGH) clk = 1'b0;
    #(T_LOW) clk = 1'b1;
  end

  initial begin
    int unknowns;
    real v;

    // Enter power-down with an edge, so the RTL's asynchronous resets fire
    $display("tb_sar_logic: power-down");
    #1 pd = 1'b1;
    #(3 * (T_HIGH + T_LOW) + 50.0);
    check(track === 1'b1 && track_b === 1'b0 && start === 1'b0, "power-down: tgates or start wrong");
    check(dout === '0 && done === 1'b0, "power-down: dout or done not reset");
    unknowns = $countbits({track, track_b, start, lp_en, sw_p_a, sw_p_b, sw_p_l, sw_n_a, sw_n_b, sw_n_l,
                           dout, done}, 1'bx, 1'bz);
    $display("reset_unknowns %0d", unknowns);
    check(unknowns == 0, "outputs unknown after reset");

    // Release power-down while clk is high
    @(posedge clk);
    #10 pd = 1'b0;
    @(posedge clk);

    $display("tb_sar_logic: range ends and code transitions");
    ramp = '{-600.0, -512.25, -511.5, -510.75, -0.75, -0.25, 0.25, 0.75, 1.25, 15.75, 16.25, 31.75,
             32.25, 239.75, 240.25, 255.75, 256.25, -255.75, -256.25, 510.5, 511.25, 511.75, 600.0};
    for (int i = 0; i < $size(ramp); i++) convert(ramp[i], 0.0, "ramp");

    $display("tb_sar_logic: wrong low-power decisions inside the redundancy");
    near = '{0.25, -0.25, 5.5, -9.5, 14.75, -14.75, 240.5, -245.5, 120.25, -383.5};
    for (int i = 0; i < $size(near); i++) begin
      convert(near[i], 15.0, "redundancy");
      convert(near[i], -15.0, "redundancy");
    end

    $display("tb_sar_logic: random inputs");
    for (int i = 0; i < 20; i++) begin
      v = ($urandom(seed) % 102400) / 100.0 - 512.0;
      convert(v, 0.0, "random");
    end

    $display("tb_sar_logic: undecided conversions");
    convert_stalled(100.5, 1);
    convert(100.5, 0.0, "after stall");
    convert_stalled(-0.25, 11);
    convert(-0.25, 0.0, "after stall");

    $display("tb_sar_logic: power-down mid-conversion");
    @(negedge clk);
    #100 pd = 1'b1;
    #5;
    check(track === 1'b1 && track_b === 1'b0 && start === 1'b0 && done === 1'b0 && dout === '0,
          "power-down mid-conversion: not in reset");
    @(posedge clk);
    #10 pd = 1'b0;
    convert(-77.25, 0.0, "after power-down");

    $display("tb_sar_logic: %0d passed, %0d failed", passes, failures);
    $finish;
  end

endmodule
