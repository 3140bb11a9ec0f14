v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {copy: twice the replica load, for a fast
trip node} 140 70 0 0 0.2 0.2 {}
T {cascode: keeps the trip node swing off SNR} 840 70 0 0 0.2 0.2 {}
T {sink: 3u/2u on NBT, the timer's own
copy of the reference current, so it
sinks 3/4 of it against twice the
replica current and SAE rises once the
replica cell carries 3/8 of the reference;
the edge cells have 3 uA of signal by
then (trim bench, strobe_lead_ns)} 1540 70 0 0 0.2 0.2 {}
T {treset: resets the trip node while CLK is
low} 140 290 0 0 0.2 0.2 {}
T {tpd: holds the trip node low in
power-down} 840 290 0 0 0.2 0.2 {}
T {tip: skewed low, so the slow trip node is
seen early; no feedback here,
because a step of 0.26 ns through
its snap stopped a run} 1540 290 0 0 0.2 0.2 {}
T {lsw: backstop, charges late through rlate
while the gated clock is high, which it
never is in power-down} 840 510 0 0 0.2 0.2 {}
T {rlate: about 42 kohm of rppd, whose small
temperature coefficient holds the backstop
between 4.0 ns (ff) and 6.0 ns (ss);
rhigh made it 40% earlier when hot} 1540 510 0 0 0.2 0.2 {}
T {clate: about 150 fF, so RC is near 6.3 ns
and the backstop comes near 6 ns at ss,
1 ns or more behind the replica's SAE} 140 730 0 0 0.2 0.2 {}
T {lreset: discharges late at once when CLK
falls} 840 730 0 0 0.2 0.2 {}
T {lip: backstop threshold at about half the
supply} 1540 730 0 0 0.2 0.2 {}
T {gpa: go is trip or late} 840 950 0 0 0.2 0.2 {}
T {spa: RST is the NAND of go, CLK and PDB,
so SAE falls with CLK and stays low
in power-down} 1540 1170 0 0 0.2 0.2 {}
T {op: SAE for the benches and the model} 1540 1610 0 0 0.2 0.2 {}
T {tin: three times tip's width, which puts
the switching point near 0.52 V at tt} 140 510 0 0 0.2 0.2 {}
T {lin: half of lip's width, for the
threshold near 0.62 V at tt that
rlate and clate are sized against} 140 950 0 0 0.2 0.2 {}
T {gpb: the backstop's input of the NAND} 1540 950 0 0 0.2 0.2 {}
T {gna: 1u; with gnb it pulls go down only
when the timer resets as CLK falls,
which no read waits for} 140 1170 0 0 0.2 0.2 {}
T {gnb: the backstop's device of that stack,
the same 1u as gna} 840 1170 0 0 0.2 0.2 {}
T {spb: lets RST rise, and SAE fall, as soon
as the gated clock falls} 140 1390 0 0 0.2 0.2 {}
T {spc: holds RST high in power-down} 840 1390 0 0 0.2 0.2 {}
T {sna: go's device of the 1.5u stack;
three in series pull RST down about
as fast as one 0.5u device, and SAE's
rise waits on this edge} 1540 1390 0 0 0.2 0.2 {}
T {snb: the clock's device of that stack,
1.5u for the same reason} 140 1610 0 0 0.2 0.2 {}
T {snc: PDB's device, 1.5u, next to VSS
because PDB is static} 840 1610 0 0 0.2 0.2 {}
T {on: half of op, because SAE only loads
the benches' probe and the model's} 140 1830 0 0 0.2 0.2 {}
N 20 70 20 90 {lab=VDD}
N 20 150 20 170 {lab=tc}
N 20 120 100 120 {lab=VDD}
N 720 70 720 90 {lab=tc}
N 720 150 720 170 {lab=trip}
N 720 120 800 120 {lab=VDD}
N 1420 70 1420 90 {lab=trip}
N 1420 150 1420 170 {lab=VSS}
N 1420 120 1500 120 {lab=VSS}
N 20 290 20 310 {lab=trip}
N 20 370 20 390 {lab=VSS}
N 20 340 100 340 {lab=VSS}
N 720 290 720 310 {lab=trip}
N 720 370 720 390 {lab=VSS}
N 720 340 800 340 {lab=VSS}
N 1420 290 1420 310 {lab=VDD}
N 1420 370 1420 390 {lab=tripn}
N 1420 340 1500 340 {lab=VDD}
N 20 510 20 530 {lab=tripn}
N 20 590 20 610 {lab=VSS}
N 20 560 100 560 {lab=VSS}
N 720 510 720 530 {lab=VDD}
N 720 590 720 610 {lab=lr}
N 720 560 800 560 {lab=VDD}
N 1420 510 1420 530 {lab=lr}
N 1420 590 1420 610 {lab=late}
N 20 730 20 750 {lab=late}
N 20 810 20 830 {lab=VSS}
N 720 730 720 750 {lab=late}
N 720 810 720 830 {lab=VSS}
N 720 780 800 780 {lab=VSS}
N 1420 730 1420 750 {lab=VDD}
N 1420 810 1420 830 {lab=laten}
N 1420 780 1500 780 {lab=VDD}
N 20 950 20 970 {lab=laten}
N 20 1030 20 1050 {lab=VSS}
N 20 1000 100 1000 {lab=VSS}
N 720 950 720 970 {lab=VDD}
N 720 1030 720 1050 {lab=go}
N 720 1000 800 1000 {lab=VDD}
N 1420 950 1420 970 {lab=VDD}
N 1420 1030 1420 1050 {lab=go}
N 1420 1000 1500 1000 {lab=VDD}
N 20 1170 20 1190 {lab=go}
N 20 1250 20 1270 {lab=gm}
N 20 1220 100 1220 {lab=VSS}
N 720 1170 720 1190 {lab=gm}
N 720 1250 720 1270 {lab=VSS}
N 720 1220 800 1220 {lab=VSS}
N 1420 1170 1420 1190 {lab=VDD}
N 1420 1250 1420 1270 {lab=RST}
N 1420 1220 1500 1220 {lab=VDD}
N 20 1390 20 1410 {lab=VDD}
N 20 1470 20 1490 {lab=RST}
N 20 1440 100 1440 {lab=VDD}
N 720 1390 720 1410 {lab=VDD}
N 720 1470 720 1490 {lab=RST}
N 720 1440 800 1440 {lab=VDD}
N 1420 1390 1420 1410 {lab=RST}
N 1420 1470 1420 1490 {lab=sm1}
N 1420 1440 1500 1440 {lab=VSS}
N 20 1610 20 1630 {lab=sm1}
N 20 1690 20 1710 {lab=sm2}
N 20 1660 100 1660 {lab=VSS}
N 720 1610 720 1630 {lab=sm2}
N 720 1690 720 1710 {lab=VSS}
N 720 1660 800 1660 {lab=VSS}
N 1420 1610 1420 1630 {lab=VDD}
N 1420 1690 1420 1710 {lab=SAE}
N 1420 1660 1500 1660 {lab=VDD}
N 20 1830 20 1850 {lab=SAE}
N 20 1910 20 1930 {lab=VSS}
N 20 1880 100 1880 {lab=VSS}
C {ipin.sym} -360 -40 0 0 {name=p1 lab=SNR}
C {ipin.sym} -360 0 0 0 {name=p2 lab=NB}
C {ipin.sym} -360 40 0 0 {name=p3 lab=CLK}
C {ipin.sym} -360 80 0 0 {name=p4 lab=CLKN}
C {ipin.sym} -360 120 0 0 {name=p5 lab=PD}
C {ipin.sym} -360 160 0 0 {name=p6 lab=PDB}
C {opin.sym} -360 200 0 0 {name=p7 lab=SAE}
C {opin.sym} -360 240 0 0 {name=p8 lab=RST}
C {iopin.sym} -360 280 0 0 {name=p9 lab=VDD}
C {iopin.sym} -360 320 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=copy
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 170 2 0 {name=l2 sig_type=std_logic lab=tc}
C {lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=SNR}
C {lab_pin.sym} 100 120 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=cascode
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 2 0 {name=l5 sig_type=std_logic lab=tc}
C {lab_pin.sym} 720 170 2 0 {name=l6 sig_type=std_logic lab=trip}
C {lab_pin.sym} 680 120 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 120 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=sink
l=2u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 70 2 0 {name=l9 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1420 170 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 120 0 0 {name=l11 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1500 120 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=treset
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 2 0 {name=l13 sig_type=std_logic lab=trip}
C {lab_pin.sym} 20 390 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 340 0 0 {name=l15 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 100 340 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=tpd
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 290 2 0 {name=l17 sig_type=std_logic lab=trip}
C {lab_pin.sym} 720 390 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 340 0 0 {name=l19 sig_type=std_logic lab=PD}
C {lab_pin.sym} 800 340 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 340 0 0 {name=tip
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 290 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 390 2 0 {name=l22 sig_type=std_logic lab=tripn}
C {lab_pin.sym} 1380 340 0 0 {name=l23 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1500 340 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=tin
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 510 2 0 {name=l25 sig_type=std_logic lab=tripn}
C {lab_pin.sym} 20 610 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 560 0 0 {name=l27 sig_type=std_logic lab=trip}
C {lab_pin.sym} 100 560 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 560 0 0 {name=lsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 510 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 610 2 0 {name=l30 sig_type=std_logic lab=lr}
C {lab_pin.sym} 680 560 0 0 {name=l31 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 800 560 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1420 560 0 0 {name=rlate
w=0.5u
l=80u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1420 510 2 0 {name=l33 sig_type=std_logic lab=lr}
C {lab_pin.sym} 1420 610 2 0 {name=l34 sig_type=std_logic lab=late}
C {sg13g2_pr/cap_cmim.sym} 20 780 0 0 {name=clate
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 730 2 0 {name=l35 sig_type=std_logic lab=late}
C {lab_pin.sym} 20 830 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=lreset
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 730 2 0 {name=l37 sig_type=std_logic lab=late}
C {lab_pin.sym} 720 830 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 780 0 0 {name=l39 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 800 780 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=lip
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 730 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 830 2 0 {name=l42 sig_type=std_logic lab=laten}
C {lab_pin.sym} 1380 780 0 0 {name=l43 sig_type=std_logic lab=late}
C {lab_pin.sym} 1500 780 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=lin
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 950 2 0 {name=l45 sig_type=std_logic lab=laten}
C {lab_pin.sym} 20 1050 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l47 sig_type=std_logic lab=late}
C {lab_pin.sym} 100 1000 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=gpa
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 950 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1050 2 0 {name=l50 sig_type=std_logic lab=go}
C {lab_pin.sym} 680 1000 0 0 {name=l51 sig_type=std_logic lab=tripn}
C {lab_pin.sym} 800 1000 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=gpb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 950 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1050 2 0 {name=l54 sig_type=std_logic lab=go}
C {lab_pin.sym} 1380 1000 0 0 {name=l55 sig_type=std_logic lab=laten}
C {lab_pin.sym} 1500 1000 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=gna
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 2 0 {name=l57 sig_type=std_logic lab=go}
C {lab_pin.sym} 20 1270 2 0 {name=l58 sig_type=std_logic lab=gm}
C {lab_pin.sym} -20 1220 0 0 {name=l59 sig_type=std_logic lab=tripn}
C {lab_pin.sym} 100 1220 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1220 0 0 {name=gnb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1170 2 0 {name=l61 sig_type=std_logic lab=gm}
C {lab_pin.sym} 720 1270 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1220 0 0 {name=l63 sig_type=std_logic lab=laten}
C {lab_pin.sym} 800 1220 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1220 0 0 {name=spa
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1170 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1270 2 0 {name=l66 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1380 1220 0 0 {name=l67 sig_type=std_logic lab=go}
C {lab_pin.sym} 1500 1220 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=spb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1390 2 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1490 2 0 {name=l70 sig_type=std_logic lab=RST}
C {lab_pin.sym} -20 1440 0 0 {name=l71 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 100 1440 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1440 0 0 {name=spc
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1390 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1490 2 0 {name=l74 sig_type=std_logic lab=RST}
C {lab_pin.sym} 680 1440 0 0 {name=l75 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 800 1440 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1440 0 0 {name=sna
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1390 2 0 {name=l77 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1420 1490 2 0 {name=l78 sig_type=std_logic lab=sm1}
C {lab_pin.sym} 1380 1440 0 0 {name=l79 sig_type=std_logic lab=go}
C {lab_pin.sym} 1500 1440 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=snb
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1610 2 0 {name=l81 sig_type=std_logic lab=sm1}
C {lab_pin.sym} 20 1710 2 0 {name=l82 sig_type=std_logic lab=sm2}
C {lab_pin.sym} -20 1660 0 0 {name=l83 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 100 1660 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1660 0 0 {name=snc
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1610 2 0 {name=l85 sig_type=std_logic lab=sm2}
C {lab_pin.sym} 720 1710 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1660 0 0 {name=l87 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 800 1660 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1660 0 0 {name=op
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1610 2 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1710 2 0 {name=l90 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1380 1660 0 0 {name=l91 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1500 1660 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1880 0 0 {name=on
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1830 2 0 {name=l93 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 1930 2 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1880 0 0 {name=l95 sig_type=std_logic lab=RST}
C {lab_pin.sym} 100 1880 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {ctripn: about 7 fF, so tripn falls over
several time steps and no single step
carries the detector, go, RST, SAE and
the four latches through their switching
at once; without it a trim run at tt
(sample 26) stopped with Timestep too
small there; it costs about 0.15 ns of SAE} 840 1830 0 0 0.2 0.2 {}
N 720 1830 720 1850 {lab=tripn}
N 720 1910 720 1930 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 1880 0 0 {name=ctripn
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 720 1830 2 0 {name=l200 sig_type=std_logic lab=tripn}
C {lab_pin.sym} 720 1930 2 0 {name=l201 sig_type=std_logic lab=VSS}
