module rx_ctrl(A, Y);
  input A;
  output Y;
  wire A;
  wire Y;
  INVx1_ASAP7_75t_R _1_ (.A(A), .Y(n1));
  NOKITx1 _2_ (.A(n1), .Y(Y));
endmodule
