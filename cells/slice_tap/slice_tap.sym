v {xschem version=3.4.7 file_version=1.2
* slice_tap symbol. The order of the pin boxes (B 5 lines) below is the port
* order of the .subckt line: VCC VSS (cells/slice_tap/cell.toml).
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VCC dir=inout sim_pinnumber=1}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout sim_pinnumber=2}
T {VCC} 5 -26 0 0 0.15 0.15 {}
T {VSS} 5 14 0 0 0.15 0.15 {}
T {@symname} -25 -6 0 0 0.2 0.2 {}
T {@name} 45 -46 0 0 0.2 0.2 {}
