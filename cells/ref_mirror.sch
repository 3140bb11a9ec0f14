v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {copy: copy of the reference load, carries
the reference current into the NB
diode} 140 70 0 0 0.2 0.2 {}
T {diode: NB diode, every sink is a 4u/2u copy
of it} 840 70 0 0 0.2 0.2 {}
T {quarter: quarter copy for the replica sink} 1540 70 0 0 0.2 0.2 {}
T {qdiode: NBQ diode, same size as the NB diode} 140 290 0 0 0.2 0.2 {}
T {off: holds NB at VSS in power-down} 840 290 0 0 0.2 0.2 {}
T {qoff: holds NBQ at VSS in power-down} 1540 290 0 0 0.2 0.2 {}
T {crsn: about 220 fF on RSN against the
latches' kick through the copies} 140 510 0 0 0.2 0.2 {}
T {cnb: about 55 fF on NB against the sinks'
switching} 840 510 0 0 0.2 0.2 {}
N 20 70 20 90 {lab=VDD}
N 20 150 20 170 {lab=NB}
N 20 120 100 120 {lab=VDD}
N 720 70 720 90 {lab=NB}
N 720 150 720 170 {lab=VSS}
N 720 120 800 120 {lab=VSS}
N 1420 70 1420 90 {lab=VDD}
N 1420 150 1420 170 {lab=NBQ}
N 1420 120 1500 120 {lab=VDD}
N 20 290 20 310 {lab=NBQ}
N 20 370 20 390 {lab=VSS}
N 20 340 100 340 {lab=VSS}
N 720 290 720 310 {lab=NB}
N 720 370 720 390 {lab=VSS}
N 720 340 800 340 {lab=VSS}
N 1420 290 1420 310 {lab=NBQ}
N 1420 370 1420 390 {lab=VSS}
N 1420 340 1500 340 {lab=VSS}
N 20 510 20 530 {lab=RSN}
N 20 590 20 610 {lab=VDD}
N 720 510 720 530 {lab=NB}
N 720 590 720 610 {lab=VSS}
C {ipin.sym} -360 -40 0 0 {name=p1 lab=RSN}
C {opin.sym} -360 0 0 0 {name=p2 lab=NB}
C {opin.sym} -360 40 0 0 {name=p3 lab=NBQ}
C {ipin.sym} -360 80 0 0 {name=p4 lab=PD}
C {iopin.sym} -360 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -360 160 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=copy
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 170 2 0 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 100 120 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=diode
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 2 0 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 720 170 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 120 0 0 {name=l7 sig_type=std_logic lab=NB}
C {lab_pin.sym} 800 120 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=quarter
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 70 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 170 2 0 {name=l10 sig_type=std_logic lab=NBQ}
C {lab_pin.sym} 1380 120 0 0 {name=l11 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 1500 120 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=qdiode
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 2 0 {name=l13 sig_type=std_logic lab=NBQ}
C {lab_pin.sym} 20 390 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 340 0 0 {name=l15 sig_type=std_logic lab=NBQ}
C {lab_pin.sym} 100 340 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=off
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 290 2 0 {name=l17 sig_type=std_logic lab=NB}
C {lab_pin.sym} 720 390 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 340 0 0 {name=l19 sig_type=std_logic lab=PD}
C {lab_pin.sym} 800 340 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 340 0 0 {name=qoff
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 290 2 0 {name=l21 sig_type=std_logic lab=NBQ}
C {lab_pin.sym} 1420 390 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 340 0 0 {name=l23 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1500 340 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 20 560 0 0 {name=crsn
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 510 2 0 {name=l25 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 20 610 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 720 560 0 0 {name=cnb
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 720 510 2 0 {name=l27 sig_type=std_logic lab=NB}
C {lab_pin.sym} 720 610 2 0 {name=l28 sig_type=std_logic lab=VSS}
