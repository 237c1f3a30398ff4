v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 0 {lab=out}
N 20 0 20 30 {lab=out}
N 20 0 140 0 {lab=out}
N -20 -60 -20 0 {lab=in}
N -20 0 -20 60 {lab=in}
N -140 0 -20 0 {lab=in}
N 20 -130 20 -90 {lab=VDD}
N 20 90 20 130 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {twice the nMOS, drives one window gate} 60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {minimum, the tag is static in the window} 60 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -140 0 0 0 {name=p1 lab=in}
C {opin.sym} 140 0 0 0 {name=p2 lab=out}
C {iopin.sym} 20 -130 3 0 {name=p3 lab=VDD}
C {iopin.sym} 20 130 1 0 {name=p4 lab=VSS}
