v {xschem version=3.4.7 file_version=1.2
* ecl_buf_x1: npn13G2 emitter-coupled pair Q1/Q2 with rppd loads RL1/RL2 to VCC and
* an sg13_hv_nmos tail MT biased by VBN; the collectors CN, CP drive the emitter
* followers Q4, Q3, whose emitters are the outputs YN, Y, each pulled down by an
* sg13_hv_nmos source MF2, MF1 on VBN.  Y follows A.  Sizes: cells/ecl_buf_x1/cell.toml.
* SUB is the substrate net behind the ptap1 tie TS (the LVS deck extracts ptap1
* as a device between VSS and the substrate); it is a local label, not a port.
* VDD and SLEEP are ports that reach no device (rails drawn through the cell).
}
G {}
K {}
V {}
S {}
E {}
T {ecl_buf_x1: ECL buffer, Y = A} -480 -480 0 0 0.3 0.3 {}
N -480 -400 -400 -400 {lab=VCC}
N -400 -400 0 -400 {lab=VCC}
N 0 -400 400 -400 {lab=VCC}
N 400 -400 840 -400 {lab=VCC}
N 0 -400 0 -370 {lab=VCC}
N 400 -400 400 -370 {lab=VCC}
N -400 -400 -400 -310 {lab=VCC}
N 840 -400 840 -310 {lab=VCC}
N 0 -310 0 -280 {lab=CN}
N 0 -280 0 -230 {lab=CN}
N -360 -280 -180 -280 {lab=CN}
N -180 -280 0 -280 {lab=CN}
N 400 -310 400 -280 {lab=CP}
N 400 -280 400 -230 {lab=CP}
N 400 -280 620 -280 {lab=CP}
N 620 -280 800 -280 {lab=CP}
N -120 -200 -40 -200 {lab=A}
N 440 -200 520 -200 {lab=AN}
N 0 -200 40 -200 {lab=SUB}
N 360 -200 400 -200 {lab=SUB}
N -440 -280 -400 -280 {lab=SUB}
N 840 -280 880 -280 {lab=SUB}
N 0 -170 0 -140 {lab=TAIL}
N 400 -170 400 -140 {lab=TAIL}
N 0 -140 200 -140 {lab=TAIL}
N 200 -140 400 -140 {lab=TAIL}
N 200 -140 200 -110 {lab=TAIL}
N 100 -80 160 -80 {lab=VBN}
N 200 -80 240 -80 {lab=SUB}
N 200 -50 200 0 {lab=VSS}
N -400 -250 -400 -190 {lab=YN}
N -400 -190 -400 -130 {lab=YN}
N -480 -190 -400 -190 {lab=YN}
N 840 -250 840 -190 {lab=Y}
N 840 -190 840 -130 {lab=Y}
N 840 -190 920 -190 {lab=Y}
N -480 -100 -440 -100 {lab=VBN}
N -400 -100 -360 -100 {lab=SUB}
N 760 -100 800 -100 {lab=VBN}
N 840 -100 880 -100 {lab=SUB}
N -400 -70 -400 0 {lab=VSS}
N 840 -70 840 0 {lab=VSS}
N -480 0 -400 0 {lab=VSS}
N -400 0 200 0 {lab=VSS}
N 200 0 600 0 {lab=VSS}
N 600 0 840 0 {lab=VSS}
N 600 -60 600 -30 {lab=SUB}
C {sg13g2_pr/rppd.sym} 0 -340 0 0 {name=RL1
w=0.5e-6
l=1.2e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
value=0
}
C {sg13g2_pr/rppd.sym} 400 -340 0 0 {name=RL2
w=0.5e-6
l=1.2e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
value=0
}
C {sg13g2_pr/npn13G2.sym} -20 -200 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 420 -200 0 1 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 820 -280 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} -380 -280 0 1 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -80 0 0 {name=MT
l=0.6u
w=24u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -100 0 0 {name=MF1
l=0.6u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -100 0 0 {name=MF2
l=0.6u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/ptap1.sym} 600 -30 2 0 {name=TS
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {lab_pin.sym} 200 -140 3 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -180 -280 3 0 {name=l2 sig_type=std_logic lab=CN}
C {lab_pin.sym} 620 -280 3 0 {name=l3 sig_type=std_logic lab=CP}
C {lab_pin.sym} 40 -200 2 0 {name=l4 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 360 -200 0 0 {name=l5 sig_type=std_logic lab=SUB}
C {lab_pin.sym} -440 -280 0 0 {name=l6 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 880 -280 2 0 {name=l7 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 240 -80 2 0 {name=l8 sig_type=std_logic lab=SUB}
C {lab_pin.sym} -360 -100 2 0 {name=l9 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 880 -100 2 0 {name=l10 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 600 -60 3 0 {name=l11 sig_type=std_logic lab=SUB}
C {lab_pin.sym} -480 -100 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 760 -100 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {ipin.sym} -120 -200 0 0 {name=p1 lab=A}
C {ipin.sym} 520 -200 0 1 {name=p2 lab=AN}
C {opin.sym} 920 -190 0 0 {name=p3 lab=Y}
C {opin.sym} -480 -190 0 1 {name=p4 lab=YN}
C {ipin.sym} 100 -80 0 0 {name=p5 lab=VBN}
C {iopin.sym} -480 -400 0 1 {name=p6 lab=VCC}
C {iopin.sym} -480 0 0 1 {name=p7 lab=VSS}
C {iopin.sym} -480 80 0 1 {name=p8 lab=VDD}
C {iopin.sym} -480 120 0 1 {name=p9 lab=SLEEP}
