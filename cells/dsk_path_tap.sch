v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {copy of the freeze latch data gate, its drain node sits at VDD} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MND
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=d}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {copy of the freeze latch data gate, its drain node sits at VSS} 280 50 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
