// -----------------------------------------------------------------------------
// two_stage.v  sky130 inverter into a NAND2 for the units case
// -----------------------------------------------------------------------------

module top (a, y);
  input a;
  output y;
  wire n1;
  sky130_fd_sc_hd__inv_1   u1 (.A(a),  .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(y));
endmodule
