// cml_bias_sleep: tail reference with sleep switch; SLEEP low = standby.
// Written by nodebridge.views from the datasheet figures of the build (datasheet.md).
// VBN is an analog bias; as a logic level 1 = bias on (awake), 0 = held at VSS.
// specify delays: typical corner; rise = wake-up (SLEEP rising 50 % to the tail
// current within the settle band), fall = turn-off (to 1 % of the awake tail current).
`timescale 1ps/1fs
module cml_bias_sleep (VBN, SLEEP, VCC, VSS, VDD);
  input SLEEP;
  output VBN;
  inout VCC, VSS, VDD;
  assign VBN = SLEEP;
  specify
    (SLEEP => VBN) = (2023.94, 6811.50);
  endspecify
endmodule
