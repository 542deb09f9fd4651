// generated from cells/hg_dly2_1/hg_dly2_1.v.in by make views
module hg_dly2_1 (X, A);
  output X;
  input A;

  buf (X, A);
endmodule
