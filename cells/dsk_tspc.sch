v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=d}
C {opin.sym} -400 80 0 0 {name=p3 lab=q}
C {opin.sym} -400 120 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {stacked pull-up of the input stage} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {stacked pull-up of the input stage} 490 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {input pull-down} 910 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {precharge of y while clock is low} 1330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {evaluate stack, 1.5 GHz at ss} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MN3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 400 220 0 1 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {evaluate stack, 1.5 GHz at ss} 490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MP4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 250 0 0 {name=l25 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 220 0 1 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 860 190 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {output stage pull-up} 910 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MN4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 190 0 0 {name=l29 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1240 220 0 1 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 250 0 0 {name=l31 sig_type=std_logic lab=c}
C {lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {output stack, 1.5 GHz at ss} 1330 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MN5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=c}
C {lab_pin.sym} -20 440 0 1 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {output stack, 1.5 GHz at ss} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=MN6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 410 0 0 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 440 0 1 {name=l38 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 470 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 440 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {true output, drives the next flop or the logic clock} 490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=MP6
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 470 0 0 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 440 0 1 {name=l42 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 410 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 440 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {p 2.5x n for equal edges} 910 380 0 0 0.2 0.2 {}
