v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 0 0 0 {name=p1 lab=a}
C {opin.sym} 360 0 0 0 {name=p2 lab=y}
C {ipin.sym} -140 200 0 0 {name=p3 lab=off}
C {iopin.sym} -140 -160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -140 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP1
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=MNL
l=0.5u
w=1.5u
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
N 20 -50 20 0 {lab=y}
N 20 0 20 50 {lab=y}
N 20 0 180 0 {lab=y}
N 180 0 360 0 {lab=y}
N 180 0 180 100 {lab=y}
N 180 100 240 100 {lab=y}
N 20 -110 60 -110 {lab=VDD}
N 20 -80 60 -80 {lab=VDD}
N 60 -80 60 -110 {lab=VDD}
N 20 110 60 110 {lab=VSS}
N 20 80 60 80 {lab=VSS}
N 60 80 60 110 {lab=VSS}
N 280 100 340 100 {lab=VSS}
N -140 200 -100 200 {lab=off}
C {lab_pin.sym} 60 -110 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 110 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 70 0 1 {name=l4 sig_type=std_logic lab=off}
C {lab_pin.sym} 280 130 0 1 {name=l5 sig_type=std_logic lab=off}
C {lab_pin.sym} -100 200 0 1 {name=l6 sig_type=std_logic lab=off}
T {path inverter; the rising y edge carries the timing, so the pmos is wide and the nmos only resets} 80 -160 0 0 0.2 0.2 {}
T {unit load: a gate on y whose channel forms only with off at VSS, the load kind of the fine section} 200 160 0 0 0.2 0.2 {}
T {1.5 x 0.5 um keeps the window under 34 ps at ss, 1.14 V and -40 C, where 1.6 um gave 34.6 ps, and the narrowest of 20 mismatch samples above 1.5 fine steps; long to keep the length spread small} 200 190 0 0 0.2 0.2 {}
