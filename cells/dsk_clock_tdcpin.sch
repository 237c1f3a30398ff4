v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {equal to the TDC flop's clock inverter} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {equal to the TDC flop's clock inverter} 490 -60 0 0 0.2 0.2 {}
