// SAR settling delay

module sar_delay #(
  parameter int STAGES = 4
) (
  input  logic arm,
  output logic settled
);

  logic [STAGES:0] stage;

  // Chain the delay cells
  // The logic holds arm in each state until settled has followed it, so every pulse
  // is longer than the chain and no edge is swallowed.
  assign stage[0] = arm;

  for (genvar i = 1; i <= STAGES; i++) begin : g_stage
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 u_late (.A(stage[i-1]), .X(stage[i]));
  end

  assign settled = stage[STAGES];

endmodule
