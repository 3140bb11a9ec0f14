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
C {opin.sym} -360 80 0 0 {name=p7 lab=NBT}
C {ipin.sym} -360 120 0 0 {name=p4 lab=PD}
C {iopin.sym} -360 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -360 200 0 0 {name=p6 lab=VSS}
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
T {tcopy: the timer's own copy of the
reference load, the same 4u/0.5u, so the
switched sinks' kick on NB at the dummy
wordline's edge never reaches the timer}} 140 730 0 0 0.2 0.2 {}
T {toff: holds NBT at VSS in power-down}
T {tdiode: NBT diode, 4u/2u as the NB diode,
which the timer's sink copies} 840 950 0 0 0.2 0.2 {} 840 730 0 0 0.2 0.2 {}
T {ctnb: about 55 fF on NBT, as on NB; the
trip node's rise lifts NBT through the
sink's Cgd by 6 mV (ss) to 19 mV (ff)
before SAE, alike in every read, while a
20 um square held each word's kick on
RSN into the next read (SAE moved 51 ps
with the previous word at ss, against 18)} 1540 730 0 0 0.2 0.2 {}
N 20 730 20 750 {lab=VDD}
N 20 810 20 830 {lab=NBT}
N 20 780 100 780 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=tcopy
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 730 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 830 2 0 {name=l101 sig_type=std_logic lab=NBT}
C {lab_pin.sym} -20 780 0 0 {name=l102 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 100 780 2 0 {name=l103 sig_type=std_logic lab=VDD}
N 20 950 20 970 {lab=NBT}
N 20 1030 20 1050 {lab=VSS}
N 20 1000 100 1000 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=tdiode
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 950 2 0 {name=l104 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 20 1050 2 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l106 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 100 1000 2 0 {name=l107 sig_type=std_logic lab=VSS}
N 720 950 720 970 {lab=NBT}
N 720 1030 720 1050 {lab=VSS}
N 720 1000 800 1000 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=toff
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 950 2 0 {name=l108 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 720 1050 2 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1000 0 0 {name=l110 sig_type=std_logic lab=PD}
C {lab_pin.sym} 800 1000 2 0 {name=l111 sig_type=std_logic lab=VSS}
N 1420 950 1420 970 {lab=NBT}
N 1420 1030 1420 1050 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1420 1000 0 0 {name=ctnb
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1420 950 2 0 {name=l112 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 1420 1050 2 0 {name=l113 sig_type=std_logic lab=VSS}
