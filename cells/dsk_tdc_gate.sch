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
N -140 380 20 380 {lab=VSS}
N 20 190 30 190 {lab=VSS}
N 20 310 30 310 {lab=VSS}
N 20 340 20 380 {lab=VSS}
N 20 380 30 380 {lab=VSS}
N 30 190 30 310 {lab=VSS}
N 30 310 30 380 {lab=VSS}
N 30 380 340 380 {lab=VSS}
N 20 220 20 280 {lab=nr}
N -200 190 -30 190 {lab=ring}
N -30 70 -30 190 {lab=ring}
N -30 70 -20 70 {lab=ring}
N -30 190 -20 190 {lab=ring}
N -210 150 -210 230 {lab=run}
N -210 150 -200 150 {lab=run}
N -210 230 -30 230 {lab=run}
N -30 230 -30 310 {lab=run}
N -30 230 230 230 {lab=run}
N -30 310 -20 310 {lab=run}
N 230 70 230 230 {lab=run}
N 230 70 240 70 {lab=run}
N 20 100 20 110 {lab=y}
N 20 110 20 160 {lab=y}
N 20 110 280 110 {lab=y}
N 280 100 280 110 {lab=y}
N 280 110 620 110 {lab=y}
N 620 110 620 190 {lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 70 0 0 {name=MPR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPR: gate area of the
chain gate, short L so
both gate edges take one
step} 40 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 70 0 0 {name=MPN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPN: run pull-up, equal to
MPR} 300 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MNR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNR: ring input on the top
device as in the chain
gate, area of the chain
gate} 40 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 310 0 0 {name=MNN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNN: run at the bottom,
equal to MNR} 40 314 0 0 0.16 0.16 {}
C {lab_pin.sym} 20 220 0 0 {name=l1 sig_type=std_logic lab=nr}
C {ipin.sym} -200 150 0 0 {name=p1 lab=run}
C {ipin.sym} -200 190 0 0 {name=p2 lab=ring}
C {opin.sym} 620 190 0 0 {name=p3 lab=y}
C {iopin.sym} -140 0 0 1 {name=p4 lab=VDD}
C {iopin.sym} -140 380 0 1 {name=p5 lab=VSS}
