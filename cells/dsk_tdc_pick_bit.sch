v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -200 20 -200 {lab=VDD}
N 20 -200 380 -200 {lab=VDD}
N 380 -200 740 -200 {lab=VDD}
N 20 -200 20 -170 {lab=VDD}
N 380 -200 380 -170 {lab=VDD}
N 740 -200 740 -60 {lab=VDD}
N 20 -110 20 -90 {lab=pu}
N 20 -90 380 -90 {lab=pu}
N 380 -110 380 -90 {lab=pu}
N 20 -90 20 -60 {lab=pu}
N 380 -90 380 -60 {lab=pu}
N 20 0 20 20 {lab=z}
N 20 20 380 20 {lab=z}
N 380 0 380 20 {lab=z}
N 20 20 20 50 {lab=z}
N 380 20 380 50 {lab=z}
N 380 20 660 20 {lab=z}
N 660 -30 660 20 {lab=z}
N 660 20 660 80 {lab=z}
N 660 -30 700 -30 {lab=z}
N 660 80 700 80 {lab=z}
N 740 0 740 20 {lab=y}
N 740 20 740 50 {lab=y}
N 740 20 900 20 {lab=y}
N 20 110 20 120 {lab=na}
N 20 120 20 140 {lab=na}
N 380 110 380 120 {lab=nb}
N 380 120 380 140 {lab=nb}
N -160 230 20 230 {lab=VSS}
N 20 230 380 230 {lab=VSS}
N 380 230 740 230 {lab=VSS}
N 20 200 20 230 {lab=VSS}
N 380 200 380 230 {lab=VSS}
N 740 110 740 230 {lab=VSS}
N -160 -140 -120 -140 {lab=a}
N -120 -140 -20 -140 {lab=a}
N -120 -140 -120 80 {lab=a}
N -120 80 -20 80 {lab=a}
N 20 -140 60 -140 {lab=VDD}
N 380 -140 420 -140 {lab=VDD}
N 20 -30 60 -30 {lab=VDD}
N 380 -30 420 -30 {lab=VDD}
N 740 -30 780 -30 {lab=VDD}
N 20 80 60 80 {lab=VSS}
N 380 80 420 80 {lab=VSS}
N 20 170 60 170 {lab=VSS}
N 380 170 420 170 {lab=VSS}
N 740 80 780 80 {lab=VSS}
C {ipin.sym} -160 -140 0 0 {name=p1 lab=a}
C {ipin.sym} -160 300 0 0 {name=p2 lab=b}
C {ipin.sym} -160 340 0 0 {name=p3 lab=s}
C {ipin.sym} -160 380 0 0 {name=p4 lab=selb}
C {opin.sym} 900 20 0 0 {name=p5 lab=y}
C {iopin.sym} -160 -200 0 1 {name=p6 lab=VDD}
C {iopin.sym} -160 230 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPA: stacked pull-up,
static} 100 -156 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -140 0 0 {name=MPU
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPU: stacked pull-up,
static} 460 -156 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -30 0 0 {name=MPB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPB: stacked pull-up,
static} 100 -46 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -30 0 0 {name=MPV
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPV: stacked pull-up,
static} 460 -46 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNA: stacked pull-down,
static, minimum} 100 64 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=MNU
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNU: stacked pull-down,
static, minimum} 100 154 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 80 0 0 {name=MNB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNB: stacked pull-down,
static, minimum} 460 64 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 170 0 0 {name=MNV
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNV: stacked pull-down,
static, minimum} 460 154 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -30 0 0 {name=MPY
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPY: drives a logic input
pin} 820 -46 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 80 0 0 {name=MNY
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNY: drives a logic input
pin} 820 64 0 0 0.16 0.16 {}
C {lab_pin.sym} -20 -30 0 0 {name=l1 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 170 0 0 {name=l2 sig_type=std_logic lab=selb}
C {lab_pin.sym} 340 -140 0 0 {name=l3 sig_type=std_logic lab=selb}
C {lab_pin.sym} 340 -30 0 0 {name=l4 sig_type=std_logic lab=s}
C {lab_pin.sym} 340 80 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 340 170 0 0 {name=l6 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 -90 0 0 {name=l7 sig_type=std_logic lab=pu}
C {lab_pin.sym} 20 20 0 0 {name=l8 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 120 0 0 {name=l9 sig_type=std_logic lab=na}
C {lab_pin.sym} 380 120 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 60 -140 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -140 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 80 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 80 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 170 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 170 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 80 0 1 {name=l20 sig_type=std_logic lab=VSS}
