v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -70 {lab=s}
N 260 -30 260 -70 {lab=s}
N 500 -30 500 -70 {lab=s}
N 740 -30 740 -70 {lab=s}
N 20 -70 260 -70 {lab=s}
N 260 -70 500 -70 {lab=s}
N 500 -70 740 -70 {lab=s}
N 740 -70 860 -70 {lab=s}
N 860 -110 860 -70 {lab=s}
N 860 -70 860 -30 {lab=s}
N 860 -70 980 -70 {lab=s}
N 980 -140 980 -70 {lab=s}
N 980 -70 980 0 {lab=s}
N 20 30 20 80 {lab=fine}
N 260 30 260 80 {lab=fine}
N 20 80 140 80 {lab=fine}
N 140 80 260 80 {lab=fine}
N 140 80 140 140 {lab=fine}
N 500 30 500 80 {lab=next}
N 740 30 740 80 {lab=next}
N 500 80 620 80 {lab=next}
N 620 80 740 80 {lab=next}
N 620 80 620 140 {lab=next}
N -100 0 -20 0 {lab=ldf}
N 140 0 220 0 {lab=ldfb}
N 380 0 460 0 {lab=ldn}
N 620 0 700 0 {lab=ldnb}
N 1020 -110 1020 -70 {lab=sb}
N 1020 -70 1020 -30 {lab=sb}
N 1020 -70 1060 -70 {lab=sb}
N 1060 -70 1160 -70 {lab=sb}
N 1060 -200 1060 -70 {lab=sb}
N 900 -200 1060 -200 {lab=sb}
N 900 -200 900 -140 {lab=sb}
N 900 -140 900 0 {lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNF
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {code switch, minimum to keep ld light} -60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MPF
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {opens late with ldb but passes a rising write quickly} 180 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MNN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {code switch, minimum to keep ld light} 420 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {opens late with ldb but passes a rising write quickly} 660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -140 0 1 {name=MPK
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 1 {name=MNK
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {weak keeper, long so the code switch overrides it} 700 -240 0 0 0.2 0.2 {}
T {weak keeper, long so the code switch overrides it} 700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -140 0 0 {name=MPS
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half of MNS, only lifts the channels off} 1060 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNS
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {holds both load channels at VSS and pulls sb down well before ckd rises at ss} 1060 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -170 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -140 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -170 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -140 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -70 0 1 {name=l13 sig_type=std_logic lab=s}
C {ipin.sym} 140 140 0 0 {name=p1 lab=fine}
C {ipin.sym} 620 140 0 0 {name=p2 lab=next}
C {ipin.sym} -100 0 0 0 {name=p3 lab=ldf}
C {ipin.sym} 140 0 0 0 {name=p4 lab=ldfb}
C {ipin.sym} 380 0 0 0 {name=p5 lab=ldn}
C {ipin.sym} 620 0 0 0 {name=p6 lab=ldnb}
C {opin.sym} 1160 -70 0 0 {name=p7 lab=sb}
C {iopin.sym} -100 220 0 0 {name=p8 lab=VDD}
C {iopin.sym} -100 260 0 0 {name=p9 lab=VSS}
