// Bench of the Verilog view of cml_buf_x1 (written for node-bridge's tests):
// checks the function in both input states and prints when Y and YN change.
`timescale 1ps/1fs
module tb;
  reg a, an;
  wire y, yn, vbn, vcc, vss;
  cml_buf_x1 dut (.A(a), .AN(an), .Y(y), .YN(yn), .VBN(vbn), .VCC(vcc), .VSS(vss));
  initial begin
    a = 0; an = 1;
    #100;
    if (y !== 1'b0 || yn !== 1'b1) $display("FAIL state A=0: Y=%b YN=%b", y, yn);
    a = 1; an = 0;
    #100;
    if (y !== 1'b1 || yn !== 1'b0) $display("FAIL state A=1: Y=%b YN=%b", y, yn);
    a = 0; an = 1;
    #100;
    a = 1; an = 1;
    #100;
    if (y !== 1'bx) $display("FAIL equal legs: Y=%b", y);
    $display("DONE");
    $finish;
  end
  always @(y) $display("Y %b at %0.3f", y, $realtime);
endmodule
