v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass gate: the nMOS carries the bitline at its 0.15 to 0.45 V read
level; the pMOS sees a Vsg of only that level (0.28 to 0.40 V),
below its threshold, so it carries no read current; every mux
keeps it, so data, reference and replica lines stay matched} -90 -40 0 0 0.2 0.2 {}
T {h0: holds an unselected bitline at
VSS, small because it only fights
leakage} 170 240 0 0 0.2 0.2 {}
T {pass gate: the nMOS carries the bitline at its 0.15 to 0.45 V read
level; the pMOS sees a Vsg of only that level (0.28 to 0.40 V),
below its threshold, so it carries no read current; every mux
keeps it, so data, reference and replica lines stay matched} 430 -40 0 0 0.2 0.2 {}
T {h1: holds an unselected bitline at
VSS, small because it only fights
leakage} 690 240 0 0 0.2 0.2 {}
T {pass gate: the nMOS carries the bitline at its 0.15 to 0.45 V read
level; the pMOS sees a Vsg of only that level (0.28 to 0.40 V),
below its threshold, so it carries no read current; every mux
keeps it, so data, reference and replica lines stay matched} 950 -40 0 0 0.2 0.2 {}
T {h2: holds an unselected bitline at
VSS, small because it only fights
leakage} 1210 240 0 0 0.2 0.2 {}
T {pass gate: the nMOS carries the bitline at its 0.15 to 0.45 V read
level; the pMOS sees a Vsg of only that level (0.28 to 0.40 V),
below its threshold, so it carries no read current; every mux
keeps it, so data, reference and replica lines stay matched} 1470 -40 0 0 0.2 0.2 {}
T {h3: holds an unselected bitline at
VSS, small because it only fights
leakage} 1730 240 0 0 0.2 0.2 {}
N 20 90 20 110 {lab=BL0}
N 20 170 20 190 {lab=DL}
N 20 140 100 140 {lab=VSS}
N 280 90 280 110 {lab=DL}
N 280 170 280 190 {lab=BL0}
N 280 140 360 140 {lab=VDD}
N 20 230 20 250 {lab=BL0}
N 20 310 20 330 {lab=VSS}
N 20 280 100 280 {lab=VSS}
N 540 90 540 110 {lab=BL1}
N 540 170 540 190 {lab=DL}
N 540 140 620 140 {lab=VSS}
N 800 90 800 110 {lab=DL}
N 800 170 800 190 {lab=BL1}
N 800 140 880 140 {lab=VDD}
N 540 230 540 250 {lab=BL1}
N 540 310 540 330 {lab=VSS}
N 540 280 620 280 {lab=VSS}
N 1060 90 1060 110 {lab=BL2}
N 1060 170 1060 190 {lab=DL}
N 1060 140 1140 140 {lab=VSS}
N 1320 90 1320 110 {lab=DL}
N 1320 170 1320 190 {lab=BL2}
N 1320 140 1400 140 {lab=VDD}
N 1060 230 1060 250 {lab=BL2}
N 1060 310 1060 330 {lab=VSS}
N 1060 280 1140 280 {lab=VSS}
N 1580 90 1580 110 {lab=BL3}
N 1580 170 1580 190 {lab=DL}
N 1580 140 1660 140 {lab=VSS}
N 1840 90 1840 110 {lab=DL}
N 1840 170 1840 190 {lab=BL3}
N 1840 140 1920 140 {lab=VDD}
N 1580 230 1580 250 {lab=BL3}
N 1580 310 1580 330 {lab=VSS}
N 1580 280 1660 280 {lab=VSS}
C {iopin.sym} -360 -40 0 0 {name=p1 lab=BL0}
C {iopin.sym} -360 0 0 0 {name=p2 lab=BL1}
C {iopin.sym} -360 40 0 0 {name=p3 lab=BL2}
C {iopin.sym} -360 80 0 0 {name=p4 lab=BL3}
C {ipin.sym} -360 120 0 0 {name=p5 lab=S0}
C {ipin.sym} -360 160 0 0 {name=p6 lab=S1}
C {ipin.sym} -360 200 0 0 {name=p7 lab=S2}
C {ipin.sym} -360 240 0 0 {name=p8 lab=S3}
C {ipin.sym} -360 280 0 0 {name=p9 lab=SB0}
C {ipin.sym} -360 320 0 0 {name=p10 lab=SB1}
C {ipin.sym} -360 360 0 0 {name=p11 lab=SB2}
C {ipin.sym} -360 400 0 0 {name=p12 lab=SB3}
C {iopin.sym} -360 440 0 0 {name=p13 lab=DL}
C {iopin.sym} -360 480 0 0 {name=p14 lab=VDD}
C {iopin.sym} -360 520 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=t0n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 20 190 2 0 {name=l2 sig_type=std_logic lab=DL}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=S0}
C {lab_pin.sym} 100 140 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 140 0 0 {name=t0p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 90 2 0 {name=l5 sig_type=std_logic lab=DL}
C {lab_pin.sym} 280 190 2 0 {name=l6 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 240 140 0 0 {name=l7 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 360 140 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=h0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 2 0 {name=l9 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 20 330 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 280 0 0 {name=l11 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 100 280 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 140 0 0 {name=t1n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 90 2 0 {name=l13 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 540 190 2 0 {name=l14 sig_type=std_logic lab=DL}
C {lab_pin.sym} 500 140 0 0 {name=l15 sig_type=std_logic lab=S1}
C {lab_pin.sym} 620 140 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 140 0 0 {name=t1p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 90 2 0 {name=l17 sig_type=std_logic lab=DL}
C {lab_pin.sym} 800 190 2 0 {name=l18 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 760 140 0 0 {name=l19 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 880 140 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=h1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 230 2 0 {name=l21 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 540 330 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 280 0 0 {name=l23 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 620 280 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 140 0 0 {name=t2n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 90 2 0 {name=l25 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 1060 190 2 0 {name=l26 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1020 140 0 0 {name=l27 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1140 140 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 140 0 0 {name=t2p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 90 2 0 {name=l29 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1320 190 2 0 {name=l30 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 1280 140 0 0 {name=l31 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1400 140 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 280 0 0 {name=h2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 230 2 0 {name=l33 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 1060 330 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 280 0 0 {name=l35 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1140 280 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 140 0 0 {name=t3n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 90 2 0 {name=l37 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 1580 190 2 0 {name=l38 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1540 140 0 0 {name=l39 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1660 140 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 140 0 0 {name=t3p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 90 2 0 {name=l41 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1840 190 2 0 {name=l42 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 1800 140 0 0 {name=l43 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 1920 140 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 280 0 0 {name=h3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 230 2 0 {name=l45 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 1580 330 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 280 0 0 {name=l47 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 1660 280 2 0 {name=l48 sig_type=std_logic lab=VSS}
