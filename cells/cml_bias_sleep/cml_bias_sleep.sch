v {xschem version=3.4.7 file_version=1.2
* cml_bias_sleep: tail reference of the slice with its sleep switch; every MOS
* thick oxide.  Awake (SLEEP high): MLS pulls SLB low, MSW conducts and the
* reference current flows from VCC through MSW, RREF1 and RREF2 into the diode
* MREF, whose gate-drain node is VBN; MPD is off.  Asleep (SLEEP low): MPU pulls
* SLB to VCC, MSW is off and MPD holds VBN at VSS.  Sizes: cells/cml_bias_sleep/cell.toml.
* SUB is the substrate net behind the ptap1 tie TS and WELL the NWell behind the
* ntap1 tie TN (the LVS deck extracts each tap as a device between its tie net
* and the substrate or well): local labels, not ports.  The pmos bulks are WELL,
* tied to VCC through TN.  VDD is a pass-through port (the slice's rail drawn
* through the cell): its pin connects to nothing here.
}
G {}
K {}
V {}
S {}
E {}
T {cml_bias_sleep: VBN reference, SLEEP low = standby} -80 -300 0 0 0.3 0.3 {}
N -80 -230 20 -230 {lab=VCC}
N 20 -230 320 -230 {lab=VCC}
N 320 -230 500 -230 {lab=VCC}
N 20 -200 60 -200 {lab=WELL}
N 320 -200 360 -200 {lab=WELL}
N 500 -170 500 -150 {lab=WELL}
N -80 -130 -20 -130 {lab=SLEEP}
N -20 -200 -20 -130 {lab=SLEEP}
N -20 -130 -20 -60 {lab=SLEEP}
N 20 -170 20 -130 {lab=SLB}
N 20 -130 20 -90 {lab=SLB}
N 20 -130 200 -130 {lab=SLB}
N 200 -130 200 -200 {lab=SLB}
N 200 -200 280 -200 {lab=SLB}
N 130 80 100 80 {lab=SLB}
N 320 -170 320 -150 {lab=X}
N 320 -150 320 -130 {lab=X}
N 320 -150 360 -150 {lab=X}
N 320 -70 320 -55 {lab=XM}
N 320 -55 320 -40 {lab=XM}
N 320 -55 360 -55 {lab=XM}
N 320 20 320 35 {lab=VBN}
N 320 35 320 50 {lab=VBN}
N 280 80 250 80 {lab=VBN}
N 250 80 250 35 {lab=VBN}
N 250 35 320 35 {lab=VBN}
N 170 50 170 35 {lab=VBN}
N 170 35 250 35 {lab=VBN}
N 320 35 400 35 {lab=VBN}
N 20 -60 60 -60 {lab=SUB}
N 170 80 210 80 {lab=SUB}
N 320 80 360 80 {lab=SUB}
N 500 50 500 30 {lab=SUB}
N -80 110 20 110 {lab=VSS}
N 20 -30 20 110 {lab=VSS}
N 20 110 170 110 {lab=VSS}
N 170 110 320 110 {lab=VSS}
N 320 110 500 110 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPU
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MSW
l=0.5u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=MLS
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 320 -100 0 0 {name=RREF1
w=0.5e-6
l=9.75e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
value=0
}
C {sg13g2_pr/rppd.sym} 320 -10 0 0 {name=RREF2
w=0.5e-6
l=9.75e-6
model=rppd
body=SUB
spiceprefix=X
b=0
m=1
value=0
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 0 {name=MREF
l=0.6u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 80 0 0 {name=MPD
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/ptap1.sym} 500 80 2 0 {name=TS
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {sg13g2_pr/ntap1.sym} 500 -200 0 0 {name=TN
model=ntap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {lab_pin.sym} 60 -200 2 0 {name=l1 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 360 -200 2 0 {name=l2 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 500 -150 1 0 {name=l3 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 200 -130 2 0 {name=l4 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 100 80 0 0 {name=l5 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 360 -150 2 0 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} 360 -55 2 0 {name=l7 sig_type=std_logic lab=XM}
C {lab_pin.sym} 60 -60 2 0 {name=l8 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 210 80 2 0 {name=l9 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 360 80 2 0 {name=l10 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 500 30 3 0 {name=l11 sig_type=std_logic lab=SUB}
C {opin.sym} 400 35 0 0 {name=p1 lab=VBN}
C {ipin.sym} -80 -130 0 0 {name=p2 lab=SLEEP}
C {iopin.sym} -80 -230 0 1 {name=p3 lab=VCC}
C {iopin.sym} -80 110 0 1 {name=p4 lab=VSS}
C {iopin.sym} -80 180 0 1 {name=p5 lab=VDD}
