v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 0 20 0 {lab=VDD}
N 20 0 20 40 {lab=VDD}
N 20 0 30 0 {lab=VDD}
N 20 70 30 70 {lab=VDD}
N 30 0 30 70 {lab=VDD}
N 30 0 80 0 {lab=VDD}
N -140 260 20 260 {lab=VSS}
N 20 190 30 190 {lab=VSS}
N 20 220 20 260 {lab=VSS}
N 20 260 30 260 {lab=VSS}
N 30 190 30 260 {lab=VSS}
N 30 260 80 260 {lab=VSS}
N -200 130 -30 130 {lab=a}
N -30 70 -30 130 {lab=a}
N -30 70 -20 70 {lab=a}
N -30 130 -30 190 {lab=a}
N -30 190 -20 190 {lab=a}
N 20 100 20 130 {lab=y}
N 20 130 20 160 {lab=y}
N 20 130 360 130 {lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 70 0 0 {name=MP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MP: drives one flop clock
input} 40 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MN: drives one flop clock
input} 40 194 0 0 0.16 0.16 {}
C {ipin.sym} -200 130 0 0 {name=p1 lab=a}
C {opin.sym} 360 130 0 0 {name=p2 lab=y}
C {iopin.sym} -140 0 0 1 {name=p3 lab=VDD}
C {iopin.sym} -140 260 0 1 {name=p4 lab=VSS}
