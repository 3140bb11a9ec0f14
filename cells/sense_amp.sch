v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cell: twice the data load, so the latch
node rises fast enough at ss; SN
then carries the same gate load as
the replica line} 140 70 0 0 0.2 0.2 {}
T {cellcas: cascode, keeps the latch swing off
SN} 840 70 0 0 0.2 0.2 {}
T {ref: twice the reference load, matched to
the cell copy} 1540 70 0 0 0.2 0.2 {}
T {refcas: cascode, keeps the latch swing off
the shared RSN} 140 290 0 0 0.2 0.2 {}
T {onex: cross-coupled pair, regenerates once
the faster node reaches threshold;
0.5 um2 keeps its threshold mismatch
near 0.2 uA of cell current, since
0.1 um2 let single samples flip a 1
uA difference} 840 290 0 0 0.2 0.2 {}
T {onereset: holds both nodes at VSS until SAE,
where a pMOS copy is saturated} 140 510 0 0 0.2 0.2 {}
T {zerox: the other half of the pair, the
same 1u/0.5u, so the pair's own
mismatch is all it adds} 1540 290 0 0 0.2 0.2 {}
T {zeroreset: the same 0.3u as onereset,
so both nodes carry the same load and
leave reset together} 840 510 0 0 0.2 0.2 {}
N 20 70 20 90 {lab=VDD}
N 20 150 20 170 {lab=ca}
N 20 120 100 120 {lab=VDD}
N 720 70 720 90 {lab=ca}
N 720 150 720 170 {lab=ONE}
N 720 120 800 120 {lab=VDD}
N 1420 70 1420 90 {lab=VDD}
N 1420 150 1420 170 {lab=cb}
N 1420 120 1500 120 {lab=VDD}
N 20 290 20 310 {lab=cb}
N 20 370 20 390 {lab=ZERO}
N 20 340 100 340 {lab=VDD}
N 720 290 720 310 {lab=ONE}
N 720 370 720 390 {lab=VSS}
N 720 340 800 340 {lab=VSS}
N 1420 290 1420 310 {lab=ZERO}
N 1420 370 1420 390 {lab=VSS}
N 1420 340 1500 340 {lab=VSS}
N 20 510 20 530 {lab=ONE}
N 20 590 20 610 {lab=VSS}
N 20 560 100 560 {lab=VSS}
N 720 510 720 530 {lab=ZERO}
N 720 590 720 610 {lab=VSS}
N 720 560 800 560 {lab=VSS}
C {ipin.sym} -360 -40 0 0 {name=p1 lab=SN}
C {ipin.sym} -360 0 0 0 {name=p2 lab=RSN}
C {ipin.sym} -360 40 0 0 {name=p3 lab=RST}
C {opin.sym} -360 80 0 0 {name=p4 lab=ONE}
C {opin.sym} -360 120 0 0 {name=p5 lab=ZERO}
C {iopin.sym} -360 160 0 0 {name=p6 lab=VDD}
C {iopin.sym} -360 200 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=cell
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 170 2 0 {name=l2 sig_type=std_logic lab=ca}
C {lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=SN}
C {lab_pin.sym} 100 120 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=cellcas
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 2 0 {name=l5 sig_type=std_logic lab=ca}
C {lab_pin.sym} 720 170 2 0 {name=l6 sig_type=std_logic lab=ONE}
C {lab_pin.sym} 680 120 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 120 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=ref
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 70 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 170 2 0 {name=l10 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1380 120 0 0 {name=l11 sig_type=std_logic lab=RSN}
C {lab_pin.sym} 1500 120 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=refcas
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 2 0 {name=l13 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 390 2 0 {name=l14 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} -20 340 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 340 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=onex
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 290 2 0 {name=l17 sig_type=std_logic lab=ONE}
C {lab_pin.sym} 720 390 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 340 0 0 {name=l19 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 800 340 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 340 0 0 {name=zerox
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 290 2 0 {name=l21 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 1420 390 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 340 0 0 {name=l23 sig_type=std_logic lab=ONE}
C {lab_pin.sym} 1500 340 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=onereset
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 510 2 0 {name=l25 sig_type=std_logic lab=ONE}
C {lab_pin.sym} 20 610 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 560 0 0 {name=l27 sig_type=std_logic lab=RST}
C {lab_pin.sym} 100 560 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 560 0 0 {name=zeroreset
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 510 2 0 {name=l29 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 720 610 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 560 0 0 {name=l31 sig_type=std_logic lab=RST}
C {lab_pin.sym} 800 560 2 0 {name=l32 sig_type=std_logic lab=VSS}
