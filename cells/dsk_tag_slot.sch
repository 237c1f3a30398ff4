v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -180 -240 0 0 {name=p1 lab=ck}
C {ipin.sym} -180 -160 0 0 {name=p2 lab=a}
C {ipin.sym} -180 -80 0 0 {name=p3 lab=b}
C {ipin.sym} 800 -200 0 0 {name=p4 lab=d}
C {opin.sym} 1240 -200 0 0 {name=p5 lab=qb}
C {iopin.sym} -180 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -180 -360 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPW1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPW2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPW3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNW1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 80 0 0 {name=MNW2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 80 0 0 {name=MNW3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -80 0 0 {name=MPE
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=MNE
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=MPT
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=MNT
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -80 0 0 {name=MPS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=MNS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -80 0 0 {name=MPK
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 80 0 0 {name=MNK
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 -240 -20 -240 {lab=ck}
N -180 -160 -20 -160 {lab=a}
N -180 -80 -20 -80 {lab=b}
N 20 -210 20 -190 {lab=p1}
N 20 -130 20 -110 {lab=p2}
N 20 -50 20 0 {lab=en}
N 20 0 20 50 {lab=en}
N 20 50 160 50 {lab=en}
N 160 50 300 50 {lab=en}
N 20 0 440 0 {lab=en}
N 20 -270 60 -270 {lab=VDD}
N 20 -240 60 -240 {lab=VDD}
N 20 -160 60 -160 {lab=VDD}
N 20 -80 60 -80 {lab=VDD}
N 60 -270 60 -240 {lab=VDD}
N 60 -240 60 -160 {lab=VDD}
N 60 -160 60 -80 {lab=VDD}
N 20 80 60 80 {lab=VSS}
N 20 110 60 110 {lab=VSS}
N 60 80 60 110 {lab=VSS}
N 60 110 160 110 {lab=VSS}
N 160 80 200 80 {lab=VSS}
N 160 110 200 110 {lab=VSS}
N 200 80 200 110 {lab=VSS}
N 200 110 300 110 {lab=VSS}
N 300 80 340 80 {lab=VSS}
N 300 110 340 110 {lab=VSS}
N 340 80 340 110 {lab=VSS}
N 440 -80 440 0 {lab=en}
N 440 0 440 80 {lab=en}
N 440 -80 480 -80 {lab=en}
N 440 80 480 80 {lab=en}
N 520 -50 520 0 {lab=enb}
N 520 0 520 50 {lab=enb}
N 520 0 600 0 {lab=enb}
N 520 -110 560 -110 {lab=VDD}
N 520 -80 560 -80 {lab=VDD}
N 560 -80 560 -110 {lab=VDD}
N 520 110 560 110 {lab=VSS}
N 520 80 560 80 {lab=VSS}
N 560 80 560 110 {lab=VSS}
N 800 -200 800 -110 {lab=d}
N 800 -110 800 110 {lab=d}
N 800 -110 920 -110 {lab=d}
N 800 110 920 110 {lab=d}
N 920 -80 950 -80 {lab=VDD}
N 920 80 950 80 {lab=VSS}
N 920 -50 920 0 {lab=t}
N 920 0 920 50 {lab=t}
N 920 0 980 0 {lab=t}
N 980 0 1040 0 {lab=t}
N 980 0 980 260 {lab=t}
N 1040 -80 1040 0 {lab=t}
N 1040 0 1040 80 {lab=t}
N 1040 -80 1080 -80 {lab=t}
N 1040 80 1080 80 {lab=t}
N 1120 -50 1120 0 {lab=qb}
N 1120 0 1120 50 {lab=qb}
N 1120 0 1240 0 {lab=qb}
N 1120 -110 1160 -110 {lab=VDD}
N 1120 -80 1160 -80 {lab=VDD}
N 1160 -80 1160 -110 {lab=VDD}
N 1120 110 1160 110 {lab=VSS}
N 1120 80 1160 80 {lab=VSS}
N 1160 80 1160 110 {lab=VSS}
N 1240 -200 1240 -80 {lab=qb}
N 1240 -80 1240 0 {lab=qb}
N 1240 0 1240 80 {lab=qb}
N 1240 -80 1280 -80 {lab=qb}
N 1240 80 1280 80 {lab=qb}
N 1320 -50 1320 0 {lab=t}
N 1320 0 1320 50 {lab=t}
N 1320 0 1400 0 {lab=t}
N 1400 0 1400 260 {lab=t}
N 1400 260 980 260 {lab=t}
N 1320 -110 1360 -110 {lab=VDD}
N 1320 -80 1360 -80 {lab=VDD}
N 1360 -80 1360 -110 {lab=VDD}
N 1320 110 1360 110 {lab=VSS}
N 1320 80 1360 80 {lab=VSS}
N 1360 80 1360 110 {lab=VSS}
C {lab_pin.sym} 60 -270 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 110 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 80 0 0 {name=l3 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120 80 0 0 {name=l4 sig_type=std_logic lab=a}
C {lab_pin.sym} 260 80 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 560 -110 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 0 0 1 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} 880 -80 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 880 80 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 950 -80 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 950 80 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 260 0 0 {name=l14 sig_type=std_logic lab=t}
C {lab_pin.sym} 1160 -110 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 110 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -110 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 110 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {write select, high while ck is low and the pointer is at this slot; pmos 2x n in a stack of three} -100 -340 0 0 0.2 0.2 {}
T {enable inverse, minimum} 440 -180 0 0 0.2 0.2 {}
T {write gate, minimum,
written in the low phase} 840 -300 0 0 0.2 0.2 {}
T {storage inverter, minimum} 1020 -180 0 0 0.2 0.2 {}
T {weak keeper, 1 um long, overridden by the write gate} 1260 -260 0 0 0.2 0.2 {}
