v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ring}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {gate area of the chain gate, short L so both gate edges take one step} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 30 0 0 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=run}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {run pull-up, equal to MPR} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MNR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=ring}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=nr}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {ring input on the top device as in the chain gate, area of the chain gate} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=nr}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=run}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {run at the bottom, equal to MNR} 920 50 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=run}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ring}
C {opin.sym} -300 80 0 0 {name=p3 lab=y}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
