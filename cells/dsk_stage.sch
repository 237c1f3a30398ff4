v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPL1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=lp1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {latch data, minimum size} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPL2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 30 0 0 {name=l5 sig_type=std_logic lab=selx}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=cki}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=lp1}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {clock gate, minimum for about 1 fF of clock load} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MNL2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=selx}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=ckib}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=ln1}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {clock gate, minimum for about 1 fF of clock load} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNL1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=ln1}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=sel}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {latch data, minimum size} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MPI
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=selq}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=selx}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {drives the entry gate only} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNI
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=selq}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=selx}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {drives the entry gate only} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=kp}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=selq}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {hold loop, minimum} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MPK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 290 0 0 {name=l29 sig_type=std_logic lab=selx}
C {lab_pin.sym} 300 260 0 0 {name=l30 sig_type=std_logic lab=ckib}
C {lab_pin.sym} 340 230 0 0 {name=l31 sig_type=std_logic lab=kp}
C {lab_pin.sym} 340 260 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {hold loop clocked, so no fight with the data gate at ss} 280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MNK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 230 0 0 {name=l33 sig_type=std_logic lab=selx}
C {lab_pin.sym} 620 260 0 0 {name=l34 sig_type=std_logic lab=cki}
C {lab_pin.sym} 660 290 0 0 {name=l35 sig_type=std_logic lab=kn}
C {lab_pin.sym} 660 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {hold loop clocked, so no fight with the data gate at ss} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MNK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 230 0 0 {name=l37 sig_type=std_logic lab=kn}
C {lab_pin.sym} 940 260 0 0 {name=l38 sig_type=std_logic lab=selq}
C {lab_pin.sym} 980 290 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {hold loop, minimum} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MPE1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 290 0 0 {name=l41 sig_type=std_logic lab=e}
C {lab_pin.sym} 1260 260 0 0 {name=l42 sig_type=std_logic lab=cki}
C {lab_pin.sym} 1300 230 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 260 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {entry pull-up, small for the broadcast load} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MPE2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 290 0 0 {name=l45 sig_type=std_logic lab=e}
C {lab_pin.sym} 1580 260 0 0 {name=l46 sig_type=std_logic lab=selq}
C {lab_pin.sym} 1620 230 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 260 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {entry pull-up, static select} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNE1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 0 {name=l49 sig_type=std_logic lab=e}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=cki}
C {lab_pin.sym} 20 550 0 0 {name=l51 sig_type=std_logic lab=ne}
C {lab_pin.sym} 20 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {clock on the top device, fastest launch} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MNE2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 490 0 0 {name=l53 sig_type=std_logic lab=ne}
C {lab_pin.sym} 300 520 0 0 {name=l54 sig_type=std_logic lab=selq}
C {lab_pin.sym} 340 550 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 520 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {static select at the bottom} 280 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=MPA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 550 0 0 {name=l57 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 520 0 0 {name=l58 sig_type=std_logic lab=chin}
C {lab_pin.sym} 660 490 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 520 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {chain gate, W and L set the step (67 ps ff, 94 ps tt)} 600 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MPA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 550 0 0 {name=l61 sig_type=std_logic lab=a}
C {lab_pin.sym} 940 520 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 490 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 520 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {off, kept so A matches B} 920 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=MNA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 490 0 0 {name=l65 sig_type=std_logic lab=a}
C {lab_pin.sym} 1260 520 0 0 {name=l66 sig_type=std_logic lab=chin}
C {lab_pin.sym} 1300 550 0 0 {name=l67 sig_type=std_logic lab=na}
C {lab_pin.sym} 1300 520 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {chain input on the top device as in B} 1240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MNA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 490 0 0 {name=l69 sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 520 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 550 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 520 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {always on, matches the entry device of B} 1560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l73 sig_type=std_logic lab=chout}
C {lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 750 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {chain gate, equal to A} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=MPB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 810 0 0 {name=l77 sig_type=std_logic lab=chout}
C {lab_pin.sym} 300 780 0 0 {name=l78 sig_type=std_logic lab=e}
C {lab_pin.sym} 340 750 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 780 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {entry pull-up, equal to A} 280 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=MNB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 750 0 0 {name=l81 sig_type=std_logic lab=chout}
C {lab_pin.sym} 620 780 0 0 {name=l82 sig_type=std_logic lab=a}
C {lab_pin.sym} 660 810 0 0 {name=l83 sig_type=std_logic lab=nb}
C {lab_pin.sym} 660 780 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {chain input on the top device as in A} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MNB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 750 0 0 {name=l85 sig_type=std_logic lab=nb}
C {lab_pin.sym} 940 780 0 0 {name=l86 sig_type=std_logic lab=e}
C {lab_pin.sym} 980 810 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 780 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {entry pull-down, on while the entry is idle} 920 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 780 0 0 {name=MPX
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 810 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 780 0 0 {name=l90 sig_type=std_logic lab=a}
C {lab_pin.sym} 1300 750 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 780 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {copy of the freeze latch data gate, balances A and B loads} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MNX
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 750 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 780 0 0 {name=l94 sig_type=std_logic lab=a}
C {lab_pin.sym} 1620 810 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 780 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {copy of the freeze latch data gate, balances A and B loads} 1560 830 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=cki}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ckib}
C {ipin.sym} -300 80 0 0 {name=p3 lab=sel}
C {ipin.sym} -300 120 0 0 {name=p4 lab=chin}
C {opin.sym} -300 160 0 0 {name=p5 lab=chout}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
