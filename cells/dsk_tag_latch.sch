v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -180 0 0 0 {name=p1 lab=d}
C {ipin.sym} -180 -320 0 0 {name=p2 lab=ck}
C {ipin.sym} -180 -280 0 0 {name=p3 lab=ckb}
C {ipin.sym} -180 -240 0 0 {name=p4 lab=reset}
C {opin.sym} 540 -240 0 0 {name=p5 lab=q}
C {opin.sym} -40 260 0 0 {name=p6 lab=qb}
C {iopin.sym} -180 -400 0 0 {name=p7 lab=VDD}
C {iopin.sym} -180 -360 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MND
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=MPN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MPN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MNN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 80 0 0 {name=MNN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=MPKD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -80 0 0 {name=MPKC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MNKC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MNKD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 0 -100 0 {lab=d}
N -100 -160 -100 0 {lab=d}
N -100 0 -100 160 {lab=d}
N -100 -160 -20 -160 {lab=d}
N -100 160 -20 160 {lab=d}
N 20 -130 20 -110 {lab=pd}
N 20 -50 20 0 {lab=qb}
N 20 0 20 50 {lab=qb}
N 20 110 20 130 {lab=nd}
N 20 0 140 0 {lab=qb}
N 140 0 240 0 {lab=qb}
N 140 0 140 260 {lab=qb}
N 140 260 -40 260 {lab=qb}
N 20 -190 60 -190 {lab=VDD}
N 20 -160 60 -160 {lab=VDD}
N 20 -80 60 -80 {lab=VDD}
N 60 -190 60 -160 {lab=VDD}
N 60 -160 60 -80 {lab=VDD}
N 20 190 60 190 {lab=VSS}
N 20 160 60 160 {lab=VSS}
N 20 80 60 80 {lab=VSS}
N 60 190 60 160 {lab=VSS}
N 60 160 60 80 {lab=VSS}
N 240 -160 240 0 {lab=qb}
N 240 0 240 80 {lab=qb}
N 240 -160 280 -160 {lab=qb}
N 240 80 280 80 {lab=qb}
N 320 -130 320 -110 {lab=pn}
N 320 -50 320 0 {lab=q}
N 320 0 320 50 {lab=q}
N 320 50 460 50 {lab=q}
N 320 0 540 0 {lab=q}
N 540 0 600 0 {lab=q}
N 540 0 540 -240 {lab=q}
N 320 -190 360 -190 {lab=VDD}
N 320 -160 360 -160 {lab=VDD}
N 320 -80 360 -80 {lab=VDD}
N 360 -190 360 -160 {lab=VDD}
N 360 -160 360 -80 {lab=VDD}
N 320 80 360 80 {lab=VSS}
N 320 110 360 110 {lab=VSS}
N 360 80 360 110 {lab=VSS}
N 360 110 460 110 {lab=VSS}
N 460 110 500 110 {lab=VSS}
N 460 80 500 80 {lab=VSS}
N 500 80 500 110 {lab=VSS}
N 600 -160 600 0 {lab=q}
N 600 0 600 160 {lab=q}
N 600 -160 680 -160 {lab=q}
N 600 160 680 160 {lab=q}
N 720 -130 720 -110 {lab=pk}
N 720 -50 720 0 {lab=qb}
N 720 0 720 50 {lab=qb}
N 720 110 720 130 {lab=nk}
N 720 0 800 0 {lab=qb}
N 800 0 800 260 {lab=qb}
N 800 260 140 260 {lab=qb}
N 720 -190 760 -190 {lab=VDD}
N 720 -160 760 -160 {lab=VDD}
N 720 -80 760 -80 {lab=VDD}
N 760 -190 760 -160 {lab=VDD}
N 760 -160 760 -80 {lab=VDD}
N 720 190 760 190 {lab=VSS}
N 720 160 760 160 {lab=VSS}
N 720 80 760 80 {lab=VSS}
N 760 190 760 160 {lab=VSS}
N 760 160 760 80 {lab=VSS}
C {lab_pin.sym} 60 -190 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 190 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -80 0 0 {name=l3 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 80 0 0 {name=l4 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 360 -190 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 110 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -80 0 0 {name=l7 sig_type=std_logic lab=reset}
C {lab_pin.sym} 420 80 0 0 {name=l8 sig_type=std_logic lab=reset}
C {lab_pin.sym} 760 -190 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 190 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -80 0 0 {name=l11 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 680 80 0 0 {name=l12 sig_type=std_logic lab=ck}
T {input clocked inverter, open while ck is low; minimum devices, one pointer step a cycle} -120 -260 0 0 0.2 0.2 {}
T {NOR with reset, q held low while reset is high; minimum devices} 220 -260 0 0 0.2 0.2 {}
T {clocked hold loop, closed while ck is high; minimum devices} 620 -260 0 0 0.2 0.2 {}
