v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {fanout about 2.5 from the trunk driver before} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1
l=0.13u
w=7.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {p 2.5x n for equal edges} 490 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN2
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {drives the 100 um trunk, sets the leaf edge} 910 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP2
l=0.13u
w=15u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {p 2.5x n, drives the 100 um trunk} 1330 -60 0 0 0.2 0.2 {}
