v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l249 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l250 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l252 sig_type=std_logic lab=VDD}
T {drives one flop clock input} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l253 sig_type=std_logic lab=y}
C {lab_pin.sym} 300 0 0 0 {name=l254 sig_type=std_logic lab=a}
C {lab_pin.sym} 340 30 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {drives one flop clock input} 280 50 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {opin.sym} -300 40 0 0 {name=p2 lab=y}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
