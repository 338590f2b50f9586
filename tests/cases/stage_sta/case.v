// one flip-flop of the extrapolation check's own library
module stage_case (CLK, D, Q);
  input CLK;
  input D;
  output Q;
  case_dff u1 (.CLK(CLK), .D(D), .Q(Q));
endmodule
