// 4-bit magnitude comparator of unsigned words
module top (a, b, gt, eq, lt);
  input [3:0] a;
  input [3:0] b;
  output gt, eq, lt;

  assign gt = a > b;
  assign eq = a == b;
  assign lt = a < b;
endmodule
