module rx_ctrl(A, Y);
  input A;
  output Y;
  wire A;
  wire Y;
  INVx1_ASAP7_75t_R _1_ (.A(A), .Y(Y));
  TAPCELL_ASAP7_75t_R TAP_0 ();
endmodule
