v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ckib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {sized for the ckib broadcast and the second inverter, 60 ps tt} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=ckib}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {sized for the ckib broadcast and the second inverter, 60 ps tt} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 30 0 0 {name=l9 sig_type=std_logic lab=cki}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=ckib}
C {lab_pin.sym} 660 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {sized for the cki broadcast of about 150 fF, 40 ps edge} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN2
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=cki}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=ckib}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {sized for the cki broadcast of about 150 fF, 40 ps edge} 920 50 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=cki}
C {opin.sym} -300 80 0 0 {name=p3 lab=ckib}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
