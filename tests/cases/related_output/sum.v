module sum (a, con, sn);
  input a;
  output con, sn;
  SUM adder (.A(a), .CON(con), .SN(sn));
endmodule
