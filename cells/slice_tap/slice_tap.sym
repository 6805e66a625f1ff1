v {xschem version=3.4.7 file_version=1.2
* slice_tap symbol. The order of the pin boxes (B 5 lines) below is the port
* order of the .subckt line: VCC VSS VDD VBN SLEEP (cells/slice_tap/cell.toml).
* VDD, VBN and SLEEP pass through the cell (slice rail and tracks) and reach no device.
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
L 4 40 -10 60 -10 {}
L 4 40 0 60 0 {}
L 4 40 10 60 10 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VCC dir=inout sim_pinnumber=1}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 57.5 -12.5 62.5 -7.5 {name=VDD dir=inout sim_pinnumber=3}
B 5 57.5 -2.5 62.5 2.5 {name=VBN dir=inout sim_pinnumber=4}
B 5 57.5 7.5 62.5 12.5 {name=SLEEP dir=inout sim_pinnumber=5}
T {VCC} 5 -26 0 0 0.15 0.15 {}
T {VSS} 5 14 0 0 0.15 0.15 {}
T {VDD} 35 -14 0 1 0.1 0.1 {}
T {VBN} 35 -4 0 1 0.1 0.1 {}
T {SLEEP} 35 6 0 1 0.1 0.1 {}
T {@symname} -25 -6 0 0 0.2 0.2 {}
T {@name} 45 -46 0 0 0.2 0.2 {}
