// TH22R_1 behavioural model
`timescale 1ns/1ps
`celldefine
module TH22R_1 (Z, A, B, RESET_B);
  output Z;
  input A, B, RESET_B;
  reg state;

  // Reset to NULL, set at both, hold otherwise
  initial state = 1'b0;
  always @(A or B or RESET_B)
    if (!RESET_B)
      state = 1'b0;
    else if (A & B)
      state = 1'b1;
    else if (!A & !B)
      state = 1'b0;

  assign Z = state;
endmodule
`endcelldefine
