// adv_xmv_1: XOR-MUX majority voter of the Advota library.
// Y is the majority of A, B and C.
`timescale 1ns/1ps
`celldefine
module adv_xmv_1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  wire ab, bc, ac;
  and (ab, A, B);
  and (bc, B, C);
  and (ac, A, C);
  or (Y, ab, bc, ac);
endmodule
`endcelldefine
