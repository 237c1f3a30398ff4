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
N 20 100 30 100 {lab=VDD}
N 30 0 30 70 {lab=VDD}
N 30 0 340 0 {lab=VDD}
N 30 70 30 100 {lab=VDD}
N -140 260 280 260 {lab=VSS}
N 280 160 290 160 {lab=VSS}
N 280 190 290 190 {lab=VSS}
N 280 220 280 260 {lab=VSS}
N 280 260 290 260 {lab=VSS}
N 290 160 290 190 {lab=VSS}
N 290 190 290 260 {lab=VSS}
N 290 260 340 260 {lab=VSS}
N -200 70 -200 130 {lab=d}
N -200 70 -30 70 {lab=d}
N -30 70 -30 190 {lab=d}
N -30 70 -20 70 {lab=d}
N -30 190 240 190 {lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 70 0 0 {name=MPD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPD: copy of the freeze
latch data gate, its drain
node sits at VDD} 40 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 190 0 0 {name=MND
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MND: copy of the freeze
latch data gate, its drain
node sits at VSS} 300 194 0 0 0.16 0.16 {}
C {ipin.sym} -200 130 0 0 {name=p1 lab=d}
C {iopin.sym} -140 0 0 1 {name=p2 lab=VDD}
C {iopin.sym} -140 260 0 1 {name=p3 lab=VSS}
