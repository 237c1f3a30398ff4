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
N 30 0 280 0 {lab=VDD}
N 280 0 280 40 {lab=VDD}
N 280 0 290 0 {lab=VDD}
N 280 70 290 70 {lab=VDD}
N 290 0 290 70 {lab=VDD}
N 290 0 340 0 {lab=VDD}
N -140 260 20 260 {lab=VSS}
N 20 190 30 190 {lab=VSS}
N 20 220 20 260 {lab=VSS}
N 20 260 30 260 {lab=VSS}
N 30 190 30 260 {lab=VSS}
N 30 260 280 260 {lab=VSS}
N 280 190 290 190 {lab=VSS}
N 280 220 280 260 {lab=VSS}
N 280 260 290 260 {lab=VSS}
N 290 190 290 260 {lab=VSS}
N 290 260 340 260 {lab=VSS}
N -200 130 -30 130 {lab=in}
N -30 70 -30 130 {lab=in}
N -30 70 -20 70 {lab=in}
N -30 130 -30 190 {lab=in}
N -30 190 -20 190 {lab=in}
N 20 100 20 160 {lab=mid}
N 20 160 40 160 {lab=mid}
N 40 160 40 190 {lab=mid}
N 40 190 230 190 {lab=mid}
N 230 70 230 190 {lab=mid}
N 230 70 240 70 {lab=mid}
N 230 190 240 190 {lab=mid}
N 280 100 280 130 {lab=out}
N 280 130 280 160 {lab=out}
N 280 130 620 130 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MN1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MN1: fanout about 2.5 from
the trunk driver before} 40 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 70 0 0 {name=MP1
l=0.13u
w=10u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MP1: p 2.5x n for equal
edges} 40 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 190 0 0 {name=MN2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MN2: drives the 50 um
trunk and 32 clock pins,
sets the falling leaf edge} 300 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 70 0 0 {name=MP2
l=0.13u
w=14u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MP2: 1.75x n, so the leaf
rises as slowly as the CKIN
pin under refbuf's load} 300 74 0 0 0.16 0.16 {}
C {lab_pin.sym} 20 100 0 0 {name=l1 sig_type=std_logic lab=mid}
C {ipin.sym} -200 130 0 0 {name=p1 lab=in}
C {opin.sym} 620 130 0 0 {name=p2 lab=out}
C {iopin.sym} -140 0 0 1 {name=p3 lab=VDD}
C {iopin.sym} -140 260 0 1 {name=p4 lab=VSS}
