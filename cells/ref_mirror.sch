v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode: reference diode, 4u/0.5u for
matching and a sense level near
VDD/2} -90 -40 0 0 0.2 0.2 {}
T {dsw: opens the reference path in
power-down, wide to drop little} -90 380 0 0 0.2 0.2 {}
T {off: parks RSN at VDD in power-down} 170 -40 0 0 0.2 0.2 {}
T {c0, c1, c2, c3: copy of the reference current into one sense node} 430 -40 0 0 0.2 0.2 {}
T {cr: dummy copy, held off, loads the
replica node like a data node} 1470 -40 0 0 0.2 0.2 {}
T {cb: copy into the nMOS bias branch} -90 520 0 0 0.2 0.2 {}
T {nb: nMOS diode of the sink bias NB} -90 940 0 0 0.2 0.2 {}
T {nboff: holds NB at VSS in power-down} 170 940 0 0 0.2 0.2 {}
T {vp: VPRE diode, four times the
reference diode at four times its
current} 430 520 0 0 0.2 0.2 {}
T {vs: VPRE sink, four NB copies} 430 940 0 0 0.2 0.2 {}
T {voff: parks VPRE at VDD in
power-down} 690 520 0 0 0.2 0.2 {}
N 20 90 20 110 {lab=VDD}
N 20 170 20 250 {lab=rd}
N 20 140 100 140 {lab=VDD}
N 20 310 20 330 {lab=RSN}
N 20 280 100 280 {lab=VDD}
N 280 90 280 110 {lab=VDD}
N 280 170 280 190 {lab=RSN}
N 280 140 360 140 {lab=VDD}
N 540 90 540 110 {lab=VDD}
N 540 170 540 190 {lab=OUT0}
N 540 140 620 140 {lab=VDD}
N 800 90 800 110 {lab=VDD}
N 800 170 800 190 {lab=OUT1}
N 800 140 880 140 {lab=VDD}
N 1060 90 1060 110 {lab=VDD}
N 1060 170 1060 190 {lab=OUT2}
N 1060 140 1140 140 {lab=VDD}
N 1320 90 1320 110 {lab=VDD}
N 1320 170 1320 190 {lab=OUT3}
N 1320 140 1400 140 {lab=VDD}
N 1580 90 1580 110 {lab=VDD}
N 1580 170 1580 190 {lab=OUTR}
N 1580 140 1660 140 {lab=VDD}
N 20 650 20 670 {lab=VDD}
N 20 730 20 810 {lab=NB}
N 20 700 100 700 {lab=VDD}
N 20 870 20 890 {lab=VSS}
N 20 840 100 840 {lab=VSS}
N 280 790 280 810 {lab=NB}
N 280 870 280 890 {lab=VSS}
N 280 840 360 840 {lab=VSS}
N 540 650 540 670 {lab=VDD}
N 540 730 540 810 {lab=VPRE}
N 540 700 620 700 {lab=VDD}
N 540 870 540 890 {lab=VSS}
N 540 840 620 840 {lab=VSS}
N 800 650 800 670 {lab=VDD}
N 800 730 800 750 {lab=VPRE}
N 800 700 880 700 {lab=VDD}
C {iopin.sym} -360 -40 0 0 {name=p1 lab=RSN}
C {opin.sym} -360 0 0 0 {name=p2 lab=OUT0}
C {opin.sym} -360 40 0 0 {name=p3 lab=OUT1}
C {opin.sym} -360 80 0 0 {name=p4 lab=OUT2}
C {opin.sym} -360 120 0 0 {name=p5 lab=OUT3}
C {opin.sym} -360 160 0 0 {name=p6 lab=OUTR}
C {opin.sym} -360 200 0 0 {name=p7 lab=VPRE}
C {opin.sym} -360 240 0 0 {name=p8 lab=NB}
C {ipin.sym} -360 280 0 0 {name=p9 lab=PD}
C {ipin.sym} -360 320 0 0 {name=p10 lab=PDB}
C {iopin.sym} -360 360 0 0 {name=p11 lab=VDD}
C {iopin.sym} -360 400 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=diode
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 210 2 0 {name=l2 sig_type=std_logic lab=rd}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 100 140 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=dsw
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 2 0 {name=l5 sig_type=std_logic lab=RSN}
C {lab_pin.sym} -20 280 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 100 280 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 140 0 0 {name=off
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 90 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 190 2 0 {name=l9 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 240 140 0 0 {name=l10 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 360 140 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 0 0 {name=c0
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 90 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 190 2 0 {name=l13 sig_type=std_logic lab=OUT0}
C {lab_pin.sym} 500 140 0 0 {name=l14 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 620 140 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 140 0 0 {name=c1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 90 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 190 2 0 {name=l17 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 760 140 0 0 {name=l18 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 880 140 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 140 0 0 {name=c2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 90 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 190 2 0 {name=l21 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1020 140 0 0 {name=l22 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 1140 140 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 140 0 0 {name=c3
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 90 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 190 2 0 {name=l25 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 1280 140 0 0 {name=l26 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 1400 140 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 140 0 0 {name=cr
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 90 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 190 2 0 {name=l29 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 1540 140 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 140 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=cb
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 650 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 770 2 0 {name=l33 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 700 0 0 {name=l34 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 100 700 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=nb
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 890 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 840 0 0 {name=l37 sig_type=std_logic lab=NB}
C {lab_pin.sym} 100 840 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 840 0 0 {name=nboff
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 790 2 0 {name=l39 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 890 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 840 0 0 {name=l41 sig_type=std_logic lab=PD}
C {lab_pin.sym} 360 840 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 700 0 0 {name=vp
l=0.5u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 650 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 770 2 0 {name=l44 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 500 700 0 0 {name=l45 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 620 700 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 840 0 0 {name=vs
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 890 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 840 0 0 {name=l48 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 840 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 700 0 0 {name=voff
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 650 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 750 2 0 {name=l51 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 760 700 0 0 {name=l52 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 880 700 2 0 {name=l53 sig_type=std_logic lab=VDD}
