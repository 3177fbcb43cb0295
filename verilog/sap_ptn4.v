// ----------------------------------------------------------------------------
// sap_ptn4.v: four-bit carry stack, behavioural model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module sap_ptn4 (ROOT, PRE, G0, G1, G2, G3, GB0, GB1, GB2, GB3,
                 P0, P1, P2, P3, PB0, PB1, PB2, PB3, CI, CIB, S, SB);
  input  ROOT;
  input  PRE;
  input  G0;
  input  G1;
  input  G2;
  input  G3;
  input  GB0;
  input  GB1;
  input  GB2;
  input  GB3;
  input  P0;
  input  P1;
  input  P2;
  input  P3;
  input  PB0;
  input  PB1;
  input  PB2;
  input  PB3;
  input  CI;
  input  CIB;
  output S;
  output SB;

  wire carry;

  // GB, PB and CIB are assumed to be the complements of G, P and CI.
  assign carry = G3 | P3 & (G2 | P2 & (G1 | P1 & (G0 | P0 & CI)));

  assign S  = PRE ? 1'b0 : (carry  ? ROOT : 1'bz);
  assign SB = PRE ? 1'b0 : (!carry ? ROOT : 1'bz);
endmodule
