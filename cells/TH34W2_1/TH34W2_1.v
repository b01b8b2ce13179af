// TH34W2_1 behavioural model
`timescale 1ns/1ps
`celldefine
module TH34W2_1 (Z, A, B, C, D);
  output Z;
  input A, B, C, D;
  reg state;

  // Set at 2A + B + C + D >= 3, reset at all zero, hold otherwise
  initial state = 1'b0;
  always @(A or B or C or D)
    if ((A & B) | (A & C) | (A & D) | (B & C & D))
      state = 1'b1;
    else if (!A & !B & !C & !D)
      state = 1'b0;

  assign Z = state;
endmodule
`endcelldefine
