v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local gate inverse,
minimum} -60 -300 0 0 0.16 0.16 {}
T {MPD, MND: data gates, minimum
for a small d load, on the
rail side} 240 -310 0 0 0.16 0.16 {}
T {MPC, MNC: gate switch,
minimum} 240 240 0 0 0.16 0.16 {}
T {MPK1, MNK1: hold loop,
minimum} 540 -300 0 0 0.16 0.16 {}
T {MPK2, MNK2: hold loop clocked,
so no fight with the data
gate at ss} 540 240 0 0 0.16 0.16 {}
T {output drive for the
reading logic} 840 -300 0 0 0.16 0.16 {}
N -100 -200 20 -200 {lab=VDD}
N 20 -200 320 -200 {lab=VDD}
N 320 -200 620 -200 {lab=VDD}
N 620 -200 920 -200 {lab=VDD}
N -100 200 20 200 {lab=VSS}
N 20 200 320 200 {lab=VSS}
N 320 200 620 200 {lab=VSS}
N 620 200 920 200 {lab=VSS}
N 20 -200 20 -170 {lab=VDD}
N 20 170 20 200 {lab=VSS}
N -140 0 -20 0 {lab=g}
N -20 -140 -20 0 {lab=g}
N -20 0 -20 140 {lab=g}
N 20 -110 20 0 {lab=gb}
N 20 0 20 110 {lab=gb}
N 20 0 100 0 {lab=gb}
N 20 -140 60 -140 {lab=VDD}
N 20 140 60 140 {lab=VSS}
N 320 -200 320 -170 {lab=VDD}
N 320 -110 320 -100 {lab=dp}
N 320 -100 320 -90 {lab=dp}
N 320 -30 320 0 {lab=x}
N 320 0 320 30 {lab=x}
N 320 90 320 100 {lab=dn}
N 320 100 320 110 {lab=dn}
N 320 170 320 200 {lab=VSS}
N 320 -140 360 -140 {lab=VDD}
N 320 -60 360 -60 {lab=VDD}
N 320 60 360 60 {lab=VSS}
N 320 140 360 140 {lab=VSS}
N 320 0 620 0 {lab=x}
N 620 -200 620 -170 {lab=VDD}
N 620 -110 620 -100 {lab=kp}
N 620 -100 620 -90 {lab=kp}
N 620 -30 620 0 {lab=x}
N 620 0 620 30 {lab=x}
N 620 90 620 100 {lab=kn}
N 620 100 620 110 {lab=kn}
N 620 170 620 200 {lab=VSS}
N 620 -140 660 -140 {lab=VDD}
N 620 -60 660 -60 {lab=VDD}
N 620 60 660 60 {lab=VSS}
N 620 140 660 140 {lab=VSS}
N 620 0 820 0 {lab=x}
N 820 -140 820 0 {lab=x}
N 820 0 820 140 {lab=x}
N 820 -140 880 -140 {lab=x}
N 820 140 880 140 {lab=x}
N 920 -200 920 -170 {lab=VDD}
N 920 170 920 200 {lab=VSS}
N 920 -110 920 0 {lab=q}
N 920 0 920 110 {lab=q}
N 920 0 1040 0 {lab=q}
N 920 -140 960 -140 {lab=VDD}
N 920 140 960 140 {lab=VSS}
C {ipin.sym} -140 -360 0 0 {name=p1 lab=d}
C {ipin.sym} -140 0 0 0 {name=p2 lab=g}
C {opin.sym} 1040 0 0 0 {name=p3 lab=q}
C {iopin.sym} -100 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} -100 200 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPG
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNG
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -140 0 0 {name=MPD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MPC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MNC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 140 0 0 {name=MND
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -140 0 0 {name=MPQ
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 140 0 0 {name=MNQ
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=MPK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MPK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=MNK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=gb}
C {lab_pin.sym} 280 -140 0 0 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} 280 -60 0 0 {name=l3 sig_type=std_logic lab=gb}
C {lab_pin.sym} 280 60 0 0 {name=l4 sig_type=std_logic lab=g}
C {lab_pin.sym} 280 140 0 0 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 320 -100 0 1 {name=l6 sig_type=std_logic lab=dp}
C {lab_pin.sym} 320 100 0 1 {name=l7 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 -140 0 0 {name=l8 sig_type=std_logic lab=q}
C {lab_pin.sym} 580 -60 0 0 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} 580 60 0 0 {name=l10 sig_type=std_logic lab=gb}
C {lab_pin.sym} 580 140 0 0 {name=l11 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 -100 0 1 {name=l12 sig_type=std_logic lab=kp}
C {lab_pin.sym} 620 100 0 1 {name=l13 sig_type=std_logic lab=kn}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 60 -140 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 140 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -140 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -60 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 140 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -140 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -60 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 60 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 140 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -140 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 140 0 1 {name=l26 sig_type=std_logic lab=VSS}
