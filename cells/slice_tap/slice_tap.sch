v {xschem version=3.4.7 file_version=1.2
* slice_tap: slice-end tap cell. TN (ntap1) ties the NWell to VCC, TP (ptap1) ties
* the substrate to VSS; both at the kit default size w=l=0.78u (cells/slice_tap/cell.toml).
* WELL (the NWell behind ntap1) and SUB (the substrate behind ptap1) are local
* labels, not ports: the LVS deck extracts each tap as a device between its tie
* net and the well or substrate.  VDD, VBN and SLEEP are pass-through ports (the
* slice's rail and tracks drawn through the cell): their pins connect to nothing.
}
G {}
K {}
V {}
S {}
E {}
T {slice_tap: NWell to VCC, substrate to VSS} -80 -200 0 0 0.3 0.3 {}
N -80 -130 0 -130 {lab=VCC}
N 0 -70 0 -50 {lab=WELL}
N 0 -50 40 -50 {lab=WELL}
N 0 20 0 40 {lab=SUB}
N 0 20 40 20 {lab=SUB}
N -80 100 0 100 {lab=VSS}
C {sg13g2_pr/ntap1.sym} 0 -100 0 0 {name=TN
model=ntap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {sg13g2_pr/ptap1.sym} 0 70 2 0 {name=TP
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {lab_pin.sym} 40 -50 2 0 {name=l1 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 40 20 2 0 {name=l2 sig_type=std_logic lab=SUB}
C {iopin.sym} -80 -130 0 1 {name=p1 lab=VCC}
C {iopin.sym} -80 100 0 1 {name=p2 lab=VSS}
C {iopin.sym} 160 -130 0 0 {name=p3 lab=VDD}
C {iopin.sym} 160 -90 0 0 {name=p4 lab=VBN}
C {iopin.sym} 160 -50 0 0 {name=p5 lab=SLEEP}
