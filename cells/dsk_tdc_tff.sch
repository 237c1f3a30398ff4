v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 0 20 0 {lab=VDD}
N 20 0 20 40 {lab=VDD}
N 20 0 30 0 {lab=VDD}
N 20 70 30 70 {lab=VDD}
N 30 0 30 70 {lab=VDD}
N 30 0 280 0 {lab=VDD}
N 280 0 280 40 {lab=VDD}
N 280 0 290 0 {lab=VDD}
N 280 70 290 70 {lab=VDD}
N 290 0 290 70 {lab=VDD}
N 290 0 540 0 {lab=VDD}
N 540 0 540 40 {lab=VDD}
N 540 0 550 0 {lab=VDD}
N 540 70 550 70 {lab=VDD}
N 550 0 550 70 {lab=VDD}
N 550 0 810 0 {lab=VDD}
N 800 70 810 70 {lab=VDD}
N 810 0 810 70 {lab=VDD}
N 810 0 1060 0 {lab=VDD}
N 1060 0 1060 40 {lab=VDD}
N 1060 0 1070 0 {lab=VDD}
N 1060 70 1070 70 {lab=VDD}
N 1060 190 1070 190 {lab=VDD}
N 1070 0 1070 70 {lab=VDD}
N 1070 0 1320 0 {lab=VDD}
N 1070 70 1070 190 {lab=VDD}
N 1320 0 1320 40 {lab=VDD}
N 1320 0 1330 0 {lab=VDD}
N 1320 70 1330 70 {lab=VDD}
N 1330 0 1330 70 {lab=VDD}
N 1330 0 1580 0 {lab=VDD}
N 1580 0 1580 40 {lab=VDD}
N 1580 0 1590 0 {lab=VDD}
N 1580 70 1590 70 {lab=VDD}
N 1590 0 1590 70 {lab=VDD}
N 1590 0 1850 0 {lab=VDD}
N 1840 70 1850 70 {lab=VDD}
N 1850 0 1850 70 {lab=VDD}
N 1850 0 2100 0 {lab=VDD}
N 2100 0 2100 40 {lab=VDD}
N 2100 0 2110 0 {lab=VDD}
N 2100 70 2110 70 {lab=VDD}
N 2100 190 2110 190 {lab=VDD}
N 2110 0 2110 70 {lab=VDD}
N 2110 0 2360 0 {lab=VDD}
N 2110 70 2110 190 {lab=VDD}
N 2360 0 2360 40 {lab=VDD}
N 2360 0 2370 0 {lab=VDD}
N 2360 70 2370 70 {lab=VDD}
N 2370 0 2370 70 {lab=VDD}
N 2370 0 2620 0 {lab=VDD}
N 2620 0 2620 40 {lab=VDD}
N 2620 0 2630 0 {lab=VDD}
N 2620 70 2630 70 {lab=VDD}
N 2630 0 2630 70 {lab=VDD}
N 2630 0 2680 0 {lab=VDD}
N -140 620 20 620 {lab=VSS}
N 20 550 30 550 {lab=VSS}
N 20 580 20 620 {lab=VSS}
N 20 620 30 620 {lab=VSS}
N 30 550 30 620 {lab=VSS}
N 30 620 280 620 {lab=VSS}
N 280 430 290 430 {lab=VSS}
N 280 550 290 550 {lab=VSS}
N 280 580 280 620 {lab=VSS}
N 280 620 290 620 {lab=VSS}
N 290 430 290 550 {lab=VSS}
N 290 550 290 620 {lab=VSS}
N 290 620 810 620 {lab=VSS}
N 800 550 810 550 {lab=VSS}
N 810 550 810 620 {lab=VSS}
N 810 620 1060 620 {lab=VSS}
N 1060 310 1070 310 {lab=VSS}
N 1060 430 1070 430 {lab=VSS}
N 1060 550 1070 550 {lab=VSS}
N 1060 580 1060 620 {lab=VSS}
N 1060 620 1070 620 {lab=VSS}
N 1070 310 1070 430 {lab=VSS}
N 1070 430 1070 550 {lab=VSS}
N 1070 550 1070 620 {lab=VSS}
N 1070 620 1580 620 {lab=VSS}
N 1580 550 1590 550 {lab=VSS}
N 1580 580 1580 620 {lab=VSS}
N 1580 620 1590 620 {lab=VSS}
N 1590 550 1590 620 {lab=VSS}
N 1590 620 1850 620 {lab=VSS}
N 1840 550 1850 550 {lab=VSS}
N 1850 550 1850 620 {lab=VSS}
N 1850 620 2100 620 {lab=VSS}
N 2100 430 2110 430 {lab=VSS}
N 2100 550 2110 550 {lab=VSS}
N 2100 580 2100 620 {lab=VSS}
N 2100 620 2110 620 {lab=VSS}
N 2110 430 2110 550 {lab=VSS}
N 2110 550 2110 620 {lab=VSS}
N 2110 620 2360 620 {lab=VSS}
N 2360 550 2370 550 {lab=VSS}
N 2360 580 2360 620 {lab=VSS}
N 2360 620 2370 620 {lab=VSS}
N 2370 550 2370 620 {lab=VSS}
N 2370 620 2620 620 {lab=VSS}
N 2620 550 2630 550 {lab=VSS}
N 2620 580 2620 620 {lab=VSS}
N 2620 620 2630 620 {lab=VSS}
N 2630 550 2630 620 {lab=VSS}
N 2630 620 2680 620 {lab=VSS}
N -200 70 -200 270 {lab=ck}
N -200 70 -30 70 {lab=ck}
N -30 70 -30 550 {lab=ck}
N -30 70 -20 70 {lab=ck}
N -30 550 -20 550 {lab=ck}
N 20 100 20 150 {lab=ckb}
N 20 150 20 520 {lab=ckb}
N 20 150 570 150 {lab=ckb}
N 570 70 570 150 {lab=ckb}
N 570 70 760 70 {lab=ckb}
N 570 150 570 310 {lab=ckb}
N 570 310 1010 310 {lab=ckb}
N 1010 260 1010 310 {lab=ckb}
N 1010 260 1340 260 {lab=ckb}
N 1010 310 1020 310 {lab=ckb}
N 1340 70 1340 190 {lab=ckb}
N 1340 70 1540 70 {lab=ckb}
N 1340 190 1340 260 {lab=ckb}
N 1340 190 2060 190 {lab=ckb}
N 1340 260 1340 550 {lab=ckb}
N 1340 550 1530 550 {lab=ckb}
N 1530 510 1530 550 {lab=ckb}
N 1530 510 1600 510 {lab=ckb}
N 1530 550 1540 550 {lab=ckb}
N 1600 510 1600 550 {lab=ckb}
N 1600 550 1800 550 {lab=ckb}
N 750 190 750 550 {lab=ckd}
N 750 190 1010 190 {lab=ckd}
N 750 550 760 550 {lab=ckd}
N 1010 190 1010 230 {lab=ckd}
N 1010 190 1020 190 {lab=ckd}
N 1010 230 1580 230 {lab=ckd}
N 1580 100 1580 230 {lab=ckd}
N 1580 100 1600 100 {lab=ckd}
N 1580 230 1580 430 {lab=ckd}
N 1580 430 1580 520 {lab=ckd}
N 1580 430 2060 430 {lab=ckd}
N 1600 70 1600 100 {lab=ckd}
N 1600 70 1800 70 {lab=ckd}
N -200 310 230 310 {lab=clrb}
N 230 110 230 310 {lab=clrb}
N 230 110 490 110 {lab=clrb}
N 230 310 230 550 {lab=clrb}
N 230 550 240 550 {lab=clrb}
N 490 70 490 110 {lab=clrb}
N 490 70 500 70 {lab=clrb}
N 490 110 490 120 {lab=clrb}
N 490 120 1000 120 {lab=clrb}
N 1000 120 1000 550 {lab=clrb}
N 1000 120 1080 120 {lab=clrb}
N 1000 550 1020 550 {lab=clrb}
N 1080 70 1080 120 {lab=clrb}
N 1080 70 1280 70 {lab=clrb}
N 220 70 220 130 {lab=m1}
N 220 70 240 70 {lab=m1}
N 220 130 220 430 {lab=m1}
N 220 130 1840 130 {lab=m1}
N 220 430 240 430 {lab=m1}
N 1840 100 1840 130 {lab=m1}
N 1840 130 1840 230 {lab=m1}
N 1840 230 1840 520 {lab=m1}
N 1840 230 2100 230 {lab=m1}
N 2100 220 2100 230 {lab=m1}
N 2100 230 2100 400 {lab=m1}
N 280 100 280 140 {lab=m2}
N 280 140 280 400 {lab=m2}
N 280 140 540 140 {lab=m2}
N 540 100 540 140 {lab=m2}
N 540 100 560 100 {lab=m2}
N 560 30 560 100 {lab=m2}
N 560 30 740 30 {lab=m2}
N 740 30 740 590 {lab=m2}
N 740 30 800 30 {lab=m2}
N 740 590 800 590 {lab=m2}
N 800 -10 800 30 {lab=m2}
N 800 -10 1870 -10 {lab=m2}
N 800 30 800 40 {lab=m2}
N 800 580 800 590 {lab=m2}
N 1870 -10 1870 70 {lab=m2}
N 1870 70 2050 70 {lab=m2}
N 2050 70 2050 550 {lab=m2}
N 2050 70 2060 70 {lab=m2}
N 2050 550 2060 550 {lab=m2}
N 2100 460 2100 520 {lab=nf}
N 1060 340 1060 400 {lab=nk1}
N 1060 460 1060 520 {lab=nk2}
N 280 460 280 520 {lab=nm}
N 2100 100 2100 160 {lab=pf}
N 1060 100 1060 110 {lab=pk}
N 1060 110 1060 160 {lab=pk}
N 1060 110 1320 110 {lab=pk}
N 1320 100 1320 110 {lab=pk}
N 990 70 990 250 {lab=q}
N 990 70 1020 70 {lab=q}
N 990 250 990 430 {lab=q}
N 990 250 2360 250 {lab=q}
N 990 430 1020 430 {lab=q}
N 2360 100 2360 250 {lab=q}
N 2360 100 2380 100 {lab=q}
N 2360 250 2360 270 {lab=q}
N 2360 270 2360 520 {lab=q}
N 2360 270 2960 270 {lab=q}
N 2360 520 2380 520 {lab=q}
N 2380 70 2380 100 {lab=q}
N 2380 70 2580 70 {lab=q}
N 2380 520 2380 550 {lab=q}
N 2380 550 2580 550 {lab=q}
N 1840 40 1860 40 {lab=qb}
N 1840 580 1860 580 {lab=qb}
N 1860 40 1860 510 {lab=qb}
N 1860 510 1860 580 {lab=qb}
N 1860 510 2620 510 {lab=qb}
N 2620 100 2620 310 {lab=qb}
N 2620 310 2620 510 {lab=qb}
N 2620 310 2960 310 {lab=qb}
N 2620 510 2620 520 {lab=qb}
N 800 100 800 270 {lab=s1}
N 800 270 800 520 {lab=s1}
N 800 270 1060 270 {lab=s1}
N 1060 220 1060 240 {lab=s1}
N 1060 240 1060 270 {lab=s1}
N 1060 240 2120 240 {lab=s1}
N 1060 270 1060 280 {lab=s1}
N 2120 70 2120 240 {lab=s1}
N 2120 70 2310 70 {lab=s1}
N 2310 70 2310 550 {lab=s1}
N 2310 70 2320 70 {lab=s1}
N 2310 550 2320 550 {lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 70 0 0 {name=MPC1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPC1: local clock inverse,
small clock load} 40 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MNC1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNC1: local clock inverse,
small clock load} 40 554 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 70 0 0 {name=MPC2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPC2: restores the clock
edge for the pass gates} 1600 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 550 0 0 {name=MNC2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNC2: restores the clock
edge for the pass gates} 1600 554 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 550 0 0 {name=MNM
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNM: master pass gate,
open while ck is low,
minimum} 1860 554 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 70 0 0 {name=MPM
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPM: master pass gate,
open while ck is low,
minimum} 1860 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 70 0 0 {name=MPA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPA: master inverse,
drives the slave pass gate} 300 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 70 0 0 {name=MPB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPB: clear holds the
master high} 560 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 430 0 0 {name=MNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNA: stacked pull-down,
twice minimum} 300 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 550 0 0 {name=MNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNB: stacked pull-down,
twice minimum} 300 554 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 70 0 0 {name=MPF1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPF1: master keeper,
minimum} 2120 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 190 0 0 {name=MPF2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPF2: keeper switch, on
while ck is high} 2120 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 430 0 0 {name=MNF2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNF2: keeper switch, on
while ck is high} 2120 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 550 0 0 {name=MNF1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNF1: master keeper,
minimum} 2120 554 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 550 0 0 {name=MNS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNS: slave pass gate, open
while ck is high, minimum} 820 554 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 70 0 0 {name=MPS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPS: slave pass gate, open
while ck is high, minimum} 820 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 70 0 0 {name=MPQ
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPQ: drives the next clock
or a latch} 2380 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 550 0 0 {name=MNQ
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNQ: drives the next clock
or a latch} 2380 554 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 70 0 0 {name=MPK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPK1: slave keeper,
minimum} 1080 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 70 0 0 {name=MPK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPK2: clear pulls the
slave high while ck is low} 1340 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 190 0 0 {name=MPK3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPK3: keeper switch, on
while ck is low} 1080 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 310 0 0 {name=MNK3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNK3: keeper switch, on
while ck is low} 1080 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 430 0 0 {name=MNK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNK1: slave keeper,
minimum} 1080 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 550 0 0 {name=MNK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNK2: clear opens the
keeper pull-down} 1080 554 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 70 0 0 {name=MPQB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPQB: drives the master
and a latch or the next
clock} 2640 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 550 0 0 {name=MNQB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNQB: drives the master
and a latch or the next
clock} 2640 554 0 0 0.16 0.16 {}
C {lab_pin.sym} 20 100 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 750 190 0 0 {name=l2 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 220 70 0 0 {name=l3 sig_type=std_logic lab=m1}
C {lab_pin.sym} 280 100 0 0 {name=l4 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2100 460 0 0 {name=l5 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1060 340 0 0 {name=l6 sig_type=std_logic lab=nk1}
C {lab_pin.sym} 1060 460 0 0 {name=l7 sig_type=std_logic lab=nk2}
C {lab_pin.sym} 280 460 0 0 {name=l8 sig_type=std_logic lab=nm}
C {lab_pin.sym} 2100 100 0 0 {name=l9 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1060 100 0 0 {name=l10 sig_type=std_logic lab=pk}
C {lab_pin.sym} 800 100 0 0 {name=l11 sig_type=std_logic lab=s1}
C {ipin.sym} -200 270 0 0 {name=p1 lab=ck}
C {ipin.sym} -200 310 0 0 {name=p2 lab=clrb}
C {opin.sym} 2960 270 0 0 {name=p3 lab=q}
C {opin.sym} 2960 310 0 0 {name=p4 lab=qb}
C {iopin.sym} -140 0 0 1 {name=p5 lab=VDD}
C {iopin.sym} -140 620 0 1 {name=p6 lab=VSS}
