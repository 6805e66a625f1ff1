v {xschem version=3.4.7 file_version=1.2
* cml2cmos_x1: CML/ECL to CMOS converter.  MN1 (gate A) and MN2 (gate AN),
* thick oxide, share the tail MT (gate VBN); the thin-oxide mirror MP1 (diode,
* DIO) and MP2 loads them on VDD, so OUT falls when A is above AN; the
* thin-oxide inverter MIP/MIN gives Y = A on VDD.  MPS (gate SLEEP) pulls OUT
* to VDD while SLEEP is low (Y low in standby).  Sizes: cells/cml2cmos_x1/cell.toml.
* SUB is the substrate net behind the ptap1 tie TS and WELL the NWell behind the
* ntap1 tie TN, tied to VDD (the LVS deck extracts each tap as a device between
* its tie net and the substrate or well): local labels, not ports.  The thin-oxide
* pmos bulks are WELL; every nmos bulk is SUB.  VCC is a pass-through port (the
* slice's CML rail drawn through the cell): its pin connects to nothing here.
}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos_x1: Y = A on VDD, SLEEP low = standby (Y low)} -300 -320 0 0 0.3 0.3 {}
N 20 -230 20 -260 {lab=VDD}
N 20 -170 20 -140 {lab=DIO}
N -20 -200 -60 -200 {lab=DIO}
N 20 -200 60 -200 {lab=WELL}
N 220 -230 220 -260 {lab=VDD}
N 220 -170 220 -140 {lab=OUT}
N 180 -200 140 -200 {lab=DIO}
N 220 -200 260 -200 {lab=WELL}
N 420 -230 420 -260 {lab=VDD}
N 420 -170 420 -140 {lab=OUT}
N 380 -200 340 -200 {lab=SLEEP}
N 420 -200 460 -200 {lab=WELL}
N 620 -230 620 -260 {lab=VDD}
N 620 -170 620 -140 {lab=Y}
N 580 -200 540 -200 {lab=OUT}
N 620 -200 660 -200 {lab=WELL}
N 220 -30 220 -60 {lab=OUT}
N 220 30 220 60 {lab=TAIL}
N 180 0 140 0 {lab=A}
N 220 0 260 0 {lab=SUB}
N 20 -30 20 -60 {lab=DIO}
N 20 30 20 60 {lab=TAIL}
N -20 0 -60 0 {lab=AN}
N 20 0 60 0 {lab=SUB}
N 620 -30 620 -60 {lab=Y}
N 620 30 620 60 {lab=VSS}
N 580 0 540 0 {lab=OUT}
N 620 0 660 0 {lab=SUB}
N 120 170 120 140 {lab=TAIL}
N 120 230 120 260 {lab=VSS}
N 80 200 40 200 {lab=VBN}
N 120 200 160 200 {lab=SUB}
N 800 -230 800 -260 {lab=VDD}
N 800 -170 800 -140 {lab=WELL}
N 800 230 800 260 {lab=VSS}
N 800 170 800 140 {lab=SUB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -260 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -140 1 0 {name=l2 sig_type=std_logic lab=DIO}
C {lab_pin.sym} -60 -200 0 0 {name=l3 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 60 -200 2 0 {name=l4 sig_type=std_logic lab=WELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -260 3 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -140 1 0 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 140 -200 0 0 {name=l7 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 260 -200 2 0 {name=l8 sig_type=std_logic lab=WELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -260 3 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -140 1 0 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 340 -200 0 0 {name=l11 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 460 -200 2 0 {name=l12 sig_type=std_logic lab=WELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MIP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -260 3 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -140 1 0 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 540 -200 0 0 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 660 -200 2 0 {name=l16 sig_type=std_logic lab=WELL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN1
l=0.6u
w=10u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -60 3 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 60 1 0 {name=l18 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 140 0 0 0 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 260 0 2 0 {name=l20 sig_type=std_logic lab=SUB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN2
l=0.6u
w=10u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 3 0 {name=l21 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 20 60 1 0 {name=l22 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -60 0 0 0 {name=l23 sig_type=std_logic lab=AN}
C {lab_pin.sym} 60 0 2 0 {name=l24 sig_type=std_logic lab=SUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -60 3 0 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 60 1 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 660 0 2 0 {name=l28 sig_type=std_logic lab=SUB}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MT
l=0.6u
w=36u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 140 3 0 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 260 1 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 200 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 160 200 2 0 {name=l32 sig_type=std_logic lab=SUB}
C {sg13g2_pr/ntap1.sym} 800 -200 0 0 {name=TN
model=ntap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {lab_pin.sym} 800 -260 3 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -140 1 0 {name=l34 sig_type=std_logic lab=WELL}
C {sg13g2_pr/ptap1.sym} 800 200 2 0 {name=TS
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {lab_pin.sym} 800 260 1 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 140 3 0 {name=l36 sig_type=std_logic lab=SUB}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=AN}
C {opin.sym} 1000 0 0 0 {name=p3 lab=Y}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=VBN}
C {iopin.sym} -300 40 0 1 {name=p5 lab=VCC}
C {iopin.sym} -300 80 0 1 {name=p6 lab=VSS}
C {iopin.sym} -300 120 0 1 {name=p7 lab=VDD}
C {ipin.sym} -300 0 0 0 {name=p8 lab=SLEEP}
