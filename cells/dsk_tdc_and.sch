v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l225 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 0 0 0 {name=l226 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l228 sig_type=std_logic lab=VDD}
T {minimum, off the timing path's end} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 30 0 0 {name=l229 sig_type=std_logic lab=yb}
C {lab_pin.sym} 300 0 0 0 {name=l230 sig_type=std_logic lab=b}
C {lab_pin.sym} 340 -30 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l232 sig_type=std_logic lab=VDD}
T {minimum, off the timing path's end} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l233 sig_type=std_logic lab=yb}
C {lab_pin.sym} 620 0 0 0 {name=l234 sig_type=std_logic lab=a}
C {lab_pin.sym} 660 30 0 0 {name=l235 sig_type=std_logic lab=n1}
C {lab_pin.sym} 660 0 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {stacked pull-down, twice minimum} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l237 sig_type=std_logic lab=n1}
C {lab_pin.sym} 940 0 0 0 {name=l238 sig_type=std_logic lab=b}
C {lab_pin.sym} 980 30 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {stacked pull-down, twice minimum} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MPY
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 30 0 0 {name=l241 sig_type=std_logic lab=y}
C {lab_pin.sym} 1260 0 0 0 {name=l242 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1300 -30 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l244 sig_type=std_logic lab=VDD}
T {sharp run edge into the gating NAND} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNY
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l245 sig_type=std_logic lab=y}
C {lab_pin.sym} 1580 0 0 0 {name=l246 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1620 30 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {sharp run edge into the gating NAND} 1560 50 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {ipin.sym} -300 40 0 0 {name=p2 lab=b}
C {opin.sym} -300 80 0 0 {name=p3 lab=y}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
