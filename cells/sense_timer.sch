v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense: quarter-size copy watching
the replica node} -90 -40 0 0 0.2 0.2 {}
T {sink: full NB copy, so the trip needs four
times the copy current; at 2:1 the trip sat
within 25 mV of the precharge level at ss} -90 380 0 0 0.2 0.2 {}
T {toff: holds the trip node low in
power-down} 170 380 0 0 0.2 0.2 {}
T {squares up the trip node} 430 -40 0 0 0.2 0.2 {}
T {NAND2 with CLK, so SAE falls with CLK} 950 -40 0 0 0.2 0.2 {}
T {SAE driver, four sense amplifier
tails} 1470 -40 0 0 0.2 0.2 {}
N 20 90 20 110 {lab=VDD}
N 20 170 20 250 {lab=trip}
N 20 140 100 140 {lab=VDD}
N 20 310 20 330 {lab=VSS}
N 20 280 100 280 {lab=VSS}
N 280 230 280 250 {lab=trip}
N 280 310 280 330 {lab=VSS}
N 280 280 360 280 {lab=VSS}
N 540 90 540 110 {lab=VDD}
N 540 170 540 250 {lab=t1}
N 540 140 620 140 {lab=VDD}
N 540 310 540 330 {lab=VSS}
N 540 280 620 280 {lab=VSS}
N 800 90 800 110 {lab=VDD}
N 800 170 800 250 {lab=t2}
N 800 140 880 140 {lab=VDD}
N 800 310 800 330 {lab=VSS}
N 800 280 880 280 {lab=VSS}
N 1060 90 1060 110 {lab=VDD}
N 1060 170 1060 250 {lab=saen}
N 1060 140 1140 140 {lab=VDD}
N 1060 310 1060 390 {lab=gab}
N 1060 280 1140 280 {lab=VSS}
N 1060 450 1060 470 {lab=VSS}
N 1060 420 1140 420 {lab=VSS}
N 1320 90 1320 110 {lab=VDD}
N 1320 170 1320 190 {lab=saen}
N 1320 140 1400 140 {lab=VDD}
N 1580 90 1580 110 {lab=VDD}
N 1580 170 1580 250 {lab=SAE}
N 1580 140 1660 140 {lab=VDD}
N 1580 310 1580 330 {lab=VSS}
N 1580 280 1660 280 {lab=VSS}
C {ipin.sym} -360 -40 0 0 {name=p1 lab=SNR}
C {ipin.sym} -360 0 0 0 {name=p2 lab=NB}
C {ipin.sym} -360 40 0 0 {name=p3 lab=CLK}
C {ipin.sym} -360 80 0 0 {name=p4 lab=PD}
C {opin.sym} -360 120 0 0 {name=p5 lab=SAE}
C {iopin.sym} -360 160 0 0 {name=p6 lab=VDD}
C {iopin.sym} -360 200 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=sense
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 210 2 0 {name=l2 sig_type=std_logic lab=trip}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=SNR}
C {lab_pin.sym} 100 140 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=sink
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 280 0 0 {name=l6 sig_type=std_logic lab=NB}
C {lab_pin.sym} 100 280 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 280 0 0 {name=toff
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 230 2 0 {name=l8 sig_type=std_logic lab=trip}
C {lab_pin.sym} 280 330 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 280 0 0 {name=l10 sig_type=std_logic lab=PD}
C {lab_pin.sym} 360 280 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 0 0 {name=i1p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 90 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 210 2 0 {name=l13 sig_type=std_logic lab=t1}
C {lab_pin.sym} 500 140 0 0 {name=l14 sig_type=std_logic lab=trip}
C {lab_pin.sym} 620 140 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=i1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 330 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 280 0 0 {name=l17 sig_type=std_logic lab=trip}
C {lab_pin.sym} 620 280 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 140 0 0 {name=i2p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 90 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 210 2 0 {name=l20 sig_type=std_logic lab=t2}
C {lab_pin.sym} 760 140 0 0 {name=l21 sig_type=std_logic lab=t1}
C {lab_pin.sym} 880 140 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 280 0 0 {name=i2n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 330 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 280 0 0 {name=l24 sig_type=std_logic lab=t1}
C {lab_pin.sym} 880 280 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 140 0 0 {name=gap
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 90 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 210 2 0 {name=l27 sig_type=std_logic lab=saen}
C {lab_pin.sym} 1020 140 0 0 {name=l28 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1140 140 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 280 0 0 {name=gan
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 350 2 0 {name=l30 sig_type=std_logic lab=gab}
C {lab_pin.sym} 1020 280 0 0 {name=l31 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1140 280 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 420 0 0 {name=gbn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 470 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 420 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1140 420 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 140 0 0 {name=gbp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 90 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 190 2 0 {name=l37 sig_type=std_logic lab=saen}
C {lab_pin.sym} 1280 140 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1400 140 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 140 0 0 {name=op
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 90 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 210 2 0 {name=l41 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1540 140 0 0 {name=l42 sig_type=std_logic lab=saen}
C {lab_pin.sym} 1660 140 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 280 0 0 {name=on
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 330 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 280 0 0 {name=l45 sig_type=std_logic lab=saen}
C {lab_pin.sym} 1660 280 2 0 {name=l46 sig_type=std_logic lab=VSS}
