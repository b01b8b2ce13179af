// SYNC3R_1 behavioural model
`timescale 1ns/1ps
`celldefine
module SYNC3R_1 (Q, CLK, D, RESET_B);
  output Q;
  input CLK, D, RESET_B;
  reg stage1, stage2, stage3;

  // Clear the stages at power-up and while RESET_B is low, shift at the rising clock edge
  initial begin
    stage1 = 1'b0;
    stage2 = 1'b0;
    stage3 = 1'b0;
  end
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      stage1 <= 1'b0;
      stage2 <= 1'b0;
      stage3 <= 1'b0;
    end else begin
      stage1 <= D;
      stage2 <= stage1;
      stage3 <= stage2;
    end

  assign Q = stage3;
endmodule
`endcelldefine
