// ecl_buf_x1: ECL buffer (CML pair and emitter followers), Y follows A (YN its complement).
// Written by nodebridge.views from the datasheet figures of the build (datasheet.md);
// specify delays: typical corner, differential zero crossing to zero crossing.
`timescale 1ps/1fs
module ecl_buf_x1 (A, AN, Y, YN, VBN, VCC, VSS, VDD, SLEEP);
  input A, AN;
  output Y, YN;
  inout VBN, VCC, VSS, VDD, SLEEP;
  // a differential input with both legs equal is undefined
  assign Y = (A ^ AN) ? A : 1'bx;
  assign YN = (A ^ AN) ? AN : 1'bx;
  specify
    (A +=> Y) = (10.85, 11.23);
    (AN -=> Y) = (10.85, 11.23);
    (A -=> YN) = (10.85, 11.23);
    (AN +=> YN) = (10.85, 11.23);
  endspecify
endmodule
