v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {en: cuts the string in power-down} 170 100 0 0 0.2 0.2 {}
T {rtop: rhigh w=0.5u l=10u, about 27 kohm,
sets 12 uA in the string} 170 240 0 0 0.2 0.2 {}
T {diode: replica of the clamp, same
W/L} 170 380 0 0 0.2 0.2 {}
T {rbot: rhigh w=0.5u l=10u, V_BL is about
half of VDD minus Vgs} 170 520 0 0 0.2 0.2 {}
T {off: holds VCLAMP at VSS in
power-down} 430 240 0 0 0.2 0.2 {}
T {decap: MIM decoupling, about 150 fF,
against wordline kick} 690 240 0 0 0.2 0.2 {}
N 20 90 20 110 {lab=VDD}
N 20 170 20 250 {lab=top}
N 20 140 100 140 {lab=VDD}
N 20 310 20 390 {lab=VCLAMP}
N 20 450 20 530 {lab=vb}
N 20 420 100 420 {lab=VSS}
N 20 590 20 610 {lab=VSS}
N 540 370 540 390 {lab=VCLAMP}
N 540 450 540 470 {lab=VSS}
N 540 420 620 420 {lab=VSS}
N 800 370 800 390 {lab=VCLAMP}
N 800 450 800 470 {lab=VSS}
C {opin.sym} -360 -40 0 0 {name=p1 lab=VCLAMP}
C {ipin.sym} -360 0 0 0 {name=p2 lab=PD}
C {ipin.sym} -360 40 0 0 {name=p3 lab=PDB}
C {iopin.sym} -360 80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -360 120 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=en
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 210 2 0 {name=l2 sig_type=std_logic lab=top}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=PD}
C {lab_pin.sym} 100 140 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 20 280 0 0 {name=rtop
w=0.5e-6
l=10e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 350 2 0 {name=l5 sig_type=std_logic lab=VCLAMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=diode
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 2 0 {name=l6 sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 420 0 0 {name=l7 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 100 420 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 20 560 0 0 {name=rbot
w=0.5e-6
l=10e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 610 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 420 0 0 {name=off
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 370 2 0 {name=l10 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 540 470 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 420 0 0 {name=l12 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 420 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 420 0 0 {name=decap
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 370 2 0 {name=l14 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 800 470 2 0 {name=l15 sig_type=std_logic lab=VSS}
