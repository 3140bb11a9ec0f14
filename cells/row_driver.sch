v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row NAND2} -90 -40 0 0 0.2 0.2 {}
T {wordline driver, 16 select gates (70
fF) in about 100 ps} 430 -40 0 0 0.2 0.2 {}
T {control-gate driver, static while
awake, sized for wake-up only} 690 -40 0 0 0.2 0.2 {}
N 20 90 20 110 {lab=VDD}
N 20 170 20 250 {lab=wln}
N 20 140 100 140 {lab=VDD}
N 20 310 20 390 {lab=nab}
N 20 280 100 280 {lab=VSS}
N 20 450 20 470 {lab=VSS}
N 20 420 100 420 {lab=VSS}
N 280 90 280 110 {lab=VDD}
N 280 170 280 190 {lab=wln}
N 280 140 360 140 {lab=VDD}
N 540 90 540 110 {lab=VDD}
N 540 170 540 250 {lab=WL}
N 540 140 620 140 {lab=VDD}
N 540 310 540 330 {lab=VSS}
N 540 280 620 280 {lab=VSS}
N 800 90 800 110 {lab=VDD}
N 800 170 800 250 {lab=CG}
N 800 140 880 140 {lab=VDD}
N 800 310 800 330 {lab=VSS}
N 800 280 880 280 {lab=VSS}
C {ipin.sym} -360 -40 0 0 {name=p1 lab=PA}
C {ipin.sym} -360 0 0 0 {name=p2 lab=PB}
C {ipin.sym} -360 40 0 0 {name=p3 lab=PD}
C {opin.sym} -360 80 0 0 {name=p4 lab=WL}
C {opin.sym} -360 120 0 0 {name=p5 lab=CG}
C {iopin.sym} -360 160 0 0 {name=p6 lab=VDD}
C {iopin.sym} -360 200 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=pa
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 210 2 0 {name=l2 sig_type=std_logic lab=wln}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=PA}
C {lab_pin.sym} 100 140 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=na
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 350 2 0 {name=l5 sig_type=std_logic lab=nab}
C {lab_pin.sym} -20 280 0 0 {name=l6 sig_type=std_logic lab=PA}
C {lab_pin.sym} 100 280 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=nb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 420 0 0 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 100 420 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 140 0 0 {name=pb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 90 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 190 2 0 {name=l12 sig_type=std_logic lab=wln}
C {lab_pin.sym} 240 140 0 0 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 360 140 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 0 0 {name=wp
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 90 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 210 2 0 {name=l16 sig_type=std_logic lab=WL}
C {lab_pin.sym} 500 140 0 0 {name=l17 sig_type=std_logic lab=wln}
C {lab_pin.sym} 620 140 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=wn
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 330 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 280 0 0 {name=l20 sig_type=std_logic lab=wln}
C {lab_pin.sym} 620 280 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 140 0 0 {name=cp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 90 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 210 2 0 {name=l23 sig_type=std_logic lab=CG}
C {lab_pin.sym} 760 140 0 0 {name=l24 sig_type=std_logic lab=PD}
C {lab_pin.sym} 880 140 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 280 0 0 {name=cn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 330 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 280 0 0 {name=l27 sig_type=std_logic lab=PD}
C {lab_pin.sym} 880 280 2 0 {name=l28 sig_type=std_logic lab=VSS}
