v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 0 0 0 {name=p1 lab=a}
C {opin.sym} 140 -240 0 0 {name=p2 lab=yb}
C {opin.sym} 340 0 0 0 {name=p3 lab=y}
C {iopin.sym} -140 -200 0 0 {name=p4 lab=VDD}
C {iopin.sym} -140 -160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=MP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -140 0 -60 0 {lab=a}
N -60 -80 -60 0 {lab=a}
N -60 0 -60 80 {lab=a}
N -60 -80 -20 -80 {lab=a}
N -60 80 -20 80 {lab=a}
N 20 -50 20 0 {lab=yb}
N 20 0 20 50 {lab=yb}
N 20 0 140 0 {lab=yb}
N 140 0 160 0 {lab=yb}
N 140 0 140 -240 {lab=yb}
N 160 -80 160 0 {lab=yb}
N 160 0 160 80 {lab=yb}
N 160 -80 180 -80 {lab=yb}
N 160 80 180 80 {lab=yb}
N 220 -50 220 0 {lab=y}
N 220 0 220 50 {lab=y}
N 220 0 340 0 {lab=y}
N 20 -110 60 -110 {lab=VDD}
N 20 -80 60 -80 {lab=VDD}
N 60 -80 60 -110 {lab=VDD}
N 20 110 60 110 {lab=VSS}
N 20 80 60 80 {lab=VSS}
N 60 80 60 110 {lab=VSS}
N 220 -110 260 -110 {lab=VDD}
N 220 -80 260 -80 {lab=VDD}
N 260 -80 260 -110 {lab=VDD}
N 220 110 260 110 {lab=VSS}
N 220 80 260 80 {lab=VSS}
N 260 80 260 110 {lab=VSS}
C {lab_pin.sym} 60 -110 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 110 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -110 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 110 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {one minimum gate on ckd} -100 -140 0 0 0.2 0.2 {}
T {drives the 32 clock gates of the read pointer} 120 160 0 0 0.2 0.2 {}
