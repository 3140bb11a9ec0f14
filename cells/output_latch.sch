v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SR latch NAND2} -90 -40 0 0 0.2 0.2 {}
T {SR latch NAND3 with power-down} 430 -40 0 0 0.2 0.2 {}
T {NAND2 gate of Q with power-down} 1210 -40 0 0 0.2 0.2 {}
T {Q driver, 25 fF in about 60 ps} 1730 -40 0 0 0.2 0.2 {}
N 20 90 20 110 {lab=VDD}
N 20 170 20 250 {lab=x}
N 20 140 100 140 {lab=VDD}
N 20 310 20 390 {lab=xab}
N 20 280 100 280 {lab=VSS}
N 20 450 20 470 {lab=VSS}
N 20 420 100 420 {lab=VSS}
N 280 90 280 110 {lab=VDD}
N 280 170 280 190 {lab=x}
N 280 140 360 140 {lab=VDD}
N 540 90 540 110 {lab=VDD}
N 540 170 540 250 {lab=y}
N 540 140 620 140 {lab=VDD}
N 540 310 540 390 {lab=yab}
N 540 280 620 280 {lab=VSS}
N 540 450 540 530 {lab=yac}
N 540 420 620 420 {lab=VSS}
N 540 590 540 610 {lab=VSS}
N 540 560 620 560 {lab=VSS}
N 800 90 800 110 {lab=VDD}
N 800 170 800 190 {lab=y}
N 800 140 880 140 {lab=VDD}
N 1060 90 1060 110 {lab=VDD}
N 1060 170 1060 190 {lab=y}
N 1060 140 1140 140 {lab=VDD}
N 1320 90 1320 110 {lab=VDD}
N 1320 170 1320 250 {lab=qn}
N 1320 140 1400 140 {lab=VDD}
N 1320 310 1320 390 {lab=qab}
N 1320 280 1400 280 {lab=VSS}
N 1320 450 1320 470 {lab=VSS}
N 1320 420 1400 420 {lab=VSS}
N 1580 90 1580 110 {lab=VDD}
N 1580 170 1580 190 {lab=qn}
N 1580 140 1660 140 {lab=VDD}
N 1840 90 1840 110 {lab=VDD}
N 1840 170 1840 250 {lab=Q}
N 1840 140 1920 140 {lab=VDD}
N 1840 310 1840 330 {lab=VSS}
N 1840 280 1920 280 {lab=VSS}
C {ipin.sym} -360 -40 0 0 {name=p1 lab=ONE_N}
C {ipin.sym} -360 0 0 0 {name=p2 lab=ZERO_N}
C {ipin.sym} -360 40 0 0 {name=p3 lab=PDB}
C {opin.sym} -360 80 0 0 {name=p4 lab=Q}
C {iopin.sym} -360 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -360 160 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=xc
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 210 2 0 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=ONE_N}
C {lab_pin.sym} 100 140 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=xa
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 350 2 0 {name=l5 sig_type=std_logic lab=xab}
C {lab_pin.sym} -20 280 0 0 {name=l6 sig_type=std_logic lab=ONE_N}
C {lab_pin.sym} 100 280 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=xb
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 420 0 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 100 420 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 140 0 0 {name=xd
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 90 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 190 2 0 {name=l12 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 140 0 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 360 140 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 0 0 {name=yd
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 90 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 210 2 0 {name=l16 sig_type=std_logic lab=y}
C {lab_pin.sym} 500 140 0 0 {name=l17 sig_type=std_logic lab=ZERO_N}
C {lab_pin.sym} 620 140 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=ya
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 350 2 0 {name=l19 sig_type=std_logic lab=yab}
C {lab_pin.sym} 500 280 0 0 {name=l20 sig_type=std_logic lab=ZERO_N}
C {lab_pin.sym} 620 280 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 420 0 0 {name=yb
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 490 2 0 {name=l22 sig_type=std_logic lab=yac}
C {lab_pin.sym} 500 420 0 0 {name=l23 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 420 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=yc
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 610 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 560 0 0 {name=l26 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 620 560 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 140 0 0 {name=ye
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 90 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 190 2 0 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 760 140 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 880 140 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 140 0 0 {name=yf
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 90 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 190 2 0 {name=l33 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 140 0 0 {name=l34 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1140 140 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 140 0 0 {name=qc
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 90 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 210 2 0 {name=l37 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1280 140 0 0 {name=l38 sig_type=std_logic lab=x}
C {lab_pin.sym} 1400 140 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 280 0 0 {name=qa
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 350 2 0 {name=l40 sig_type=std_logic lab=qab}
C {lab_pin.sym} 1280 280 0 0 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 1400 280 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 420 0 0 {name=qb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 470 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 420 0 0 {name=l44 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1400 420 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 140 0 0 {name=qd
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 90 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 190 2 0 {name=l47 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1540 140 0 0 {name=l48 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1660 140 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 140 0 0 {name=op
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 90 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 210 2 0 {name=l51 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1800 140 0 0 {name=l52 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1920 140 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 280 0 0 {name=on
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 330 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 280 0 0 {name=l55 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1920 280 2 0 {name=l56 sig_type=std_logic lab=VSS}
