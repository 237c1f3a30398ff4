v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -180 -160 0 0 {name=p1 lab=a}
C {ipin.sym} -180 -80 0 0 {name=p2 lab=b}
C {ipin.sym} 660 -200 0 0 {name=p3 lab=d}
C {opin.sym} 880 0 0 0 {name=p4 lab=y}
C {iopin.sym} -180 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -180 -280 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPR1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPR2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNR1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 80 0 0 {name=MNR2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -80 0 0 {name=MPE
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 80 0 0 {name=MNE
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -80 0 0 {name=MPT
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 80 0 0 {name=MNT
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 -160 -20 -160 {lab=a}
N -180 -80 -20 -80 {lab=b}
N 20 -130 20 -110 {lab=p1}
N 20 -50 20 0 {lab=en}
N 20 0 20 50 {lab=en}
N 20 50 160 50 {lab=en}
N 20 0 300 0 {lab=en}
N 20 -190 60 -190 {lab=VDD}
N 20 -160 60 -160 {lab=VDD}
N 20 -80 60 -80 {lab=VDD}
N 60 -190 60 -160 {lab=VDD}
N 60 -160 60 -80 {lab=VDD}
N 20 80 60 80 {lab=VSS}
N 20 110 60 110 {lab=VSS}
N 60 80 60 110 {lab=VSS}
N 60 110 160 110 {lab=VSS}
N 160 80 200 80 {lab=VSS}
N 160 110 200 110 {lab=VSS}
N 200 80 200 110 {lab=VSS}
N 300 -80 300 0 {lab=en}
N 300 0 300 80 {lab=en}
N 300 -80 340 -80 {lab=en}
N 300 80 340 80 {lab=en}
N 380 -50 380 0 {lab=enb}
N 380 0 380 50 {lab=enb}
N 380 0 460 0 {lab=enb}
N 380 -110 420 -110 {lab=VDD}
N 380 -80 420 -80 {lab=VDD}
N 420 -80 420 -110 {lab=VDD}
N 380 110 420 110 {lab=VSS}
N 380 80 420 80 {lab=VSS}
N 420 80 420 110 {lab=VSS}
N 660 -200 660 -110 {lab=d}
N 660 -110 660 110 {lab=d}
N 660 -110 780 -110 {lab=d}
N 660 110 780 110 {lab=d}
N 780 -80 810 -80 {lab=VDD}
N 780 80 810 80 {lab=VSS}
N 780 -50 780 0 {lab=y}
N 780 0 780 50 {lab=y}
N 780 0 880 0 {lab=y}
C {lab_pin.sym} 60 -190 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 110 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 80 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 80 0 0 {name=l4 sig_type=std_logic lab=b}
C {lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 -110 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 110 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 -80 0 0 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 80 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 810 -80 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 810 80 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {read select from the pointer, no clock; pmos 2x n in a stack of two} -100 -260 0 0 0.2 0.2 {}
T {minimum gate} 300 -180 0 0 0.2 0.2 {}
T {minimum pass gate onto the shared read bus} 620 -260 0 0 0.2 0.2 {}
