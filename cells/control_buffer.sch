v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first clock gate, a NAND of CLK and PDB,
so CLKI stays low and CLKN high in
power-down whatever CLK does; c1p
2u loads the kit buffer lightly} -90 -40 0 0 0.2 0.2 {}
T {clock driver 4u/2u, about 60 fF
of predecoder and timer gates
and wire at edges near 60 ps} 170 -40 0 0 0.2 0.2 {}
T {power-down inverter, 1u/0.5u;
PD is static, so small} 430 -40 0 0 0.2 0.2 {}
T {power-down driver 2u/1u, drives
the CG drivers and the parking
devices of the read path} 690 -40 0 0 0.2 0.2 {}
N 20 90 20 110 {lab=VDD}
N 20 170 20 250 {lab=CLKN}
N 20 140 100 140 {lab=VDD}
N 20 310 20 330 {lab=cm}
N 20 280 100 280 {lab=VSS}
N 280 90 280 110 {lab=VDD}
N 280 170 280 250 {lab=CLKI}
N 280 140 360 140 {lab=VDD}
N 280 310 280 330 {lab=VSS}
N 280 280 360 280 {lab=VSS}
N 540 90 540 110 {lab=VDD}
N 540 170 540 250 {lab=PDB}
N 540 140 620 140 {lab=VDD}
N 540 310 540 330 {lab=VSS}
N 540 280 620 280 {lab=VSS}
N 800 90 800 110 {lab=VDD}
N 800 170 800 250 {lab=PDI}
N 800 140 880 140 {lab=VDD}
N 800 310 800 330 {lab=VSS}
N 800 280 880 280 {lab=VSS}
C {ipin.sym} -360 -40 0 0 {name=p1 lab=CLK}
C {ipin.sym} -360 0 0 0 {name=p2 lab=PD}
C {opin.sym} -360 40 0 0 {name=p3 lab=CLKI}
C {opin.sym} -360 80 0 0 {name=p4 lab=CLKN}
C {opin.sym} -360 120 0 0 {name=p5 lab=PDI}
C {opin.sym} -360 160 0 0 {name=p6 lab=PDB}
C {iopin.sym} -360 200 0 0 {name=p7 lab=VDD}
C {iopin.sym} -360 240 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=c1p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 210 2 0 {name=l2 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 100 140 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=c1n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 2 0 {name=l5 sig_type=std_logic lab=cm}
C {lab_pin.sym} -20 280 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 100 280 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 140 0 0 {name=c2p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 90 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 210 2 0 {name=l9 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 240 140 0 0 {name=l10 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 360 140 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 280 0 0 {name=c2n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 330 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 280 0 0 {name=l13 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 360 280 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 0 0 {name=p1p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 90 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 210 2 0 {name=l16 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 500 140 0 0 {name=l17 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 140 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=p1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 330 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 280 0 0 {name=l20 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 280 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 140 0 0 {name=p2p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 90 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 210 2 0 {name=l23 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 760 140 0 0 {name=l24 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 880 140 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 280 0 0 {name=p2n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 330 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 280 0 0 {name=l27 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 880 280 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {c1n, c1m: 2u each in series, the pull-down
of the 1u inverter that stood here, so
the read still starts as early; CLK on
top, beside the output} 950 -40 0 0 0.2 0.2 {}
T {c1q: holds CLKN high while PDB is low;
PDB is static, so small} 1210 -40 0 0 0.2 0.2 {}
N 1080 90 1080 110 {lab=VDD}
N 1080 170 1080 190 {lab=CLKN}
N 1080 140 1160 140 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 140 0 0 {name=c1q
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 90 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 190 2 0 {name=l101 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 1040 140 0 0 {name=l102 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1160 140 2 0 {name=l103 sig_type=std_logic lab=VDD}
N 1340 230 1340 250 {lab=cm}
N 1340 310 1340 330 {lab=VSS}
N 1340 280 1420 280 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 280 0 0 {name=c1m
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 230 2 0 {name=l104 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1340 330 2 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 280 0 0 {name=l106 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1420 280 2 0 {name=l107 sig_type=std_logic lab=VSS}
