v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 0 380 0 {lab=VDD}
N -60 300 380 300 {lab=VSS}
N -60 150 80 150 {lab=in}
N 80 60 80 240 {lab=in}
N 120 0 120 30 {lab=VDD}
N 120 60 160 60 {lab=VDD}
N 160 0 160 60 {lab=VDD}
N 120 90 120 210 {lab=mid}
N 120 240 160 240 {lab=VSS}
N 160 240 160 300 {lab=VSS}
N 120 270 120 300 {lab=VSS}
N 120 150 280 150 {lab=mid}
N 280 60 280 240 {lab=mid}
N 320 0 320 30 {lab=VDD}
N 320 60 360 60 {lab=VDD}
N 360 0 360 60 {lab=VDD}
N 320 90 320 210 {lab=ckout}
N 320 240 360 240 {lab=VSS}
N 360 240 360 300 {lab=VSS}
N 320 270 320 300 {lab=VSS}
N 320 150 460 150 {lab=ckout}
C {lab_wire.sym} 200 150 0 0 {name=l1 sig_type=std_logic lab=mid}
C {ipin.sym} -60 150 0 0 {name=p1 lab=in}
C {opin.sym} 460 150 0 0 {name=p2 lab=ckout}
C {iopin.sym} -60 0 0 1 {name=p3 lab=VDD}
C {iopin.sym} -60 300 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=MP1
l=0.13u
w=1.08u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=MN1
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=MP2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MN2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MP1, MN1: 1.8 um in all, a light load on the fine section,
skewed towards MN1 to lift the output duty by 1.2 % at ss} -40 -80 0 0 0.2 0.2 {}
T {MP2, MN2: taper of about 3.3,
drives the tree and replica inputs} 200 -80 0 0 0.2 0.2 {}
