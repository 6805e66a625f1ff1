// slice_tap: slice-end tap cell (substrate and NWell ties); no logic.
// Written by nodebridge.views from the cell's description (cell.toml).
`timescale 1ps/1fs
module slice_tap (VCC, VSS, VDD, VBN, SLEEP);
  inout VCC, VSS, VDD, VBN, SLEEP;
endmodule
