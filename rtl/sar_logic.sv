// SAR control

module sar_logic (
  input  logic       clk,
  input  logic       pd,
  input  logic       outp,
  input  logic       outn,
  input  logic       valid,
  output logic       track,
  output logic       track_b,
  output logic       start,
  output logic       lp_en,
  output logic [9:1] sw_p_a,
  output logic [9:1] sw_p_b,
  output logic       sw_p_l,
  output logic [9:1] sw_n_a,
  output logic [9:1] sw_n_b,
  output logic       sw_n_l,
  output logic [9:0] dout,
  output logic       done
);

  logic        convert;
  logic        reset_n;
  logic        valid_late;
  logic        valid_later;
  logic        valid_latest;
  logic        valid_clk;
  logic        step_clk;
  logic [11:1] pending;
  logic        finished;
  logic [11:1] ph;
  logic [10:1] nh;
  logic        settled;
  logic        store;
  logic [9:0]  code;

  // Gate the clock with power-down
  (* keep *) sky130_fd_sc_hd__nor2_1 u_convert (.A(clk), .B(pd), .Y(convert));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_track (.A(convert), .Y(track));
  (* keep *) sky130_fd_sc_hd__clkbuf_4 u_track_b (.A(convert), .X(track_b));
  (* keep *) sky130_fd_sc_hd__clkbuf_8 u_reset (.A(convert), .X(reset_n));

  // Delay and buffer the decision clock
  // The flags sample outp and outn behind two gates, and the comparator's own OR
  // gives valid little lead over them, so three fast buffers add setup time. Delay
  // cells would be longer, but their slow edges let a short valid pulse reach the
  // flip-flops as a runt clock.
  (* keep *) sky130_fd_sc_hd__clkbuf_1 u_valid_late (.A(valid), .X(valid_late));
  (* keep *) sky130_fd_sc_hd__clkbuf_1 u_valid_later (.A(valid_late), .X(valid_later));
  (* keep *) sky130_fd_sc_hd__clkbuf_1 u_valid_latest (.A(valid_later), .X(valid_latest));
  (* keep *) sky130_fd_sc_hd__clkbuf_8 u_valid_clk (.A(valid_latest), .X(valid_clk));

  // Step on the falling clock
  // The flags take their enable from the one-hot state, so the state moves only
  // once valid has fallen, after every flag has sampled and the comparator has reset.
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_step_clk (.A(valid_clk), .Y(step_clk));

  // Step the one-hot sequencer
  always_ff @(posedge step_clk or negedge reset_n)
    if (!reset_n) begin
      pending  <= 11'd1;
      finished <= 1'b0;
    end else begin
      pending  <= {pending[10:1], 1'b0};
      finished <= finished | pending[11];
    end

  // Capture the decision flags
  always_ff @(posedge valid_clk or negedge reset_n)
    if (!reset_n) begin
      ph <= '0;
      nh <= '0;
    end else begin
      ph <= ph | (pending & {11{outp}});
      nh <= nh | (pending[10:1] & {10{outn}});
    end

  // Drive the DAC
  assign sw_p_a = ph[9:1];
  assign sw_n_b = ~ph[9:1];
  assign sw_n_a = nh[9:1];
  assign sw_p_b = ~nh[9:1];
  assign sw_p_l = ph[10];
  assign sw_n_l = nh[10];

  assign lp_en = reset_n & (|pending[5:1]);

  // Wait for the DAC to settle
  sar_delay u_settle (.arm(reset_n & ~valid_clk), .settled(settled));

  assign start = settled & ~valid_clk & ~finished;

  // Decode the redundant weights
  assign code = (ph[1] ? 10'd480 : 10'd0) + (ph[5] ? 10'd32 : 10'd0)
              + {1'b0, ph[2], ph[3], ph[4], ph[6], ph[7], ph[8], ph[9], ph[10], ph[11]};

  // Register the result
  // The valid_clk term holds store low while settled clears after the last
  // decision, before finished can rise.
  assign store = settled & finished & ~valid_clk;

  always_ff @(posedge store or posedge pd)
    if (pd) dout <= '0;
    else    dout <= code;

  always_ff @(posedge store or negedge reset_n)
    if (!reset_n) done <= 1'b0;
    else          done <= 1'b1;

endmodule
