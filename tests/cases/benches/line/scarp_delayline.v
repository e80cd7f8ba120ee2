// stand-in for the delay line's structural netlist: the two delay cells of the stand-in extracted netlist
module scarp_delayline (A, S0, S1, S2, X);
  input A;
  input S0;
  input S1;
  input S2;
  output X;
  wire n1;

  scarp__delay3_1 x0 (.A(A), .S0(S0), .S1(S1), .S2(S2), .X(n1));
  scarp__delay3_1 x1 (.A(n1), .S0(S0), .S1(S1), .S2(S2), .X(X));
endmodule
