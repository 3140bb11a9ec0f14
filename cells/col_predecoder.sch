v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {address inverter} -90 -40 0 0 0.2 0.2 {}
T {p0a, p0b, p0c: NAND3 pull-up} 430 -40 0 0 0.2 0.2 {}
T {n0a, n0b, n0c: NAND3 stack, 0.9u to match the pull-up} 690 240 0 0 0.2 0.2 {}
T {drives four mux nMOS gates} 1210 -40 0 0 0.2 0.2 {}
T {p1a, p1b, p1c: NAND3 pull-up} 1470 -40 0 0 0.2 0.2 {}
T {n1a, n1b, n1c: NAND3 stack, 0.9u to match the pull-up} 1730 240 0 0 0.2 0.2 {}
T {drives four mux nMOS gates} 2250 -40 0 0 0.2 0.2 {}
T {p2a, p2b, p2c: NAND3 pull-up} 430 800 0 0 0.2 0.2 {}
T {n2a, n2b, n2c: NAND3 stack, 0.9u to match the pull-up} 690 1080 0 0 0.2 0.2 {}
T {drives four mux nMOS gates} 1210 800 0 0 0.2 0.2 {}
T {p3a, p3b, p3c: NAND3 pull-up} 1470 800 0 0 0.2 0.2 {}
T {n3a, n3b, n3c: NAND3 stack, 0.9u to match the pull-up} 1730 1080 0 0 0.2 0.2 {}
T {drives four mux nMOS gates} 2250 800 0 0 0.2 0.2 {}
N 20 90 20 110 {lab=VDD}
N 20 170 20 250 {lab=a0n}
N 20 140 100 140 {lab=VDD}
N 20 310 20 330 {lab=VSS}
N 20 280 100 280 {lab=VSS}
N 280 90 280 110 {lab=VDD}
N 280 170 280 250 {lab=a1n}
N 280 140 360 140 {lab=VDD}
N 280 310 280 330 {lab=VSS}
N 280 280 360 280 {lab=VSS}
N 540 90 540 110 {lab=VDD}
N 540 170 540 250 {lab=SB0}
N 540 140 620 140 {lab=VDD}
N 800 90 800 110 {lab=VDD}
N 800 170 800 190 {lab=SB0}
N 800 140 880 140 {lab=VDD}
N 1060 90 1060 110 {lab=VDD}
N 1060 170 1060 190 {lab=SB0}
N 1060 140 1140 140 {lab=VDD}
N 540 310 540 390 {lab=n0a}
N 540 280 620 280 {lab=VSS}
N 540 450 540 530 {lab=n0b}
N 540 420 620 420 {lab=VSS}
N 540 590 540 610 {lab=VSS}
N 540 560 620 560 {lab=VSS}
N 1320 90 1320 110 {lab=VDD}
N 1320 170 1320 250 {lab=S0}
N 1320 140 1400 140 {lab=VDD}
N 1320 310 1320 330 {lab=VSS}
N 1320 280 1400 280 {lab=VSS}
N 1580 90 1580 110 {lab=VDD}
N 1580 170 1580 250 {lab=SB1}
N 1580 140 1660 140 {lab=VDD}
N 1840 90 1840 110 {lab=VDD}
N 1840 170 1840 190 {lab=SB1}
N 1840 140 1920 140 {lab=VDD}
N 2100 90 2100 110 {lab=VDD}
N 2100 170 2100 190 {lab=SB1}
N 2100 140 2180 140 {lab=VDD}
N 1580 310 1580 390 {lab=n1a}
N 1580 280 1660 280 {lab=VSS}
N 1580 450 1580 530 {lab=n1b}
N 1580 420 1660 420 {lab=VSS}
N 1580 590 1580 610 {lab=VSS}
N 1580 560 1660 560 {lab=VSS}
N 2360 90 2360 110 {lab=VDD}
N 2360 170 2360 250 {lab=S1}
N 2360 140 2440 140 {lab=VDD}
N 2360 310 2360 330 {lab=VSS}
N 2360 280 2440 280 {lab=VSS}
N 540 930 540 950 {lab=VDD}
N 540 1010 540 1090 {lab=SB2}
N 540 980 620 980 {lab=VDD}
N 800 930 800 950 {lab=VDD}
N 800 1010 800 1030 {lab=SB2}
N 800 980 880 980 {lab=VDD}
N 1060 930 1060 950 {lab=VDD}
N 1060 1010 1060 1030 {lab=SB2}
N 1060 980 1140 980 {lab=VDD}
N 540 1150 540 1230 {lab=n2a}
N 540 1120 620 1120 {lab=VSS}
N 540 1290 540 1370 {lab=n2b}
N 540 1260 620 1260 {lab=VSS}
N 540 1430 540 1450 {lab=VSS}
N 540 1400 620 1400 {lab=VSS}
N 1320 930 1320 950 {lab=VDD}
N 1320 1010 1320 1090 {lab=S2}
N 1320 980 1400 980 {lab=VDD}
N 1320 1150 1320 1170 {lab=VSS}
N 1320 1120 1400 1120 {lab=VSS}
N 1580 930 1580 950 {lab=VDD}
N 1580 1010 1580 1090 {lab=SB3}
N 1580 980 1660 980 {lab=VDD}
N 1840 930 1840 950 {lab=VDD}
N 1840 1010 1840 1030 {lab=SB3}
N 1840 980 1920 980 {lab=VDD}
N 2100 930 2100 950 {lab=VDD}
N 2100 1010 2100 1030 {lab=SB3}
N 2100 980 2180 980 {lab=VDD}
N 1580 1150 1580 1230 {lab=n3a}
N 1580 1120 1660 1120 {lab=VSS}
N 1580 1290 1580 1370 {lab=n3b}
N 1580 1260 1660 1260 {lab=VSS}
N 1580 1430 1580 1450 {lab=VSS}
N 1580 1400 1660 1400 {lab=VSS}
N 2360 930 2360 950 {lab=VDD}
N 2360 1010 2360 1090 {lab=S3}
N 2360 980 2440 980 {lab=VDD}
N 2360 1150 2360 1170 {lab=VSS}
N 2360 1120 2440 1120 {lab=VSS}
C {ipin.sym} -360 -40 0 0 {name=p1 lab=A0}
C {ipin.sym} -360 0 0 0 {name=p2 lab=A1}
C {ipin.sym} -360 40 0 0 {name=p3 lab=PDB}
C {opin.sym} -360 80 0 0 {name=p4 lab=S0}
C {opin.sym} -360 120 0 0 {name=p5 lab=S1}
C {opin.sym} -360 160 0 0 {name=p6 lab=S2}
C {opin.sym} -360 200 0 0 {name=p7 lab=S3}
C {opin.sym} -360 240 0 0 {name=p8 lab=SB0}
C {opin.sym} -360 280 0 0 {name=p9 lab=SB1}
C {opin.sym} -360 320 0 0 {name=p10 lab=SB2}
C {opin.sym} -360 360 0 0 {name=p11 lab=SB3}
C {iopin.sym} -360 400 0 0 {name=p12 lab=VDD}
C {iopin.sym} -360 440 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=i0p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 210 2 0 {name=l2 sig_type=std_logic lab=a0n}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=A0}
C {lab_pin.sym} 100 140 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=i0n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 280 0 0 {name=l6 sig_type=std_logic lab=A0}
C {lab_pin.sym} 100 280 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 140 0 0 {name=i1p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 90 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 210 2 0 {name=l9 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 240 140 0 0 {name=l10 sig_type=std_logic lab=A1}
C {lab_pin.sym} 360 140 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 280 0 0 {name=i1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 330 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 280 0 0 {name=l13 sig_type=std_logic lab=A1}
C {lab_pin.sym} 360 280 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 0 0 {name=p0a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 90 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 210 2 0 {name=l16 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 500 140 0 0 {name=l17 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 620 140 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 140 0 0 {name=p0b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 90 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 190 2 0 {name=l20 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 760 140 0 0 {name=l21 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 880 140 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 140 0 0 {name=p0c
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 90 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 190 2 0 {name=l24 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 1020 140 0 0 {name=l25 sig_type=std_logic lab=a0n}
C {lab_pin.sym} 1140 140 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=n0a
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 350 2 0 {name=l27 sig_type=std_logic lab=n0a}
C {lab_pin.sym} 500 280 0 0 {name=l28 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 620 280 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 420 0 0 {name=n0b
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 490 2 0 {name=l30 sig_type=std_logic lab=n0b}
C {lab_pin.sym} 500 420 0 0 {name=l31 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 620 420 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=n0c
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 610 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 560 0 0 {name=l34 sig_type=std_logic lab=a0n}
C {lab_pin.sym} 620 560 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 140 0 0 {name=o0p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 90 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 210 2 0 {name=l37 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1280 140 0 0 {name=l38 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 1400 140 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 280 0 0 {name=o0n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 330 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 280 0 0 {name=l41 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 1400 280 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 140 0 0 {name=p1a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 90 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 210 2 0 {name=l44 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 1540 140 0 0 {name=l45 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1660 140 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 140 0 0 {name=p1b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 90 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 190 2 0 {name=l48 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 1800 140 0 0 {name=l49 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1920 140 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 140 0 0 {name=p1c
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 90 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 190 2 0 {name=l52 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 2060 140 0 0 {name=l53 sig_type=std_logic lab=A0}
C {lab_pin.sym} 2180 140 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 280 0 0 {name=n1a
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 350 2 0 {name=l55 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 1540 280 0 0 {name=l56 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1660 280 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 420 0 0 {name=n1b
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 490 2 0 {name=l58 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 1540 420 0 0 {name=l59 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1660 420 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 560 0 0 {name=n1c
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 610 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 560 0 0 {name=l62 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1660 560 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 140 0 0 {name=o1p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 90 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 210 2 0 {name=l65 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2320 140 0 0 {name=l66 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 2440 140 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 280 0 0 {name=o1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2360 330 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 280 0 0 {name=l69 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 2440 280 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 980 0 0 {name=p2a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 930 2 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1050 2 0 {name=l72 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 500 980 0 0 {name=l73 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 620 980 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 980 0 0 {name=p2b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 930 2 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1030 2 0 {name=l76 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 760 980 0 0 {name=l77 sig_type=std_logic lab=A1}
C {lab_pin.sym} 880 980 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 980 0 0 {name=p2c
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 930 2 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1030 2 0 {name=l80 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1020 980 0 0 {name=l81 sig_type=std_logic lab=a0n}
C {lab_pin.sym} 1140 980 2 0 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=n2a
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1190 2 0 {name=l83 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 500 1120 0 0 {name=l84 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 620 1120 2 0 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=n2b
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1330 2 0 {name=l86 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 500 1260 0 0 {name=l87 sig_type=std_logic lab=A1}
C {lab_pin.sym} 620 1260 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=n2c
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1450 2 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1400 0 0 {name=l90 sig_type=std_logic lab=a0n}
C {lab_pin.sym} 620 1400 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 980 0 0 {name=o2p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 930 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1050 2 0 {name=l93 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1280 980 0 0 {name=l94 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1400 980 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1120 0 0 {name=o2n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1170 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1120 0 0 {name=l97 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1400 1120 2 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 980 0 0 {name=p3a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 930 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1050 2 0 {name=l100 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 1540 980 0 0 {name=l101 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1660 980 2 0 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 980 0 0 {name=p3b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 930 2 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 1030 2 0 {name=l104 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 1800 980 0 0 {name=l105 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1920 980 2 0 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 980 0 0 {name=p3c
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 930 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 1030 2 0 {name=l108 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 2060 980 0 0 {name=l109 sig_type=std_logic lab=A0}
C {lab_pin.sym} 2180 980 2 0 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1120 0 0 {name=n3a
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1190 2 0 {name=l111 sig_type=std_logic lab=n3a}
C {lab_pin.sym} 1540 1120 0 0 {name=l112 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1660 1120 2 0 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1260 0 0 {name=n3b
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1330 2 0 {name=l114 sig_type=std_logic lab=n3b}
C {lab_pin.sym} 1540 1260 0 0 {name=l115 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1660 1260 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=n3c
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1450 2 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1400 0 0 {name=l118 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1660 1400 2 0 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 980 0 0 {name=o3p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 930 2 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 1050 2 0 {name=l121 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2320 980 0 0 {name=l122 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 2440 980 2 0 {name=l123 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1120 0 0 {name=o3n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2360 1170 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1120 0 0 {name=l125 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 2440 1120 2 0 {name=l126 sig_type=std_logic lab=VSS}
