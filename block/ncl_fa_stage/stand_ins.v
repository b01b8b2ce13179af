// Stand-ins for library cells that are not drawn yet
// Each module takes the place of one cell of the library, built from its nearest drawn cell
// or from kit cells, and is removed when the cell itself is drawn. signoff/pending lists them.



module TH23S_1 (output Z, input A, input B, input C, input SLEEP1, input SLEEP2);
  TH23_1 gate (.Z(Z), .A(A), .B(B), .C(C));
endmodule
