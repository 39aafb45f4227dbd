// 4-bit ripple adder of four full adders
module full_adder (a, b, ci, s, co);
  input a, b, ci;
  output s, co;

  assign s = a ^ b ^ ci;
  assign co = (a & b) | (ci & (a ^ b));
endmodule

module top (a, b, ci, s, co);
  input [3:0] a;
  input [3:0] b;
  input ci;
  output [3:0] s;
  output co;
  wire [4:0] carry;

  assign carry[0] = ci;
  full_adder bit0 (.a(a[0]), .b(b[0]), .ci(carry[0]), .s(s[0]), .co(carry[1]));
  full_adder bit1 (.a(a[1]), .b(b[1]), .ci(carry[1]), .s(s[1]), .co(carry[2]));
  full_adder bit2 (.a(a[2]), .b(b[2]), .ci(carry[2]), .s(s[2]), .co(carry[3]));
  full_adder bit3 (.a(a[3]), .b(b[3]), .ci(carry[3]), .s(s[3]), .co(carry[4]));
  assign co = carry[4];
endmodule
