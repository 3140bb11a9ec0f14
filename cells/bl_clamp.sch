v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load: diode load, the same 4u/0.5u as the
reference load and every copy, so SN
sits at the reference level for the
reference current} 140 70 0 0 0.2 0.2 {}
T {clamp: holds the bitline within 60 mV from
1 to 20 uA} 840 70 0 0 0.2 0.2 {}
T {sw: lets the sink go as DWL rises} 1540 70 0 0 0.2 0.2 {}
T {sink: copy of the NB diode, sinks the
reference current through the
selected line in precharge; 8 um2
sets the precharge level within 0.15
uA at 1 sigma} 140 290 0 0 0.2 0.2 {}
T {off: parks SN at VDD in power-down} 840 290 0 0 0.2 0.2 {}
T {enp: inverts DWL for the sink switch} 1540 290 0 0 0.2 0.2 {}
N 20 70 20 90 {lab=VDD}
N 20 150 20 170 {lab=SN}
N 20 120 100 120 {lab=VDD}
N 720 70 720 90 {lab=SN}
N 720 150 720 170 {lab=DL}
N 720 120 800 120 {lab=VSS}
N 1420 70 1420 90 {lab=DL}
N 1420 150 1420 170 {lab=sk}
N 1420 120 1500 120 {lab=VSS}
N 20 290 20 310 {lab=sk}
N 20 370 20 390 {lab=VSS}
N 20 340 100 340 {lab=VSS}
N 720 290 720 310 {lab=VDD}
N 720 370 720 390 {lab=SN}
N 720 340 800 340 {lab=VDD}
N 1420 290 1420 310 {lab=VDD}
N 1420 370 1420 390 {lab=sinken}
N 1420 340 1500 340 {lab=VDD}
N 20 510 20 530 {lab=sinken}
N 20 590 20 610 {lab=VSS}
N 20 560 100 560 {lab=VSS}
C {iopin.sym} -360 -40 0 0 {name=p1 lab=SN}
C {iopin.sym} -360 0 0 0 {name=p2 lab=DL}
C {ipin.sym} -360 40 0 0 {name=p3 lab=VCLAMP}
C {ipin.sym} -360 80 0 0 {name=p4 lab=DWL}
C {ipin.sym} -360 120 0 0 {name=p5 lab=NB}
C {ipin.sym} -360 160 0 0 {name=p9 lab=PD}
C {ipin.sym} -360 200 0 0 {name=p6 lab=PDB}
C {iopin.sym} -360 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -360 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=load
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 170 2 0 {name=l2 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=SN}
C {lab_pin.sym} 100 120 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=clamp
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 2 0 {name=l5 sig_type=std_logic lab=SN}
C {lab_pin.sym} 720 170 2 0 {name=l6 sig_type=std_logic lab=DL}
C {lab_pin.sym} 680 120 0 0 {name=l7 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 800 120 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=sw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 70 2 0 {name=l9 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1420 170 2 0 {name=l10 sig_type=std_logic lab=sk}
C {lab_pin.sym} 1380 120 0 0 {name=l11 sig_type=std_logic lab=sinken}
C {lab_pin.sym} 1500 120 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=sink
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 2 0 {name=l13 sig_type=std_logic lab=sk}
C {lab_pin.sym} 20 390 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 340 0 0 {name=l15 sig_type=std_logic lab=NB}
C {lab_pin.sym} 100 340 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 340 0 0 {name=off
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 290 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 390 2 0 {name=l18 sig_type=std_logic lab=SN}
C {lab_pin.sym} 680 340 0 0 {name=l19 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 800 340 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 340 0 0 {name=enp
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 290 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 390 2 0 {name=l22 sig_type=std_logic lab=sinken}
C {lab_pin.sym} 1380 340 0 0 {name=l23 sig_type=std_logic lab=DWL}
C {lab_pin.sym} 1500 340 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=enn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 510 2 0 {name=l25 sig_type=std_logic lab=sinken}
C {lab_pin.sym} 20 610 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 560 0 0 {name=l27 sig_type=std_logic lab=DWL}
C {lab_pin.sym} 100 560 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {park: holds DL at VSS in power-down, where
the clamp's leakage from SN at VDD would
lift it tens of mV between off devices} 840 510 0 0 0.2 0.2 {}
N 720 510 720 530 {lab=DL}
N 720 590 720 610 {lab=VSS}
N 720 560 800 560 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 560 0 0 {name=park
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 510 2 0 {name=l100 sig_type=std_logic lab=DL}
C {lab_pin.sym} 720 610 2 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 560 0 0 {name=l102 sig_type=std_logic lab=PD}
C {lab_pin.sym} 800 560 2 0 {name=l103 sig_type=std_logic lab=VSS}
