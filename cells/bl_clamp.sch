v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pre: equalises the sense node to
VPRE while CLK is low} 170 100 0 0 0.2 0.2 {}
T {clamp, 2u/0.26u keeps the bitline
within 60 mV from 1 to 20 uA} 170 240 0 0 0.2 0.2 {}
T {sw: sink switch} 170 380 0 0 0.2 0.2 {}
T {sink: 1u/1u copy of NB, sinks the
reference current while the wordline
is low} 170 520 0 0 0.2 0.2 {}
T {off: parks the sense node at VDD in
power-down} 690 100 0 0 0.2 0.2 {}
T {enp, enn: inverts DWL, so the sink
lets go as the wordline rises} 690 380 0 0 0.2 0.2 {}
N 20 90 20 110 {lab=VPRE}
N 20 170 20 250 {lab=SN}
N 20 140 100 140 {lab=VDD}
N 20 310 20 390 {lab=DL}
N 20 280 100 280 {lab=VSS}
N 20 450 20 530 {lab=sk}
N 20 420 100 420 {lab=VSS}
N 20 590 20 610 {lab=VSS}
N 20 560 100 560 {lab=VSS}
N 540 90 540 110 {lab=VDD}
N 540 170 540 190 {lab=SN}
N 540 140 620 140 {lab=VDD}
N 540 370 540 390 {lab=VDD}
N 540 450 540 530 {lab=sinken}
N 540 420 620 420 {lab=VDD}
N 540 590 540 610 {lab=VSS}
N 540 560 620 560 {lab=VSS}
C {iopin.sym} -360 -40 0 0 {name=p1 lab=SN}
C {iopin.sym} -360 0 0 0 {name=p2 lab=DL}
C {ipin.sym} -360 40 0 0 {name=p3 lab=VCLAMP}
C {ipin.sym} -360 80 0 0 {name=p4 lab=VPRE}
C {ipin.sym} -360 120 0 0 {name=p5 lab=CLK}
C {ipin.sym} -360 160 0 0 {name=p6 lab=DWL}
C {ipin.sym} -360 200 0 0 {name=p7 lab=NB}
C {ipin.sym} -360 240 0 0 {name=p8 lab=PDB}
C {iopin.sym} -360 280 0 0 {name=p9 lab=VDD}
C {iopin.sym} -360 320 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=pre
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 20 210 2 0 {name=l2 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 100 140 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=clamp
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 350 2 0 {name=l5 sig_type=std_logic lab=DL}
C {lab_pin.sym} -20 280 0 0 {name=l6 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 100 280 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=sw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 2 0 {name=l8 sig_type=std_logic lab=sk}
C {lab_pin.sym} -20 420 0 0 {name=l9 sig_type=std_logic lab=sinken}
C {lab_pin.sym} 100 420 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=sink
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 610 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 560 0 0 {name=l12 sig_type=std_logic lab=NB}
C {lab_pin.sym} 100 560 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 0 0 {name=off
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 90 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 190 2 0 {name=l15 sig_type=std_logic lab=SN}
C {lab_pin.sym} 500 140 0 0 {name=l16 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 620 140 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 420 0 0 {name=enp
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 370 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 490 2 0 {name=l19 sig_type=std_logic lab=sinken}
C {lab_pin.sym} 500 420 0 0 {name=l20 sig_type=std_logic lab=DWL}
C {lab_pin.sym} 620 420 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=enn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 610 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 560 0 0 {name=l23 sig_type=std_logic lab=DWL}
C {lab_pin.sym} 620 560 2 0 {name=l24 sig_type=std_logic lab=VSS}
