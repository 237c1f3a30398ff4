v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -170 20 -130 {}
N 20 -70 20 -50 {lab=ld}
N 20 -50 20 -30 {lab=ld}
N 20 -50 180 -50 {lab=ld}
N 180 -50 180 -30 {lab=ld}
N 180 -50 230 -50 {lab=ld}
N 230 -50 280 -50 {lab=ld}
N 230 -50 230 -180 {lab=ld}
N 280 -100 280 -50 {lab=ld}
N 280 -50 280 0 {lab=ld}
N 320 -70 320 -50 {lab=ldb}
N 320 -50 320 -30 {lab=ldb}
N 320 -50 420 -50 {lab=ldb}
N -160 -100 -80 -100 {lab=ckd}
N -80 -100 -20 -100 {lab=ckd}
N -80 -100 -80 0 {lab=ckd}
N -80 0 -20 0 {lab=ckd}
N -160 -200 -120 -200 {lab=sel}
N -120 -200 -20 -200 {lab=sel}
N -120 -200 -120 80 {lab=sel}
N -120 80 100 80 {lab=sel}
N 100 80 100 0 {lab=sel}
N 100 0 140 0 {lab=sel}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {wide, the window must open early in a short low phase at ss} 60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2
l=0.13u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {equal to MP1, ckd next to the output so the stack node is charged} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {closes the window soon after ckd rises, against the wider inverter and stack} -100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {equal to MN1} 120 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPB
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {closes the pMOS switches, no wider to keep ld light} 360 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNB
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {opens 16 pMOS switches and 40 um of wire soon after ld} 360 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -130 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {ipin.sym} -160 -100 0 0 {name=p1 lab=ckd}
C {ipin.sym} -160 -200 0 0 {name=p2 lab=sel}
C {opin.sym} 230 -180 0 0 {name=p3 lab=ld}
C {opin.sym} 420 -50 0 0 {name=p4 lab=ldb}
C {iopin.sym} -160 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -160 200 0 0 {name=p6 lab=VSS}
