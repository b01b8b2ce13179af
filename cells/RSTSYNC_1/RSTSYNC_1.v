// RSTSYNC_1 behavioural model
`timescale 1ns/1ps
`celldefine
module RSTSYNC_1 (RESET_B_SYNC, CLK, RESET_B);
  output RESET_B_SYNC;
  input CLK, RESET_B;
  reg stage1, stage2;

  // Clear both stages at power-up and while RESET_B is low, shift a one in at the rising clock edge
  initial begin
    stage1 = 1'b0;
    stage2 = 1'b0;
  end
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      stage1 <= 1'b0;
      stage2 <= 1'b0;
    end else begin
      stage1 <= 1'b1;
      stage2 <= stage1;
    end

  assign RESET_B_SYNC = stage2;
endmodule
`endcelldefine
