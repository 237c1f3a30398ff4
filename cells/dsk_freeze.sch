v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPG
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=gb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {local gate inverse, minimum} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNG
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=gb}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=g}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {local gate inverse, minimum} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 30 0 0 {name=l9 sig_type=std_logic lab=dp}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 660 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {data gate minimum for a small d load, on the rail side} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=gb}
C {lab_pin.sym} 980 -30 0 0 {name=l15 sig_type=std_logic lab=dp}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {gate switch, minimum} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MNC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=g}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {gate switch, minimum} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MND
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=d}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {data gate minimum for a small d load, on the rail side} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPQ
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {output drive for the reading logic} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MNQ
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 230 0 0 {name=l29 sig_type=std_logic lab=q}
C {lab_pin.sym} 300 260 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {output drive for the reading logic} 280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MPK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 290 0 0 {name=l33 sig_type=std_logic lab=kp}
C {lab_pin.sym} 620 260 0 0 {name=l34 sig_type=std_logic lab=q}
C {lab_pin.sym} 660 230 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 260 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {hold loop, minimum} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=MPK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 290 0 0 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 940 260 0 0 {name=l38 sig_type=std_logic lab=g}
C {lab_pin.sym} 980 230 0 0 {name=l39 sig_type=std_logic lab=kp}
C {lab_pin.sym} 980 260 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {hold loop clocked, so no fight with the data gate at ss} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MNK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 230 0 0 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 1260 260 0 0 {name=l42 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1300 290 0 0 {name=l43 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1300 260 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {hold loop clocked, so no fight with the data gate at ss} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MNK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 230 0 0 {name=l45 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1580 260 0 0 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 290 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 260 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {hold loop, minimum} 1560 310 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 40 0 0 {name=p2 lab=g}
C {opin.sym} -300 80 0 0 {name=p3 lab=q}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
