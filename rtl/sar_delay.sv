// SAR settling delay

module sar_delay #(
  parameter int STAGES = 10
) (
  input  logic arm,
  output logic settled
);

  logic [STAGES:0]   stage;
  logic [STAGES:0]   late;

  // Open with a short stage
  // A reset pulse narrower than one stage delay would otherwise reappear as
  // separate low pulses further down the chain, so the first stage is fast and
  // stretches the pulse beyond the delay of every later stage.
  (* keep *) sky130_fd_sc_hd__dlygate4sd1_1 u_late_0 (.A(arm), .X(late[0]));
  (* keep *) sky130_fd_sc_hd__and2_1 u_stage_0 (.A(arm), .B(late[0]), .X(stage[0]));

  // Chain the slow stages
  // Every stage also takes arm, so the whole chain clears within one gate.
  for (genvar i = 1; i <= STAGES; i++) begin : g_stage
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 u_late (.A(stage[i-1]), .X(late[i]));
    (* keep *) sky130_fd_sc_hd__and3_1 u_stage (.A(arm), .B(stage[i-1]), .C(late[i]), .X(stage[i]));
  end

  assign settled = stage[STAGES];

endmodule
