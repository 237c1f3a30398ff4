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
N 280 190 290 190 {lab=VDD}
N 290 0 290 70 {lab=VDD}
N 290 0 540 0 {lab=VDD}
N 290 70 290 190 {lab=VDD}
N 540 0 540 40 {lab=VDD}
N 540 0 550 0 {lab=VDD}
N 540 70 550 70 {lab=VDD}
N 540 190 550 190 {lab=VDD}
N 550 0 550 70 {lab=VDD}
N 550 0 800 0 {lab=VDD}
N 550 70 550 190 {lab=VDD}
N 800 0 800 40 {lab=VDD}
N 800 0 810 0 {lab=VDD}
N 800 70 810 70 {lab=VDD}
N 810 0 810 70 {lab=VDD}
N 810 0 860 0 {lab=VDD}
N -140 500 20 500 {lab=VSS}
N 20 430 30 430 {lab=VSS}
N 20 460 20 500 {lab=VSS}
N 20 500 30 500 {lab=VSS}
N 30 430 30 500 {lab=VSS}
N 30 500 280 500 {lab=VSS}
N 280 310 290 310 {lab=VSS}
N 280 430 290 430 {lab=VSS}
N 280 460 280 500 {lab=VSS}
N 280 500 290 500 {lab=VSS}
N 290 310 290 430 {lab=VSS}
N 290 430 290 500 {lab=VSS}
N 290 500 540 500 {lab=VSS}
N 540 310 550 310 {lab=VSS}
N 540 430 550 430 {lab=VSS}
N 540 460 540 500 {lab=VSS}
N 540 500 550 500 {lab=VSS}
N 550 310 550 430 {lab=VSS}
N 550 430 550 500 {lab=VSS}
N 550 500 800 500 {lab=VSS}
N 800 430 810 430 {lab=VSS}
N 800 460 800 500 {lab=VSS}
N 800 500 810 500 {lab=VSS}
N 810 430 810 500 {lab=VSS}
N 810 500 860 500 {lab=VSS}
N -200 210 220 210 {lab=d}
N 220 70 220 210 {lab=d}
N 220 70 240 70 {lab=d}
N 220 210 220 430 {lab=d}
N 220 430 240 430 {lab=d}
N 280 340 280 400 {lab=dn}
N 280 100 280 160 {lab=dp}
N -200 250 -30 250 {lab=g}
N -30 70 -30 250 {lab=g}
N -30 70 -20 70 {lab=g}
N -30 250 -30 310 {lab=g}
N -30 310 -30 430 {lab=g}
N -30 310 230 310 {lab=g}
N -30 430 -20 430 {lab=g}
N 230 270 230 310 {lab=g}
N 230 270 310 270 {lab=g}
N 230 310 240 310 {lab=g}
N 310 190 310 270 {lab=g}
N 310 190 500 190 {lab=g}
N 20 100 20 190 {lab=gb}
N 20 190 20 400 {lab=gb}
N 20 190 230 190 {lab=gb}
N 230 190 230 230 {lab=gb}
N 230 190 240 190 {lab=gb}
N 230 230 300 230 {lab=gb}
N 300 230 300 310 {lab=gb}
N 300 310 500 310 {lab=gb}
N 540 340 540 400 {lab=kn}
N 540 100 540 160 {lab=kp}
N 490 70 490 110 {lab=q}
N 490 70 500 70 {lab=q}
N 490 110 490 430 {lab=q}
N 490 110 800 110 {lab=q}
N 490 430 500 430 {lab=q}
N 800 100 800 110 {lab=q}
N 800 110 800 250 {lab=q}
N 800 250 800 400 {lab=q}
N 800 250 1140 250 {lab=q}
N 280 220 280 240 {lab=x}
N 280 240 280 280 {lab=x}
N 280 240 540 240 {lab=x}
N 540 220 540 240 {lab=x}
N 540 220 560 220 {lab=x}
N 540 240 540 280 {lab=x}
N 560 70 560 220 {lab=x}
N 560 70 750 70 {lab=x}
N 750 70 750 430 {lab=x}
N 750 70 760 70 {lab=x}
N 750 430 760 430 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 70 0 0 {name=MPG
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPG: local gate inverse,
minimum} 40 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=MNG
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNG: local gate inverse,
minimum} 40 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 70 0 0 {name=MPD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPD: data gate minimum for
a small d load, on the
rail side} 300 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 190 0 0 {name=MPC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPC: gate switch, minimum} 300 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 310 0 0 {name=MNC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNC: gate switch, minimum} 300 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 430 0 0 {name=MND
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MND: data gate minimum for
a small d load, on the
rail side} 300 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 70 0 0 {name=MPQ
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPQ: output drive for the
reading logic} 820 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 430 0 0 {name=MNQ
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNQ: output drive for the
reading logic} 820 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 70 0 0 {name=MPK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPK1: hold loop, minimum} 560 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 190 0 0 {name=MPK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPK2: hold loop clocked,
so no fight with the data
gate at ss} 560 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 310 0 0 {name=MNK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNK2: hold loop clocked,
so no fight with the data
gate at ss} 560 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 430 0 0 {name=MNK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNK1: hold loop, minimum} 560 434 0 0 0.16 0.16 {}
C {lab_pin.sym} 280 340 0 0 {name=l1 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 100 0 0 {name=l3 sig_type=std_logic lab=gb}
C {lab_pin.sym} 540 340 0 0 {name=l4 sig_type=std_logic lab=kn}
C {lab_pin.sym} 540 100 0 0 {name=l5 sig_type=std_logic lab=kp}
C {lab_pin.sym} 280 220 0 0 {name=l6 sig_type=std_logic lab=x}
C {ipin.sym} -200 210 0 0 {name=p1 lab=d}
C {ipin.sym} -200 250 0 0 {name=p2 lab=g}
C {opin.sym} 1140 250 0 0 {name=p3 lab=q}
C {iopin.sym} -140 0 0 1 {name=p4 lab=VDD}
C {iopin.sym} -140 500 0 1 {name=p5 lab=VSS}
