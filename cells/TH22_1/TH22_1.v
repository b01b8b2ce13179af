// TH22_1 behavioural model
`timescale 1ns/1ps
`celldefine
module TH22_1 (Z, A, B);
  output Z;
  input A, B;
  reg state;

  // Set at both, reset at neither, hold otherwise
  initial state = 1'b0;
  always @(A or B)
    if (A & B)
      state = 1'b1;
    else if (!A & !B)
      state = 1'b0;

  assign Z = state;
endmodule
`endcelldefine
