v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {opin.sym} -400 80 0 0 {name=p3 lab=early}
C {opin.sym} -400 120 0 0 {name=p4 lab=late}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNAr
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=nr}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {ref input, one gate load like fb's} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPAr
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=nr}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {ref input, p 2.5x n} 490 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNAf
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=nf}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=fb}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {fb input, equal to the ref input} 910 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPAf
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {fb input, p 2.5x n} 1330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNBrE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=aE}
C {lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {drive close to a fine-section inverter} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MPBrE
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 250 0 0 {name=l21 sig_type=std_logic lab=aE}
C {lab_pin.sym} 400 220 0 1 {name=l22 sig_type=std_logic lab=nr}
C {lab_pin.sym} 440 190 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {drive close to a fine-section inverter} 490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=MNSrE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 190 0 0 {name=l25 sig_type=std_logic lab=aE}
C {lab_pin.sym} 820 220 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 250 0 0 {name=l27 sig_type=std_logic lab=urE}
C {lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {unit load switch, off: matches the loaded path} 910 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MNLrE
l=0.5u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 190 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 220 0 1 {name=l30 sig_type=std_logic lab=urE}
C {lab_pin.sym} 1280 250 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {unit MOS load, sized for a window of two fine steps} 1330 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNBfE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=bE}
C {lab_pin.sym} -20 440 0 1 {name=l34 sig_type=std_logic lab=nf}
C {lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {drive close to a fine-section inverter} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MPBfE
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 470 0 0 {name=l37 sig_type=std_logic lab=bE}
C {lab_pin.sym} 400 440 0 1 {name=l38 sig_type=std_logic lab=nf}
C {lab_pin.sym} 440 410 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 440 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {drive close to a fine-section inverter} 490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MNSfE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 410 0 0 {name=l41 sig_type=std_logic lab=bE}
C {lab_pin.sym} 820 440 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 470 0 0 {name=l43 sig_type=std_logic lab=ufE}
C {lab_pin.sym} 860 440 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {unit load switch, on: this path is one fine step late} 910 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MNLfE
l=0.5u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 410 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 440 0 1 {name=l46 sig_type=std_logic lab=ufE}
C {lab_pin.sym} 1280 470 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 440 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {unit MOS load, sized for a window of two fine steps} 1330 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNBrL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=aL}
C {lab_pin.sym} -20 660 0 1 {name=l50 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {drive close to a fine-section inverter} 70 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 660 0 0 {name=MPBrL
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 690 0 0 {name=l53 sig_type=std_logic lab=aL}
C {lab_pin.sym} 400 660 0 1 {name=l54 sig_type=std_logic lab=nr}
C {lab_pin.sym} 440 630 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 660 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {drive close to a fine-section inverter} 490 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=MNSrL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 630 0 0 {name=l57 sig_type=std_logic lab=aL}
C {lab_pin.sym} 820 660 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 690 0 0 {name=l59 sig_type=std_logic lab=urL}
C {lab_pin.sym} 860 660 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {unit load switch, on: this path is one fine step late} 910 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=MNLrL
l=0.5u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 630 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 660 0 1 {name=l62 sig_type=std_logic lab=urL}
C {lab_pin.sym} 1280 690 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 660 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {unit MOS load, sized for a window of two fine steps} 1330 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MNBfL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 850 0 0 {name=l65 sig_type=std_logic lab=bL}
C {lab_pin.sym} -20 880 0 1 {name=l66 sig_type=std_logic lab=nf}
C {lab_pin.sym} 20 910 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {drive close to a fine-section inverter} 70 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=MPBfL
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 910 0 0 {name=l69 sig_type=std_logic lab=bL}
C {lab_pin.sym} 400 880 0 1 {name=l70 sig_type=std_logic lab=nf}
C {lab_pin.sym} 440 850 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 880 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {drive close to a fine-section inverter} 490 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=MNSfL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 850 0 0 {name=l73 sig_type=std_logic lab=bL}
C {lab_pin.sym} 820 880 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 910 0 0 {name=l75 sig_type=std_logic lab=ufL}
C {lab_pin.sym} 860 880 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {unit load switch, off: matches the loaded path} 910 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 880 0 0 {name=MNLfL
l=0.5u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 850 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 880 0 1 {name=l78 sig_type=std_logic lab=ufL}
C {lab_pin.sym} 1280 910 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 880 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {unit MOS load, sized for a window of two fine steps} 1330 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNA1E
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 0 {name=l81 sig_type=std_logic lab=oaE}
C {lab_pin.sym} -20 1100 0 1 {name=l82 sig_type=std_logic lab=aE}
C {lab_pin.sym} 20 1130 0 0 {name=l83 sig_type=std_logic lab=saE}
C {lab_pin.sym} 20 1100 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {arbiter NAND, both halves equal} 70 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=MNA2E
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1070 0 0 {name=l85 sig_type=std_logic lab=saE}
C {lab_pin.sym} 400 1100 0 1 {name=l86 sig_type=std_logic lab=obE}
C {lab_pin.sym} 440 1130 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1100 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {arbiter NAND, both halves equal} 490 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1100 0 0 {name=MPA1E
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1130 0 0 {name=l89 sig_type=std_logic lab=oaE}
C {lab_pin.sym} 820 1100 0 1 {name=l90 sig_type=std_logic lab=aE}
C {lab_pin.sym} 860 1070 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1100 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {arbiter NAND, both halves equal} 910 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1100 0 0 {name=MPA2E
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1130 0 0 {name=l93 sig_type=std_logic lab=oaE}
C {lab_pin.sym} 1240 1100 0 1 {name=l94 sig_type=std_logic lab=obE}
C {lab_pin.sym} 1280 1070 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1100 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {arbiter NAND, both halves equal} 1330 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNB1E
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1290 0 0 {name=l97 sig_type=std_logic lab=obE}
C {lab_pin.sym} -20 1320 0 1 {name=l98 sig_type=std_logic lab=bE}
C {lab_pin.sym} 20 1350 0 0 {name=l99 sig_type=std_logic lab=sbE}
C {lab_pin.sym} 20 1320 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {arbiter NAND, both halves equal} 70 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1320 0 0 {name=MNB2E
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1290 0 0 {name=l101 sig_type=std_logic lab=sbE}
C {lab_pin.sym} 400 1320 0 1 {name=l102 sig_type=std_logic lab=oaE}
C {lab_pin.sym} 440 1350 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1320 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {arbiter NAND, both halves equal} 490 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1320 0 0 {name=MPB1E
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1350 0 0 {name=l105 sig_type=std_logic lab=obE}
C {lab_pin.sym} 820 1320 0 1 {name=l106 sig_type=std_logic lab=bE}
C {lab_pin.sym} 860 1290 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1320 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {arbiter NAND, both halves equal} 910 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1320 0 0 {name=MPB2E
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1350 0 0 {name=l109 sig_type=std_logic lab=obE}
C {lab_pin.sym} 1240 1320 0 1 {name=l110 sig_type=std_logic lab=oaE}
C {lab_pin.sym} 1280 1290 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1320 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {arbiter NAND, both halves equal} 1330 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MNQaE
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1510 0 0 {name=l113 sig_type=std_logic lab=qaE}
C {lab_pin.sym} -20 1540 0 1 {name=l114 sig_type=std_logic lab=oaE}
C {lab_pin.sym} 20 1570 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1540 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {equal load on both arbiter outputs} 70 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1540 0 0 {name=MPQaE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1570 0 0 {name=l117 sig_type=std_logic lab=qaE}
C {lab_pin.sym} 400 1540 0 1 {name=l118 sig_type=std_logic lab=oaE}
C {lab_pin.sym} 440 1510 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1540 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {equal load on both arbiter outputs} 490 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1540 0 0 {name=MNQbE
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1510 0 0 {name=l121 sig_type=std_logic lab=qbE}
C {lab_pin.sym} 820 1540 0 1 {name=l122 sig_type=std_logic lab=obE}
C {lab_pin.sym} 860 1570 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1540 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {equal load on both arbiter outputs} 910 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1540 0 0 {name=MPQbE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1570 0 0 {name=l125 sig_type=std_logic lab=qbE}
C {lab_pin.sym} 1240 1540 0 1 {name=l126 sig_type=std_logic lab=obE}
C {lab_pin.sym} 1280 1510 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1540 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {equal load on both arbiter outputs} 1330 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MNA1L
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1730 0 0 {name=l129 sig_type=std_logic lab=oaL}
C {lab_pin.sym} -20 1760 0 1 {name=l130 sig_type=std_logic lab=aL}
C {lab_pin.sym} 20 1790 0 0 {name=l131 sig_type=std_logic lab=saL}
C {lab_pin.sym} 20 1760 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {arbiter NAND, both halves equal} 70 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1760 0 0 {name=MNA2L
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1730 0 0 {name=l133 sig_type=std_logic lab=saL}
C {lab_pin.sym} 400 1760 0 1 {name=l134 sig_type=std_logic lab=obL}
C {lab_pin.sym} 440 1790 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1760 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {arbiter NAND, both halves equal} 490 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1760 0 0 {name=MPA1L
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1790 0 0 {name=l137 sig_type=std_logic lab=oaL}
C {lab_pin.sym} 820 1760 0 1 {name=l138 sig_type=std_logic lab=aL}
C {lab_pin.sym} 860 1730 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1760 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {arbiter NAND, both halves equal} 910 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1760 0 0 {name=MPA2L
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1790 0 0 {name=l141 sig_type=std_logic lab=oaL}
C {lab_pin.sym} 1240 1760 0 1 {name=l142 sig_type=std_logic lab=obL}
C {lab_pin.sym} 1280 1730 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1760 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {arbiter NAND, both halves equal} 1330 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MNB1L
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1950 0 0 {name=l145 sig_type=std_logic lab=obL}
C {lab_pin.sym} -20 1980 0 1 {name=l146 sig_type=std_logic lab=bL}
C {lab_pin.sym} 20 2010 0 0 {name=l147 sig_type=std_logic lab=sbL}
C {lab_pin.sym} 20 1980 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {arbiter NAND, both halves equal} 70 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1980 0 0 {name=MNB2L
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1950 0 0 {name=l149 sig_type=std_logic lab=sbL}
C {lab_pin.sym} 400 1980 0 1 {name=l150 sig_type=std_logic lab=oaL}
C {lab_pin.sym} 440 2010 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1980 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {arbiter NAND, both halves equal} 490 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1980 0 0 {name=MPB1L
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 2010 0 0 {name=l153 sig_type=std_logic lab=obL}
C {lab_pin.sym} 820 1980 0 1 {name=l154 sig_type=std_logic lab=bL}
C {lab_pin.sym} 860 1950 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1980 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {arbiter NAND, both halves equal} 910 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1980 0 0 {name=MPB2L
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2010 0 0 {name=l157 sig_type=std_logic lab=obL}
C {lab_pin.sym} 1240 1980 0 1 {name=l158 sig_type=std_logic lab=oaL}
C {lab_pin.sym} 1280 1950 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1980 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {arbiter NAND, both halves equal} 1330 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNQaL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2170 0 0 {name=l161 sig_type=std_logic lab=qaL}
C {lab_pin.sym} -20 2200 0 1 {name=l162 sig_type=std_logic lab=oaL}
C {lab_pin.sym} 20 2230 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {equal load on both arbiter outputs} 70 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2200 0 0 {name=MPQaL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 2230 0 0 {name=l165 sig_type=std_logic lab=qaL}
C {lab_pin.sym} 400 2200 0 1 {name=l166 sig_type=std_logic lab=oaL}
C {lab_pin.sym} 440 2170 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 2200 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {equal load on both arbiter outputs} 490 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2200 0 0 {name=MNQbL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2170 0 0 {name=l169 sig_type=std_logic lab=qbL}
C {lab_pin.sym} 820 2200 0 1 {name=l170 sig_type=std_logic lab=obL}
C {lab_pin.sym} 860 2230 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 2200 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {equal load on both arbiter outputs} 910 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2200 0 0 {name=MPQbL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2230 0 0 {name=l173 sig_type=std_logic lab=qbL}
C {lab_pin.sym} 1240 2200 0 1 {name=l174 sig_type=std_logic lab=obL}
C {lab_pin.sym} 1280 2170 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 2200 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {equal load on both arbiter outputs} 1330 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2420 0 0 {name=MND1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2390 0 0 {name=l177 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 2420 0 1 {name=l178 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 2450 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2420 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {delay, sample after the arbiters settle} 70 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2420 0 0 {name=MPD1
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 2450 0 0 {name=l181 sig_type=std_logic lab=d1}
C {lab_pin.sym} 400 2420 0 1 {name=l182 sig_type=std_logic lab=nr}
C {lab_pin.sym} 440 2390 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 2420 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {delay stage} 490 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2420 0 0 {name=MND1f
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2390 0 0 {name=l185 sig_type=std_logic lab=d1f}
C {lab_pin.sym} 820 2420 0 1 {name=l186 sig_type=std_logic lab=nf}
C {lab_pin.sym} 860 2450 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 2420 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {dummy, equal to the delay input on nr} 910 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2420 0 0 {name=MPD1f
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2450 0 0 {name=l189 sig_type=std_logic lab=d1f}
C {lab_pin.sym} 1240 2420 0 1 {name=l190 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1280 2390 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 2420 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {dummy, equal to the delay input on nr} 1330 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MND2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2610 0 0 {name=l193 sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 2640 0 1 {name=l194 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 2670 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2640 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {delay stage} 70 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2640 0 0 {name=MPD2
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 2670 0 0 {name=l197 sig_type=std_logic lab=d2}
C {lab_pin.sym} 400 2640 0 1 {name=l198 sig_type=std_logic lab=d1}
C {lab_pin.sym} 440 2610 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 2640 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {delay stage} 490 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2640 0 0 {name=MND3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2610 0 0 {name=l201 sig_type=std_logic lab=d3}
C {lab_pin.sym} 820 2640 0 1 {name=l202 sig_type=std_logic lab=d2}
C {lab_pin.sym} 860 2670 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 2640 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {delay stage} 910 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2640 0 0 {name=MPD3
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2670 0 0 {name=l205 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1240 2640 0 1 {name=l206 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1280 2610 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 2640 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {delay stage} 1330 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MND4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2830 0 0 {name=l209 sig_type=std_logic lab=d4}
C {lab_pin.sym} -20 2860 0 1 {name=l210 sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 2890 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2860 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {delay stage} 70 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2860 0 0 {name=MPD4
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 2890 0 0 {name=l213 sig_type=std_logic lab=d4}
C {lab_pin.sym} 400 2860 0 1 {name=l214 sig_type=std_logic lab=d3}
C {lab_pin.sym} 440 2830 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 2860 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {delay stage} 490 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2860 0 0 {name=MND5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2830 0 0 {name=l217 sig_type=std_logic lab=d5}
C {lab_pin.sym} 820 2860 0 1 {name=l218 sig_type=std_logic lab=d4}
C {lab_pin.sym} 860 2890 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 2860 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {delay stage} 910 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2860 0 0 {name=MPD5
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2890 0 0 {name=l221 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1240 2860 0 1 {name=l222 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1280 2830 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 2860 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {delay stage} 1330 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3080 0 0 {name=MNK1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3050 0 0 {name=l225 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 3080 0 1 {name=l226 sig_type=std_logic lab=d5}
C {lab_pin.sym} 20 3110 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3080 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {shared clock inverter} 70 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3080 0 0 {name=MPK1
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 3110 0 0 {name=l229 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 400 3080 0 1 {name=l230 sig_type=std_logic lab=d5}
C {lab_pin.sym} 440 3050 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 3080 0 0 {name=l232 sig_type=std_logic lab=VDD}
T {shared clock inverter} 490 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3080 0 0 {name=MNK2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 3050 0 0 {name=l233 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 820 3080 0 1 {name=l234 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 3110 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 3080 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {shared second clock phase} 910 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3080 0 0 {name=MPK2
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 3110 0 0 {name=l237 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1240 3080 0 1 {name=l238 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1280 3050 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 3080 0 0 {name=l240 sig_type=std_logic lab=VDD}
T {shared second clock phase} 1330 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MNET1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3270 0 0 {name=l241 sig_type=std_logic lab=Em1}
C {lab_pin.sym} -20 3300 0 1 {name=l242 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 3330 0 0 {name=l243 sig_type=std_logic lab=qbE}
C {lab_pin.sym} 20 3300 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {master input gate, open while clock is low} 70 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3300 0 0 {name=MPET1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 3330 0 0 {name=l245 sig_type=std_logic lab=Em1}
C {lab_pin.sym} 400 3300 0 1 {name=l246 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 440 3270 0 0 {name=l247 sig_type=std_logic lab=qbE}
C {lab_pin.sym} 440 3300 0 0 {name=l248 sig_type=std_logic lab=VDD}
T {master input gate, open while clock is low} 490 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3300 0 0 {name=MNEI1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 3270 0 0 {name=l249 sig_type=std_logic lab=Em2}
C {lab_pin.sym} 820 3300 0 1 {name=l250 sig_type=std_logic lab=Em1}
C {lab_pin.sym} 860 3330 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 3300 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {master inverter} 910 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3300 0 0 {name=MPEI1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 3330 0 0 {name=l253 sig_type=std_logic lab=Em2}
C {lab_pin.sym} 1240 3300 0 1 {name=l254 sig_type=std_logic lab=Em1}
C {lab_pin.sym} 1280 3270 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 3300 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {master inverter, p about 2x n} 1330 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3520 0 0 {name=MNEF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3490 0 0 {name=l257 sig_type=std_logic lab=Em3}
C {lab_pin.sym} -20 3520 0 1 {name=l258 sig_type=std_logic lab=Em2}
C {lab_pin.sym} 20 3550 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3520 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {weak keeper, overridden by input gate} 70 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3520 0 0 {name=MPEF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 3550 0 0 {name=l261 sig_type=std_logic lab=Em3}
C {lab_pin.sym} 400 3520 0 1 {name=l262 sig_type=std_logic lab=Em2}
C {lab_pin.sym} 440 3490 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 3520 0 0 {name=l264 sig_type=std_logic lab=VDD}
T {weak keeper, overridden by input gate} 490 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3520 0 0 {name=MNET2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 3490 0 0 {name=l265 sig_type=std_logic lab=Em1}
C {lab_pin.sym} 820 3520 0 1 {name=l266 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 860 3550 0 0 {name=l267 sig_type=std_logic lab=Em3}
C {lab_pin.sym} 860 3520 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {keeper gate, closes master while clock is high} 910 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3520 0 0 {name=MPET2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 3550 0 0 {name=l269 sig_type=std_logic lab=Em1}
C {lab_pin.sym} 1240 3520 0 1 {name=l270 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1280 3490 0 0 {name=l271 sig_type=std_logic lab=Em3}
C {lab_pin.sym} 1280 3520 0 0 {name=l272 sig_type=std_logic lab=VDD}
T {keeper gate, closes master while clock is high} 1330 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3740 0 0 {name=MNET3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3710 0 0 {name=l273 sig_type=std_logic lab=Es1}
C {lab_pin.sym} -20 3740 0 1 {name=l274 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 3770 0 0 {name=l275 sig_type=std_logic lab=Em2}
C {lab_pin.sym} 20 3740 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {slave input gate, open while clock is high} 70 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3740 0 0 {name=MPET3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 3770 0 0 {name=l277 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 400 3740 0 1 {name=l278 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 440 3710 0 0 {name=l279 sig_type=std_logic lab=Em2}
C {lab_pin.sym} 440 3740 0 0 {name=l280 sig_type=std_logic lab=VDD}
T {slave input gate, open while clock is high} 490 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3740 0 0 {name=MNEI2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 3710 0 0 {name=l281 sig_type=std_logic lab=Es2}
C {lab_pin.sym} 820 3740 0 1 {name=l282 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 860 3770 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 3740 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {slave inverter} 910 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3740 0 0 {name=MPEI2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 3770 0 0 {name=l285 sig_type=std_logic lab=Es2}
C {lab_pin.sym} 1240 3740 0 1 {name=l286 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 1280 3710 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 3740 0 0 {name=l288 sig_type=std_logic lab=VDD}
T {slave inverter, p about 2x n} 1330 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3960 0 0 {name=MNEF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3930 0 0 {name=l289 sig_type=std_logic lab=Es3}
C {lab_pin.sym} -20 3960 0 1 {name=l290 sig_type=std_logic lab=Es2}
C {lab_pin.sym} 20 3990 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3960 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {weak keeper} 70 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3960 0 0 {name=MPEF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 3990 0 0 {name=l293 sig_type=std_logic lab=Es3}
C {lab_pin.sym} 400 3960 0 1 {name=l294 sig_type=std_logic lab=Es2}
C {lab_pin.sym} 440 3930 0 0 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 3960 0 0 {name=l296 sig_type=std_logic lab=VDD}
T {weak keeper} 490 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3960 0 0 {name=MNET4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 3930 0 0 {name=l297 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 820 3960 0 1 {name=l298 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 3990 0 0 {name=l299 sig_type=std_logic lab=Es3}
C {lab_pin.sym} 860 3960 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {keeper gate, closes slave while clock is low} 910 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3960 0 0 {name=MPET4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 3990 0 0 {name=l301 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 1240 3960 0 1 {name=l302 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1280 3930 0 0 {name=l303 sig_type=std_logic lab=Es3}
C {lab_pin.sym} 1280 3960 0 0 {name=l304 sig_type=std_logic lab=VDD}
T {keeper gate, closes slave while clock is low} 1330 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4180 0 0 {name=MNEO
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 4150 0 0 {name=l305 sig_type=std_logic lab=early}
C {lab_pin.sym} -20 4180 0 1 {name=l306 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 20 4210 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4180 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {output driver, isolates the slave node} 70 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4180 0 0 {name=MPEO
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 4210 0 0 {name=l309 sig_type=std_logic lab=early}
C {lab_pin.sym} 400 4180 0 1 {name=l310 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 440 4150 0 0 {name=l311 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 4180 0 0 {name=l312 sig_type=std_logic lab=VDD}
T {output driver, rise matched to fall} 490 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4180 0 0 {name=MNLT1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 4150 0 0 {name=l313 sig_type=std_logic lab=Lm1}
C {lab_pin.sym} 820 4180 0 1 {name=l314 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 4210 0 0 {name=l315 sig_type=std_logic lab=qaL}
C {lab_pin.sym} 860 4180 0 0 {name=l316 sig_type=std_logic lab=VSS}
T {master input gate, open while clock is low} 910 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4180 0 0 {name=MPLT1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 4210 0 0 {name=l317 sig_type=std_logic lab=Lm1}
C {lab_pin.sym} 1240 4180 0 1 {name=l318 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1280 4150 0 0 {name=l319 sig_type=std_logic lab=qaL}
C {lab_pin.sym} 1280 4180 0 0 {name=l320 sig_type=std_logic lab=VDD}
T {master input gate, open while clock is low} 1330 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4400 0 0 {name=MNLI1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 4370 0 0 {name=l321 sig_type=std_logic lab=Lm2}
C {lab_pin.sym} -20 4400 0 1 {name=l322 sig_type=std_logic lab=Lm1}
C {lab_pin.sym} 20 4430 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4400 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {master inverter} 70 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4400 0 0 {name=MPLI1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 4430 0 0 {name=l325 sig_type=std_logic lab=Lm2}
C {lab_pin.sym} 400 4400 0 1 {name=l326 sig_type=std_logic lab=Lm1}
C {lab_pin.sym} 440 4370 0 0 {name=l327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 4400 0 0 {name=l328 sig_type=std_logic lab=VDD}
T {master inverter, p about 2x n} 490 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4400 0 0 {name=MNLF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 4370 0 0 {name=l329 sig_type=std_logic lab=Lm3}
C {lab_pin.sym} 820 4400 0 1 {name=l330 sig_type=std_logic lab=Lm2}
C {lab_pin.sym} 860 4430 0 0 {name=l331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 4400 0 0 {name=l332 sig_type=std_logic lab=VSS}
T {weak keeper, overridden by input gate} 910 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4400 0 0 {name=MPLF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 4430 0 0 {name=l333 sig_type=std_logic lab=Lm3}
C {lab_pin.sym} 1240 4400 0 1 {name=l334 sig_type=std_logic lab=Lm2}
C {lab_pin.sym} 1280 4370 0 0 {name=l335 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 4400 0 0 {name=l336 sig_type=std_logic lab=VDD}
T {weak keeper, overridden by input gate} 1330 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4620 0 0 {name=MNLT2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 4590 0 0 {name=l337 sig_type=std_logic lab=Lm1}
C {lab_pin.sym} -20 4620 0 1 {name=l338 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 4650 0 0 {name=l339 sig_type=std_logic lab=Lm3}
C {lab_pin.sym} 20 4620 0 0 {name=l340 sig_type=std_logic lab=VSS}
T {keeper gate, closes master while clock is high} 70 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4620 0 0 {name=MPLT2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 4650 0 0 {name=l341 sig_type=std_logic lab=Lm1}
C {lab_pin.sym} 400 4620 0 1 {name=l342 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 440 4590 0 0 {name=l343 sig_type=std_logic lab=Lm3}
C {lab_pin.sym} 440 4620 0 0 {name=l344 sig_type=std_logic lab=VDD}
T {keeper gate, closes master while clock is high} 490 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4620 0 0 {name=MNLT3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 4590 0 0 {name=l345 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 820 4620 0 1 {name=l346 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 860 4650 0 0 {name=l347 sig_type=std_logic lab=Lm2}
C {lab_pin.sym} 860 4620 0 0 {name=l348 sig_type=std_logic lab=VSS}
T {slave input gate, open while clock is high} 910 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4620 0 0 {name=MPLT3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 4650 0 0 {name=l349 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 1240 4620 0 1 {name=l350 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1280 4590 0 0 {name=l351 sig_type=std_logic lab=Lm2}
C {lab_pin.sym} 1280 4620 0 0 {name=l352 sig_type=std_logic lab=VDD}
T {slave input gate, open while clock is high} 1330 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4840 0 0 {name=MNLI2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 4810 0 0 {name=l353 sig_type=std_logic lab=Ls2}
C {lab_pin.sym} -20 4840 0 1 {name=l354 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 20 4870 0 0 {name=l355 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4840 0 0 {name=l356 sig_type=std_logic lab=VSS}
T {slave inverter} 70 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4840 0 0 {name=MPLI2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 4870 0 0 {name=l357 sig_type=std_logic lab=Ls2}
C {lab_pin.sym} 400 4840 0 1 {name=l358 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 440 4810 0 0 {name=l359 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 4840 0 0 {name=l360 sig_type=std_logic lab=VDD}
T {slave inverter, p about 2x n} 490 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4840 0 0 {name=MNLF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 4810 0 0 {name=l361 sig_type=std_logic lab=Ls3}
C {lab_pin.sym} 820 4840 0 1 {name=l362 sig_type=std_logic lab=Ls2}
C {lab_pin.sym} 860 4870 0 0 {name=l363 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 4840 0 0 {name=l364 sig_type=std_logic lab=VSS}
T {weak keeper} 910 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4840 0 0 {name=MPLF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 4870 0 0 {name=l365 sig_type=std_logic lab=Ls3}
C {lab_pin.sym} 1240 4840 0 1 {name=l366 sig_type=std_logic lab=Ls2}
C {lab_pin.sym} 1280 4810 0 0 {name=l367 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 4840 0 0 {name=l368 sig_type=std_logic lab=VDD}
T {weak keeper} 1330 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5060 0 0 {name=MNLT4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 5030 0 0 {name=l369 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} -20 5060 0 1 {name=l370 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 5090 0 0 {name=l371 sig_type=std_logic lab=Ls3}
C {lab_pin.sym} 20 5060 0 0 {name=l372 sig_type=std_logic lab=VSS}
T {keeper gate, closes slave while clock is low} 70 5000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5060 0 0 {name=MPLT4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 5090 0 0 {name=l373 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 400 5060 0 1 {name=l374 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 440 5030 0 0 {name=l375 sig_type=std_logic lab=Ls3}
C {lab_pin.sym} 440 5060 0 0 {name=l376 sig_type=std_logic lab=VDD}
T {keeper gate, closes slave while clock is low} 490 5000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5060 0 0 {name=MNLO
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 5030 0 0 {name=l377 sig_type=std_logic lab=late}
C {lab_pin.sym} 820 5060 0 1 {name=l378 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 860 5090 0 0 {name=l379 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 5060 0 0 {name=l380 sig_type=std_logic lab=VSS}
T {output driver, isolates the slave node} 910 5000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 5060 0 0 {name=MPLO
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 5090 0 0 {name=l381 sig_type=std_logic lab=late}
C {lab_pin.sym} 1240 5060 0 1 {name=l382 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 1280 5030 0 0 {name=l383 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 5060 0 0 {name=l384 sig_type=std_logic lab=VDD}
T {output driver, rise matched to fall} 1330 5000 0 0 0.2 0.2 {}
