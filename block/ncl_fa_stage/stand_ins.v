// Stand-ins for library cells that are not drawn yet
// Each module takes the place of one cell of the library, built from its nearest drawn cell
// or from kit cells, and is removed when the cell itself is drawn. signoff/pending lists them.



module TH23S_1 (output Z, input A, input B, input C, input SLEEP1, input SLEEP2);
  TH23_1 gate (.Z(Z), .A(A), .B(B), .C(C));
endmodule

module SYNC3R_1 (output Q, input CLK, input D, input RESET_B);
  wire q1, q2;
  sg13g2_dfrbpq_1 first (.Q(q1), .CLK(CLK), .D(D), .RESET_B(RESET_B));
  sg13g2_dfrbpq_1 second (.Q(q2), .CLK(CLK), .D(q1), .RESET_B(RESET_B));
  sg13g2_dfrbpq_1 third (.Q(Q), .CLK(CLK), .D(q2), .RESET_B(RESET_B));
endmodule
