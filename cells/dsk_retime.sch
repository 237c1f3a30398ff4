v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=early_in}
C {ipin.sym} -400 80 0 0 {name=p3 lab=late_in}
C {opin.sym} -400 120 0 0 {name=p4 lab=early}
C {opin.sym} -400 160 0 0 {name=p5 lab=late}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNK1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {shared clock inverter} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPK1
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {shared clock inverter} 490 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNK2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {shared second clock phase} 910 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPK2
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {shared second clock phase} 1330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNET1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=Em1}
C {lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=early_in}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {master input gate, open while clock is low} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MPET1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 250 0 0 {name=l21 sig_type=std_logic lab=Em1}
C {lab_pin.sym} 400 220 0 1 {name=l22 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 440 190 0 0 {name=l23 sig_type=std_logic lab=early_in}
C {lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {master input gate, open while clock is low} 490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=MNEI1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 190 0 0 {name=l25 sig_type=std_logic lab=Em2}
C {lab_pin.sym} 820 220 0 1 {name=l26 sig_type=std_logic lab=Em1}
C {lab_pin.sym} 860 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {master inverter} 910 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=MPEI1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 250 0 0 {name=l29 sig_type=std_logic lab=Em2}
C {lab_pin.sym} 1240 220 0 1 {name=l30 sig_type=std_logic lab=Em1}
C {lab_pin.sym} 1280 190 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {master inverter, p about 2x n} 1330 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNEF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=Em3}
C {lab_pin.sym} -20 440 0 1 {name=l34 sig_type=std_logic lab=Em2}
C {lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {weak keeper, overridden by input gate} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MPEF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 470 0 0 {name=l37 sig_type=std_logic lab=Em3}
C {lab_pin.sym} 400 440 0 1 {name=l38 sig_type=std_logic lab=Em2}
C {lab_pin.sym} 440 410 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 440 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {weak keeper, overridden by input gate} 490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MNET2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 410 0 0 {name=l41 sig_type=std_logic lab=Em1}
C {lab_pin.sym} 820 440 0 1 {name=l42 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 860 470 0 0 {name=l43 sig_type=std_logic lab=Em3}
C {lab_pin.sym} 860 440 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {keeper gate, closes master while clock is high} 910 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 440 0 0 {name=MPET2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 470 0 0 {name=l45 sig_type=std_logic lab=Em1}
C {lab_pin.sym} 1240 440 0 1 {name=l46 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1280 410 0 0 {name=l47 sig_type=std_logic lab=Em3}
C {lab_pin.sym} 1280 440 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {keeper gate, closes master while clock is high} 1330 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNET3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=Es1}
C {lab_pin.sym} -20 660 0 1 {name=l50 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=Em2}
C {lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {slave input gate, open while clock is high} 70 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 660 0 0 {name=MPET3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 690 0 0 {name=l53 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 400 660 0 1 {name=l54 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 440 630 0 0 {name=l55 sig_type=std_logic lab=Em2}
C {lab_pin.sym} 440 660 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {slave input gate, open while clock is high} 490 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=MNEI2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 630 0 0 {name=l57 sig_type=std_logic lab=Es2}
C {lab_pin.sym} 820 660 0 1 {name=l58 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 860 690 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 660 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {slave inverter} 910 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=MPEI2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 690 0 0 {name=l61 sig_type=std_logic lab=Es2}
C {lab_pin.sym} 1240 660 0 1 {name=l62 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 1280 630 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 660 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {slave inverter, p about 2x n} 1330 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MNEF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 850 0 0 {name=l65 sig_type=std_logic lab=Es3}
C {lab_pin.sym} -20 880 0 1 {name=l66 sig_type=std_logic lab=Es2}
C {lab_pin.sym} 20 910 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {weak keeper} 70 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=MPEF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 910 0 0 {name=l69 sig_type=std_logic lab=Es3}
C {lab_pin.sym} 400 880 0 1 {name=l70 sig_type=std_logic lab=Es2}
C {lab_pin.sym} 440 850 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 880 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {weak keeper} 490 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=MNET4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 850 0 0 {name=l73 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 820 880 0 1 {name=l74 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 910 0 0 {name=l75 sig_type=std_logic lab=Es3}
C {lab_pin.sym} 860 880 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {keeper gate, closes slave while clock is low} 910 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 880 0 0 {name=MPET4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 910 0 0 {name=l77 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 1240 880 0 1 {name=l78 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1280 850 0 0 {name=l79 sig_type=std_logic lab=Es3}
C {lab_pin.sym} 1280 880 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {keeper gate, closes slave while clock is low} 1330 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNEO
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 0 {name=l81 sig_type=std_logic lab=early}
C {lab_pin.sym} -20 1100 0 1 {name=l82 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 20 1130 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {output driver, isolates the slave node} 70 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=MPEO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1130 0 0 {name=l85 sig_type=std_logic lab=early}
C {lab_pin.sym} 400 1100 0 1 {name=l86 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 440 1070 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1100 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {output driver, rise matched to fall} 490 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=MNLT1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1070 0 0 {name=l89 sig_type=std_logic lab=Lm1}
C {lab_pin.sym} 820 1100 0 1 {name=l90 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 1130 0 0 {name=l91 sig_type=std_logic lab=late_in}
C {lab_pin.sym} 860 1100 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {master input gate, open while clock is low} 910 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1100 0 0 {name=MPLT1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1130 0 0 {name=l93 sig_type=std_logic lab=Lm1}
C {lab_pin.sym} 1240 1100 0 1 {name=l94 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1280 1070 0 0 {name=l95 sig_type=std_logic lab=late_in}
C {lab_pin.sym} 1280 1100 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {master input gate, open while clock is low} 1330 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNLI1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1290 0 0 {name=l97 sig_type=std_logic lab=Lm2}
C {lab_pin.sym} -20 1320 0 1 {name=l98 sig_type=std_logic lab=Lm1}
C {lab_pin.sym} 20 1350 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1320 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {master inverter} 70 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1320 0 0 {name=MPLI1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1350 0 0 {name=l101 sig_type=std_logic lab=Lm2}
C {lab_pin.sym} 400 1320 0 1 {name=l102 sig_type=std_logic lab=Lm1}
C {lab_pin.sym} 440 1290 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1320 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {master inverter, p about 2x n} 490 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1320 0 0 {name=MNLF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1290 0 0 {name=l105 sig_type=std_logic lab=Lm3}
C {lab_pin.sym} 820 1320 0 1 {name=l106 sig_type=std_logic lab=Lm2}
C {lab_pin.sym} 860 1350 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1320 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {weak keeper, overridden by input gate} 910 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1320 0 0 {name=MPLF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1350 0 0 {name=l109 sig_type=std_logic lab=Lm3}
C {lab_pin.sym} 1240 1320 0 1 {name=l110 sig_type=std_logic lab=Lm2}
C {lab_pin.sym} 1280 1290 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1320 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {weak keeper, overridden by input gate} 1330 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MNLT2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1510 0 0 {name=l113 sig_type=std_logic lab=Lm1}
C {lab_pin.sym} -20 1540 0 1 {name=l114 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 1570 0 0 {name=l115 sig_type=std_logic lab=Lm3}
C {lab_pin.sym} 20 1540 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {keeper gate, closes master while clock is high} 70 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1540 0 0 {name=MPLT2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1570 0 0 {name=l117 sig_type=std_logic lab=Lm1}
C {lab_pin.sym} 400 1540 0 1 {name=l118 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 440 1510 0 0 {name=l119 sig_type=std_logic lab=Lm3}
C {lab_pin.sym} 440 1540 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {keeper gate, closes master while clock is high} 490 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1540 0 0 {name=MNLT3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1510 0 0 {name=l121 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 820 1540 0 1 {name=l122 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 860 1570 0 0 {name=l123 sig_type=std_logic lab=Lm2}
C {lab_pin.sym} 860 1540 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {slave input gate, open while clock is high} 910 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1540 0 0 {name=MPLT3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1570 0 0 {name=l125 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 1240 1540 0 1 {name=l126 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1280 1510 0 0 {name=l127 sig_type=std_logic lab=Lm2}
C {lab_pin.sym} 1280 1540 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {slave input gate, open while clock is high} 1330 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MNLI2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1730 0 0 {name=l129 sig_type=std_logic lab=Ls2}
C {lab_pin.sym} -20 1760 0 1 {name=l130 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 20 1790 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1760 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {slave inverter} 70 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1760 0 0 {name=MPLI2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1790 0 0 {name=l133 sig_type=std_logic lab=Ls2}
C {lab_pin.sym} 400 1760 0 1 {name=l134 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 440 1730 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1760 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {slave inverter, p about 2x n} 490 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1760 0 0 {name=MNLF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1730 0 0 {name=l137 sig_type=std_logic lab=Ls3}
C {lab_pin.sym} 820 1760 0 1 {name=l138 sig_type=std_logic lab=Ls2}
C {lab_pin.sym} 860 1790 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1760 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {weak keeper} 910 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1760 0 0 {name=MPLF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1790 0 0 {name=l141 sig_type=std_logic lab=Ls3}
C {lab_pin.sym} 1240 1760 0 1 {name=l142 sig_type=std_logic lab=Ls2}
C {lab_pin.sym} 1280 1730 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1760 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {weak keeper} 1330 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MNLT4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1950 0 0 {name=l145 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} -20 1980 0 1 {name=l146 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 2010 0 0 {name=l147 sig_type=std_logic lab=Ls3}
C {lab_pin.sym} 20 1980 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {keeper gate, closes slave while clock is low} 70 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1980 0 0 {name=MPLT4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 2010 0 0 {name=l149 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 400 1980 0 1 {name=l150 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 440 1950 0 0 {name=l151 sig_type=std_logic lab=Ls3}
C {lab_pin.sym} 440 1980 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {keeper gate, closes slave while clock is low} 490 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1980 0 0 {name=MNLO
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1950 0 0 {name=l153 sig_type=std_logic lab=late}
C {lab_pin.sym} 820 1980 0 1 {name=l154 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 860 2010 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1980 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {output driver, isolates the slave node} 910 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1980 0 0 {name=MPLO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2010 0 0 {name=l157 sig_type=std_logic lab=late}
C {lab_pin.sym} 1240 1980 0 1 {name=l158 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 1280 1950 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1980 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {output driver, rise matched to fall} 1330 1920 0 0 0.2 0.2 {}
