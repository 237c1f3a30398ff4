v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l17 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {local clock inverse, small clock load} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNC1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l21 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 300 0 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 340 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {local clock inverse, small clock load} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPC2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 30 0 0 {name=l25 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 620 0 0 0 {name=l26 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {restores the clock edge for the pass gates} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNC2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l29 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 940 0 0 0 {name=l30 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {restores the clock edge for the pass gates} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MNM
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1300 30 0 0 {name=l35 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1300 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {master pass gate, open while ck is low, minimum} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPM
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 0 {name=l37 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1580 0 0 0 {name=l38 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1620 -30 0 0 {name=l39 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {master pass gate, open while ck is low, minimum} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l41 sig_type=std_logic lab=m2}
C {lab_pin.sym} -20 260 0 0 {name=l42 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 230 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {master inverse, drives the slave pass gate} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MPB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 290 0 0 {name=l45 sig_type=std_logic lab=m2}
C {lab_pin.sym} 300 260 0 0 {name=l46 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 340 230 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 260 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {clear holds the master high} 280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 230 0 0 {name=l49 sig_type=std_logic lab=m2}
C {lab_pin.sym} 620 260 0 0 {name=l50 sig_type=std_logic lab=m1}
C {lab_pin.sym} 660 290 0 0 {name=l51 sig_type=std_logic lab=nm}
C {lab_pin.sym} 660 260 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {stacked pull-down, twice minimum} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 230 0 0 {name=l53 sig_type=std_logic lab=nm}
C {lab_pin.sym} 940 260 0 0 {name=l54 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 980 290 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 260 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {stacked pull-down, twice minimum} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MPF1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 290 0 0 {name=l57 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1260 260 0 0 {name=l58 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1300 230 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 260 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {master keeper, minimum} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MPF2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 290 0 0 {name=l61 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1580 260 0 0 {name=l62 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1620 230 0 0 {name=l63 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1620 260 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {keeper switch, on while ck is high} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNF2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 0 {name=l65 sig_type=std_logic lab=m1}
C {lab_pin.sym} -20 520 0 0 {name=l66 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 20 550 0 0 {name=l67 sig_type=std_logic lab=nf}
C {lab_pin.sym} 20 520 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {keeper switch, on while ck is high} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MNF1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 490 0 0 {name=l69 sig_type=std_logic lab=nf}
C {lab_pin.sym} 300 520 0 0 {name=l70 sig_type=std_logic lab=m2}
C {lab_pin.sym} 340 550 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 520 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {master keeper, minimum} 280 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MNS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 490 0 0 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 520 0 0 {name=l74 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 660 550 0 0 {name=l75 sig_type=std_logic lab=m2}
C {lab_pin.sym} 660 520 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {slave pass gate, open while ck is high, minimum} 600 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MPS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 550 0 0 {name=l77 sig_type=std_logic lab=s1}
C {lab_pin.sym} 940 520 0 0 {name=l78 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 490 0 0 {name=l79 sig_type=std_logic lab=m2}
C {lab_pin.sym} 980 520 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {slave pass gate, open while ck is high, minimum} 920 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=MPQ
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 550 0 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 1260 520 0 0 {name=l82 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1300 490 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 520 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {drives the next clock or a latch} 1240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MNQ
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 490 0 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 520 0 0 {name=l86 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1620 550 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 520 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {drives the next clock or a latch} 1560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l89 sig_type=std_logic lab=pk}
C {lab_pin.sym} -20 780 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 750 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {slave keeper, minimum} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=MPK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 810 0 0 {name=l93 sig_type=std_logic lab=pk}
C {lab_pin.sym} 300 780 0 0 {name=l94 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 340 750 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 780 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {clear pulls the slave high while ck is low} 280 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MPK3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 810 0 0 {name=l97 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 780 0 0 {name=l98 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 660 750 0 0 {name=l99 sig_type=std_logic lab=pk}
C {lab_pin.sym} 660 780 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {keeper switch, on while ck is low} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MNK3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 750 0 0 {name=l101 sig_type=std_logic lab=s1}
C {lab_pin.sym} 940 780 0 0 {name=l102 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 810 0 0 {name=l103 sig_type=std_logic lab=nk1}
C {lab_pin.sym} 980 780 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {keeper switch, on while ck is low} 920 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=MNK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 750 0 0 {name=l105 sig_type=std_logic lab=nk1}
C {lab_pin.sym} 1260 780 0 0 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 1300 810 0 0 {name=l107 sig_type=std_logic lab=nk2}
C {lab_pin.sym} 1300 780 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {slave keeper, minimum} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MNK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 750 0 0 {name=l109 sig_type=std_logic lab=nk2}
C {lab_pin.sym} 1580 780 0 0 {name=l110 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 1620 810 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 780 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {clear opens the keeper pull-down} 1560 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPQB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 0 {name=l113 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1040 0 0 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1010 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1040 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {drives the master and a latch or the next clock} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=MNQB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1010 0 0 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 300 1040 0 0 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 340 1070 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1040 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {drives the master and a latch or the next clock} 280 1090 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 40 0 0 {name=p2 lab=clrb}
C {opin.sym} -300 80 0 0 {name=p3 lab=q}
C {opin.sym} -300 120 0 0 {name=p4 lab=qb}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
