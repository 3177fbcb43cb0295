// ----------------------------------------------------------------------------
// dly_se_x1.v: sense-enable delay, behavioural model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module dly_se_x1 (GO, PRE, EN);
  input  GO;
  input  PRE;
  output EN;

  // The replica delay is carried by Liberty; logically EN follows GO while
  // the replica is released.
  assign EN = GO & ~PRE;
endmodule
