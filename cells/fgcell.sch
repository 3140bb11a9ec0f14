v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel: 2u wide so the select device
drops under 0.1 V at 20 uA with only
VDD on its gate} 170 100 0 0 0.2 0.2 {}
T {read: 0.5u/0.45u so the 20 uA erased
edge needs about 0.7 V of
floating-gate overdrive} 170 240 0 0 0.2 0.2 {}
T {couple: gate area 0.9 um2, four
times the read device, for a
coupling ratio near 0.8} 690 240 0 0 0.2 0.2 {}
N 20 90 20 110 {lab=BL}
N 20 170 20 250 {lab=mid}
N 20 140 100 140 {lab=VSS}
N 20 310 20 330 {lab=SL}
N 20 280 100 280 {lab=VSS}
N 540 230 540 250 {lab=CG}
N 540 310 540 330 {lab=CG}
N 540 280 620 280 {lab=CG}
C {iopin.sym} -360 -40 0 0 {name=p1 lab=BL}
C {ipin.sym} -360 0 0 0 {name=p2 lab=WL}
C {ipin.sym} -360 40 0 0 {name=p3 lab=CG}
C {iopin.sym} -360 80 0 0 {name=p4 lab=SL}
C {iopin.sym} -360 120 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=sel
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 210 2 0 {name=l2 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=WL}
C {lab_pin.sym} 100 140 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=read
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 2 0 {name=l5 sig_type=std_logic lab=SL}
C {lab_pin.sym} -20 280 0 0 {name=l6 sig_type=std_logic lab=fg}
C {lab_pin.sym} 100 280 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 280 0 0 {name=couple
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 230 2 0 {name=l8 sig_type=std_logic lab=CG}
C {lab_pin.sym} 540 330 2 0 {name=l9 sig_type=std_logic lab=CG}
C {lab_pin.sym} 500 280 0 0 {name=l10 sig_type=std_logic lab=fg}
C {lab_pin.sym} 620 280 2 0 {name=l11 sig_type=std_logic lab=CG}
