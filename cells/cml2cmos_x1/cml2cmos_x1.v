// cml2cmos_x1: CML/ECL to CMOS converter, Y follows A; Y = 0 in standby (SLEEP low).
// Written by nodebridge.views; specify delays read from the typical-corner Liberty file
// (cml2cmos_x1_typical.lib) at 50 ps input transition and 5 fF load.
`timescale 1ps/1fs
module cml2cmos_x1 (A, AN, Y, VBN, VCC, VSS, VDD, SLEEP);
  input A, AN;
  output Y;
  inout VBN, VCC, VSS, VDD, SLEEP;
  // a differential input with both legs equal is undefined
  assign Y = (SLEEP === 1'b0) ? 1'b0 : (A ^ AN) ? A : 1'bx;
  specify
    (A +=> Y) = (127.33, 151.18);
    (AN -=> Y) = (127.33, 151.18);
  endspecify
endmodule
