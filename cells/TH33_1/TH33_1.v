// TH33_1 behavioural model
`timescale 1ns/1ps
`celldefine
module TH33_1 (Z, A, B, C);
  output Z;
  input A, B, C;
  reg state;

  // Set at all three, reset at none, hold otherwise
  initial state = 1'b0;
  always @(A or B or C)
    if (A & B & C)
      state = 1'b1;
    else if (!A & !B & !C)
      state = 1'b0;

  assign Z = state;
endmodule
`endcelldefine
