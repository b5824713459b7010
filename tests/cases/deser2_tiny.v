// ============================================================================
// deser2_tiny.v   made-up mapped netlist for the converter tests
// ============================================================================

module tiny(Y, A, B, Z);
  output Y;
  wire Y;
  input A;
  wire A;
  input [1:0] B;
  wire [1:0] B;
  output [1:0] Z;
  wire [1:0] Z;
  wire _0_;
  wire _1_;
  NOR2_NOKIT _2_ (
    .A(A),
    .B(B[1]),
    .Y(_0_)
  );
  INV_NOKIT _3_ (
    .Y(Y),
    .A(_1_)
  );
  NOR2_NOKIT _4_ (
    .Y(_1_),
    .B(_0_),
    .A(B[0])
  );
  assign Z = { 1'b0, Y };
endmodule
