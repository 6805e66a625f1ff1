v {xschem version=3.4.7 file_version=1.2
* cml_buf_x1: npn13G2 emitter-coupled pair with rppd loads to VCC and a
* thick-oxide sg13_hv_nmos tail biased by VBN.  Y follows A.  Sizes: cells/cml_buf_x1/cell.toml.
* SUB is the substrate net behind the ptap1 tie TS (the LVS deck extracts ptap1
* as a device between VSS and the substrate); it is a local label, not a port.
* VDD and SLEEP are pass-through ports (the slice's rail and track drawn through
* the cell): their pins connect to nothing here.
}
G {}
K {}
V {}
S {}
E {}
T {cml_buf_x1: CML buffer, Y = A} -80 -300 0 0 0.3 0.3 {}
N -80 -230 0 -230 {lab=VCC}
N 0 -230 300 -230 {lab=VCC}
N 0 -170 0 -150 {lab=YN}
N 0 -150 0 -130 {lab=YN}
N -80 -150 0 -150 {lab=YN}
N 300 -170 300 -150 {lab=Y}
N 300 -150 300 -130 {lab=Y}
N 300 -150 380 -150 {lab=Y}
N -80 -100 -40 -100 {lab=A}
N 340 -100 380 -100 {lab=AN}
N 0 -100 40 -100 {lab=SUB}
N 260 -100 300 -100 {lab=SUB}
N 0 -70 0 -40 {lab=TAIL}
N 300 -70 300 -40 {lab=TAIL}
N 0 -40 150 -40 {lab=TAIL}
N 150 -40 300 -40 {lab=TAIL}
N 150 -40 150 0 {lab=TAIL}
N 60 30 110 30 {lab=VBN}
N 150 30 190 30 {lab=SUB}
N 150 60 150 100 {lab=VSS}
N 60 100 150 100 {lab=VSS}
N 150 100 300 100 {lab=VSS}
N 300 20 300 40 {lab=SUB}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RL1
w=0.5e-6
l=1.2e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
value=0
}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RL2
w=0.5e-6
l=1.2e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
value=0
}
C {sg13g2_pr/npn13G2.sym} -20 -100 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 320 -100 0 1 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 130 30 0 0 {name=MT
l=0.6u
w=24u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/ptap1.sym} 300 70 2 0 {name=TS
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {lab_pin.sym} 0 -40 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 40 -100 2 0 {name=l2 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 260 -100 0 0 {name=l3 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 190 30 2 0 {name=l4 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 300 20 3 0 {name=l5 sig_type=std_logic lab=SUB}
C {ipin.sym} -80 -100 0 0 {name=p1 lab=A}
C {ipin.sym} 380 -100 0 1 {name=p2 lab=AN}
C {opin.sym} 380 -150 0 0 {name=p3 lab=Y}
C {opin.sym} -80 -150 0 1 {name=p4 lab=YN}
C {ipin.sym} 60 30 0 0 {name=p5 lab=VBN}
C {iopin.sym} -80 -230 0 1 {name=p6 lab=VCC}
C {iopin.sym} 60 100 0 1 {name=p7 lab=VSS}
C {iopin.sym} 460 -230 0 0 {name=p8 lab=VDD}
C {iopin.sym} 460 -190 0 0 {name=p9 lab=SLEEP}
