// ----------------------------------------------------------------------------
// sap_drv_x1.v: SAPTL stack driver, behavioural model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module sap_drv_x1 (GO, ROOT, PRE);
  input  GO;
  output ROOT;
  output PRE;

  assign PRE  = ~GO;
  assign ROOT = ~PRE;
endmodule
