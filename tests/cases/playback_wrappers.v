// Wrappers for the state lists that the playback script must refuse.
module play_sg13g2_nand2_1 (Y, A);
  input A;
  output Y;
  sg13g2_nand2_1 u0 (.Y(Y), .A(A));
endmodule

module play_swapped (Y, A);
  input A;
  output Y;
  sg13g2_buf_1 u0 (.X(Y), .A(A));
endmodule

module play_sg13g2_inv_1 (Y, A);
  input A;
  output Y;
  sg13g2_inv_1 u0 (.Y(Y), .A(A));
endmodule

module play_sg13g2_buf_1 (X, A);
  input A;
  output X;
  sg13g2_buf_1 u0 (.X(X), .A(A));
endmodule
