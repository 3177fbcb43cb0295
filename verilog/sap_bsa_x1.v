// ----------------------------------------------------------------------------
// sap_bsa_x1.v: bootstrapped sense amplifier, behavioural model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module sap_bsa_x1 (S, SB, EN, Y, YB, DONE);
  input  S;
  input  SB;
  input  EN;
  output Y;
  output YB;
  output DONE;

  reg sensed;

  // SB is assumed to be the complement of S.
  always @(posedge EN)
    sensed <= S;

  assign Y    = EN & sensed;
  assign YB   = EN & ~sensed;
  assign DONE = Y | YB;
endmodule
