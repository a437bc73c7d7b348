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
  logic        reset;
  logic        pd_b;
  logic [11:1] ph, ph_b;
  logic [11:1] nh, nh_b;
  logic [11:1] listen;
  logic [12:1] sel, sel_b;
  logic        idle;
  logic        ready;
  logic [2:0]  quiet;
  logic        pending;
  logic        settled;
  logic        finished;
  logic [9:0]  code;

  // Gate the clock with power-down
  (* keep *) sky130_fd_sc_hd__nor2_1 u_convert (.A(clk), .B(pd), .Y(convert));
  (* keep *) sky130_fd_sc_hd__clkinv_4 u_track (.A(convert), .Y(track));
  (* keep *) sky130_fd_sc_hd__clkbuf_4 u_track_b (.A(convert), .X(track_b));
  (* keep *) sky130_fd_sc_hd__clkbuf_4 u_reset_n (.A(convert), .X(reset_n));
  (* keep *) sky130_fd_sc_hd__inv_1 u_reset (.A(convert), .Y(reset));
  (* keep *) sky130_fd_sc_hd__inv_1 u_pd_b (.A(pd), .Y(pd_b));

  // Decision 1 is armed as soon as the conversion starts
  assign sel[1]   = reset_n;
  assign sel_b[1] = reset;

  for (genvar k = 1; k <= 11; k++) begin : g_decision

    // Set the flags straight from the comparator
    // Each flag is an a22oi with an inverter in a loop: outp (or outn) sets it while
    // decision k listens, and the flag's own output holds it until reset_n falls.
    // listen_k falls only once a flag output has risen, so the set input always
    // outlasts the loop's own regeneration.
    (* keep *) sky130_fd_sc_hd__a22oi_1 u_ph_loop (.A1(outp), .A2(listen[k]), .B1(ph[k]), .B2(reset_n), .Y(ph_b[k]));
    (* keep *) sky130_fd_sc_hd__a22oi_1 u_nh_loop (.A1(outn), .A2(listen[k]), .B1(nh[k]), .B2(reset_n), .Y(nh_b[k]));

    // Drive the array's largest groups harder
    if (k == 1) begin : g_strong
      (* keep *) sky130_fd_sc_hd__inv_4 u_ph (.A(ph_b[k]), .Y(ph[k]));
      (* keep *) sky130_fd_sc_hd__inv_4 u_nh (.A(nh_b[k]), .Y(nh[k]));
    end else if (k <= 3) begin : g_medium
      (* keep *) sky130_fd_sc_hd__inv_2 u_ph (.A(ph_b[k]), .Y(ph[k]));
      (* keep *) sky130_fd_sc_hd__inv_2 u_nh (.A(nh_b[k]), .Y(nh[k]));
    end else begin : g_small
      (* keep *) sky130_fd_sc_hd__inv_1 u_ph (.A(ph_b[k]), .Y(ph[k]));
      (* keep *) sky130_fd_sc_hd__inv_1 u_nh (.A(nh_b[k]), .Y(nh[k]));
    end

    // Listen while armed and undecided
    (* keep *) sky130_fd_sc_hd__nor3_1 u_listen (.A(sel_b[k]), .B(ph[k]), .C(nh[k]), .Y(listen[k]));

    // Arm the next decision once this one is held and the comparator is idle
    (* keep *) sky130_fd_sc_hd__a222oi_1 u_sel_loop (.A1(ph[k]), .A2(ready), .B1(nh[k]), .B2(ready),
                                                      .C1(sel[k+1]), .C2(reset_n), .Y(sel_b[k+1]));
    (* keep *) sky130_fd_sc_hd__inv_1 u_sel (.A(sel_b[k+1]), .Y(sel[k+1]));
  end

  assign finished = sel[12];

  // Wait for the comparator and the settling delay to clear
  // Both outputs and valid must be low, so the next decision's flags cannot see the
  // last decision's output, and the delay line must have cleared, so it times the
  // next settling from its start.
  (* keep *) sky130_fd_sc_hd__nor4_1 u_idle (.A(outp), .B(outn), .C(valid), .D(settled), .Y(idle));
  // ready fans out to 22 arming inputs, so it takes the x2 drive
  (* keep *) sky130_fd_sc_hd__and2_2 u_ready (.A(idle), .B(reset_n), .X(ready));

  // Collect the listening decisions
  (* keep *) sky130_fd_sc_hd__nor4_1 u_quiet_0 (.A(listen[1]), .B(listen[2]), .C(listen[3]), .D(listen[4]), .Y(quiet[0]));
  (* keep *) sky130_fd_sc_hd__nor4_1 u_quiet_1 (.A(listen[5]), .B(listen[6]), .C(listen[7]), .D(listen[8]), .Y(quiet[1]));
  (* keep *) sky130_fd_sc_hd__nor3_1 u_quiet_2 (.A(listen[9]), .B(listen[10]), .C(listen[11]), .Y(quiet[2]));
  (* keep *) sky130_fd_sc_hd__nand3_1 u_pending (.A(quiet[0]), .B(quiet[1]), .C(quiet[2]), .Y(pending));

  // Start once the array has settled
  sar_delay u_settle (.arm(pending), .settled(settled));
  (* keep *) sky130_fd_sc_hd__and3_1 u_start (.A(pending), .B(settled), .C(reset_n), .X(start));

  // Self-trigger in decisions 1 to 5
  (* keep *) sky130_fd_sc_hd__and2_1 u_lp_en (.A(sel_b[6]), .B(reset_n), .X(lp_en));

  // Drive the DAC
  for (genvar k = 1; k <= 9; k++) begin : g_dac
    assign sw_p_a[k] = ph[k];
    assign sw_n_a[k] = nh[k];
    if (k <= 3) begin : g_buffered
      (* keep *) sky130_fd_sc_hd__inv_2 u_n_b (.A(ph[k]), .Y(sw_n_b[k]));
      (* keep *) sky130_fd_sc_hd__inv_2 u_p_b (.A(nh[k]), .Y(sw_p_b[k]));
    end else begin : g_direct
      assign sw_n_b[k] = ph_b[k];
      assign sw_p_b[k] = nh_b[k];
    end
  end
  assign sw_p_l = ph[10];
  assign sw_n_l = nh[10];

  // Decode the redundant weights
  assign code = (ph[1] ? 10'd480 : 10'd0) + (ph[5] ? 10'd32 : 10'd0)
              + {1'b0, ph[2], ph[3], ph[4], ph[6], ph[7], ph[8], ph[9], ph[10], ph[11]};

  // Register the result
  // The flags are frozen from the last capture until reset_n falls, and finished
  // rises only after the comparator has reset and the delay line has cleared, so
  // the code is stable for the settling delay before this edge.
  always_ff @(posedge finished or negedge pd_b)
    if (!pd_b) dout <= '0;
    else    dout <= code;

  always_ff @(posedge finished or negedge reset_n)
    if (!reset_n) done <= 1'b0;
    else          done <= 1'b1;

endmodule
