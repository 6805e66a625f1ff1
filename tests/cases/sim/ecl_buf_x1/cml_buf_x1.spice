** xschem netlist (nodebridge.schematic, sim mode) of cells/cml_buf_x1/cml_buf_x1.sch, copied for the measurement blocks beside it
.subckt cml_buf_x1 A AN Y YN VBN VCC VSS VDD SLEEP
*.PININFO A:I AN:I Y:O YN:O VBN:I VCC:B VSS:B VDD:B SLEEP:B
XRL1 VCC YN SUB rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XRL2 VCC Y SUB rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XQ1 YN A TAIL SUB npn13G2 Nx=1
XQ2 Y AN TAIL SUB npn13G2 Nx=1
XMT TAIL VBN VSS SUB sg13_hv_nmos w=24u l=0.6u ng=6 m=1
XTS VSS SUB ptap1 R=262.8 w=0.78e-6 l=0.78e-6
.ends
