v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {r1, r2, r3, r4: reset to VDD while SAE is low} -90 -40 0 0 0.2 0.2 {}
T {cross-coupled pMOS} 430 -40 0 0 0.2 0.2 {}
T {tail, 2u for a 150 ps decision} 690 520 0 0 0.2 0.2 {}
T {n1, n2: cross-coupled nMOS} 950 240 0 0 0.2 0.2 {}
T {in1, in2: input pair, 1u/0.13u, its
offset is small against 0.1 V of
signal} 950 380 0 0 0.2 0.2 {}
N 20 90 20 110 {lab=VDD}
N 20 170 20 190 {lab=ZERO_N}
N 20 140 100 140 {lab=VDD}
N 20 230 20 250 {lab=VDD}
N 20 310 20 330 {lab=x1}
N 20 280 100 280 {lab=VDD}
N 280 90 280 110 {lab=VDD}
N 280 170 280 190 {lab=ONE_N}
N 280 140 360 140 {lab=VDD}
N 280 230 280 250 {lab=VDD}
N 280 310 280 330 {lab=x2}
N 280 280 360 280 {lab=VDD}
N 540 90 540 110 {lab=VDD}
N 540 170 540 250 {lab=ZERO_N}
N 540 140 620 140 {lab=VDD}
N 540 310 540 390 {lab=x1}
N 540 280 620 280 {lab=VSS}
N 540 450 540 530 {lab=tail}
N 540 420 620 420 {lab=VSS}
N 540 590 540 610 {lab=VSS}
N 540 560 620 560 {lab=VSS}
N 800 90 800 110 {lab=VDD}
N 800 170 800 250 {lab=ONE_N}
N 800 140 880 140 {lab=VDD}
N 800 310 800 390 {lab=x2}
N 800 280 880 280 {lab=VSS}
N 800 450 800 470 {lab=tail}
N 800 420 880 420 {lab=VSS}
C {ipin.sym} -360 -40 0 0 {name=p1 lab=SN}
C {ipin.sym} -360 0 0 0 {name=p2 lab=REF}
C {ipin.sym} -360 40 0 0 {name=p3 lab=SAE}
C {opin.sym} -360 80 0 0 {name=p4 lab=ONE_N}
C {opin.sym} -360 120 0 0 {name=p5 lab=ZERO_N}
C {iopin.sym} -360 160 0 0 {name=p6 lab=VDD}
C {iopin.sym} -360 200 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=r1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 190 2 0 {name=l2 sig_type=std_logic lab=ZERO_N}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 100 140 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=r3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 330 2 0 {name=l6 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 280 0 0 {name=l7 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 100 280 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 140 0 0 {name=r2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 90 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 190 2 0 {name=l10 sig_type=std_logic lab=ONE_N}
C {lab_pin.sym} 240 140 0 0 {name=l11 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 360 140 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 280 0 0 {name=r4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 230 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 330 2 0 {name=l14 sig_type=std_logic lab=x2}
C {lab_pin.sym} 240 280 0 0 {name=l15 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 360 280 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 0 0 {name=p1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 90 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 210 2 0 {name=l18 sig_type=std_logic lab=ZERO_N}
C {lab_pin.sym} 500 140 0 0 {name=l19 sig_type=std_logic lab=ONE_N}
C {lab_pin.sym} 620 140 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=n1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 350 2 0 {name=l21 sig_type=std_logic lab=x1}
C {lab_pin.sym} 500 280 0 0 {name=l22 sig_type=std_logic lab=ONE_N}
C {lab_pin.sym} 620 280 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 420 0 0 {name=in1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 490 2 0 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 420 0 0 {name=l25 sig_type=std_logic lab=SN}
C {lab_pin.sym} 620 420 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=tail
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 610 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 560 0 0 {name=l28 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 620 560 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 140 0 0 {name=p2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 90 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 210 2 0 {name=l31 sig_type=std_logic lab=ONE_N}
C {lab_pin.sym} 760 140 0 0 {name=l32 sig_type=std_logic lab=ZERO_N}
C {lab_pin.sym} 880 140 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 280 0 0 {name=n2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 350 2 0 {name=l34 sig_type=std_logic lab=x2}
C {lab_pin.sym} 760 280 0 0 {name=l35 sig_type=std_logic lab=ZERO_N}
C {lab_pin.sym} 880 280 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 420 0 0 {name=in2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 470 2 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 760 420 0 0 {name=l38 sig_type=std_logic lab=REF}
C {lab_pin.sym} 880 420 2 0 {name=l39 sig_type=std_logic lab=VSS}
