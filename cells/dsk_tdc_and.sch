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
N 290 0 540 0 {lab=VDD}
N 540 0 540 40 {lab=VDD}
N 540 0 550 0 {lab=VDD}
N 540 70 550 70 {lab=VDD}
N 550 0 550 70 {lab=VDD}
N 550 0 600 0 {lab=VDD}
N -140 380 20 380 {lab=VSS}
N 20 190 30 190 {lab=VSS}
N 20 310 30 310 {lab=VSS}
N 20 340 20 380 {lab=VSS}
N 20 380 30 380 {lab=VSS}
N 30 190 30 310 {lab=VSS}
N 30 310 30 380 {lab=VSS}
N 30 380 540 380 {lab=VSS}
N 540 310 550 310 {lab=VSS}
N 540 340 540 380 {lab=VSS}
N 540 380 550 380 {lab=VSS}
N 550 310 550 380 {lab=VSS}
N 550 380 600 380 {lab=VSS}
N -200 150 -30 150 {lab=a}
N -30 70 -30 150 {lab=a}
N -30 70 -20 70 {lab=a}
N -30 150 -30 190 {lab=a}
N -30 190 -20 190 {lab=a}
N -200 190 -200 230 {lab=b}
N -200 230 -30 230 {lab=b}
N -30 230 -30 310 {lab=b}
N -30 230 230 230 {lab=b}
N -30 310 -20 310 {lab=b}
N 230 70 230 230 {lab=b}
N 230 70 240 70 {lab=b}
N 20 220 20 280 {lab=n1}
N 540 100 540 190 {lab=y}
N 540 190 540 280 {lab=y}
N 540 190 880 190 {lab=y}
N 20 100 20 110 {lab=yb}
N 20 110 20 160 {lab=yb}
N 20 110 280 110 {lab=yb}
N 280 100 280 110 {lab=yb}
N 280 100 300 100 {lab=yb}
N 300 70 300 100 {lab=yb}
N 300 70 490 70 {lab=yb}
N 490 70 490 310 {lab=yb}
N 490 70 500 70 {lab=yb}
N 490 310 500 310 {lab=yb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 70 0 0 {name=MPA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPA: minimum, off the
timing path's end} 40 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 70 0 0 {name=MPB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPB: minimum, off the
timing path's end} 300 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNA: stacked pull-down,
twice minimum} 40 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 310 0 0 {name=MNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNB: stacked pull-down,
twice minimum} 40 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 70 0 0 {name=MPY
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPY: sharp run edge into
the gating NAND} 560 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 310 0 0 {name=MNY
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNY: sharp run edge into
the gating NAND} 560 314 0 0 0.16 0.16 {}
C {lab_pin.sym} 20 220 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 100 0 0 {name=l2 sig_type=std_logic lab=yb}
C {ipin.sym} -200 150 0 0 {name=p1 lab=a}
C {ipin.sym} -200 190 0 0 {name=p2 lab=b}
C {opin.sym} 880 190 0 0 {name=p3 lab=y}
C {iopin.sym} -140 0 0 1 {name=p4 lab=VDD}
C {iopin.sym} -140 380 0 1 {name=p5 lab=VSS}
