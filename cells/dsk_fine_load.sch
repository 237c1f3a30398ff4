v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -70 {lab=sb}
N 20 -70 320 -70 {lab=sb}
N 320 -70 320 -30 {lab=sb}
N 20 30 20 70 {lab=sb}
N 20 70 320 70 {lab=sb}
N 320 70 320 30 {lab=sb}
N 320 -70 420 -70 {lab=sb}
N 420 -70 420 0 {lab=sb}
N 420 0 420 70 {lab=sb}
N 320 70 420 70 {lab=sb}
N 420 0 500 0 {lab=sb}
N -100 0 -20 0 {lab=a}
N 200 0 280 0 {lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA
l=0.45u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {half a code load, gate area sets the fine step, width scaled with the doubled x1 and x2 for 10 to 11.5 steps a coarse step on the extraction} -60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB
l=0.45u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {other half, equal to MA} 240 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} 500 0 0 1 {name=p1 lab=sb}
C {ipin.sym} -100 0 0 0 {name=p2 lab=a}
C {ipin.sym} 200 0 0 0 {name=p3 lab=b}
C {iopin.sym} -100 120 0 0 {name=p4 lab=VSS}
