v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {set: pulls stateb down once ONE passes
threshold, a single small gate on
the latch node} 140 70 0 0 0.2 0.2 {}
T {reset: pulls state down once ZERO passes
threshold} 840 70 0 0 0.2 0.2 {}
T {pd: forces Q low in power-down} 1540 70 0 0 0.2 0.2 {}
T {kqp: weak keeper pair, holds Q through
the next precharge; a losing node
that stops near threshold cannot
flip it} 140 290 0 0 0.2 0.2 {}
T {ip: first buffer stage} 840 510 0 0 0.2 0.2 {}
T {op: drives 25 fF with edges near 100 ps} 140 730 0 0 0.2 0.2 {}
N 20 70 20 90 {lab=stateb}
N 20 150 20 170 {lab=VSS}
N 20 120 100 120 {lab=VSS}
N 720 70 720 90 {lab=state}
N 720 150 720 170 {lab=VSS}
N 720 120 800 120 {lab=VSS}
N 1420 70 1420 90 {lab=state}
N 1420 150 1420 170 {lab=VSS}
N 1420 120 1500 120 {lab=VSS}
N 20 290 20 310 {lab=VDD}
N 20 370 20 390 {lab=state}
N 20 340 100 340 {lab=VDD}
N 720 290 720 310 {lab=state}
N 720 370 720 390 {lab=VSS}
N 720 340 800 340 {lab=VSS}
N 1420 290 1420 310 {lab=VDD}
N 1420 370 1420 390 {lab=stateb}
N 1420 340 1500 340 {lab=VDD}
N 20 510 20 530 {lab=stateb}
N 20 590 20 610 {lab=VSS}
N 20 560 100 560 {lab=VSS}
N 720 510 720 530 {lab=VDD}
N 720 590 720 610 {lab=qn}
N 720 560 800 560 {lab=VDD}
N 1420 510 1420 530 {lab=qn}
N 1420 590 1420 610 {lab=VSS}
N 1420 560 1500 560 {lab=VSS}
N 20 730 20 750 {lab=VDD}
N 20 810 20 830 {lab=Q}
N 20 780 100 780 {lab=VDD}
N 720 730 720 750 {lab=Q}
N 720 810 720 830 {lab=VSS}
N 720 780 800 780 {lab=VSS}
C {ipin.sym} -360 -40 0 0 {name=p1 lab=ONE}
C {ipin.sym} -360 0 0 0 {name=p2 lab=ZERO}
C {ipin.sym} -360 40 0 0 {name=p3 lab=PD}
C {opin.sym} -360 80 0 0 {name=p4 lab=Q}
C {iopin.sym} -360 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -360 160 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=set
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 2 0 {name=l1 sig_type=std_logic lab=stateb}
C {lab_pin.sym} 20 170 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=ONE}
C {lab_pin.sym} 100 120 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=reset
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 2 0 {name=l5 sig_type=std_logic lab=state}
C {lab_pin.sym} 720 170 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 120 0 0 {name=l7 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 800 120 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=pd
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 70 2 0 {name=l9 sig_type=std_logic lab=state}
C {lab_pin.sym} 1420 170 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 120 0 0 {name=l11 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1500 120 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=kqp
l=0.26u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 390 2 0 {name=l14 sig_type=std_logic lab=state}
C {lab_pin.sym} -20 340 0 0 {name=l15 sig_type=std_logic lab=stateb}
C {lab_pin.sym} 100 340 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=kqn
l=0.26u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 290 2 0 {name=l17 sig_type=std_logic lab=state}
C {lab_pin.sym} 720 390 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 340 0 0 {name=l19 sig_type=std_logic lab=stateb}
C {lab_pin.sym} 800 340 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 340 0 0 {name=kbp
l=0.26u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 290 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 390 2 0 {name=l22 sig_type=std_logic lab=stateb}
C {lab_pin.sym} 1380 340 0 0 {name=l23 sig_type=std_logic lab=state}
C {lab_pin.sym} 1500 340 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=kbn
l=0.26u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 510 2 0 {name=l25 sig_type=std_logic lab=stateb}
C {lab_pin.sym} 20 610 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 560 0 0 {name=l27 sig_type=std_logic lab=state}
C {lab_pin.sym} 100 560 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 560 0 0 {name=ip
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 510 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 610 2 0 {name=l30 sig_type=std_logic lab=qn}
C {lab_pin.sym} 680 560 0 0 {name=l31 sig_type=std_logic lab=state}
C {lab_pin.sym} 800 560 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 560 0 0 {name=in
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 510 2 0 {name=l33 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1420 610 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 560 0 0 {name=l35 sig_type=std_logic lab=state}
C {lab_pin.sym} 1500 560 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=op
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 730 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 830 2 0 {name=l38 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 780 0 0 {name=l39 sig_type=std_logic lab=qn}
C {lab_pin.sym} 100 780 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=on
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 730 2 0 {name=l41 sig_type=std_logic lab=Q}
C {lab_pin.sym} 720 830 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 780 0 0 {name=l43 sig_type=std_logic lab=qn}
C {lab_pin.sym} 800 780 2 0 {name=l44 sig_type=std_logic lab=VSS}
