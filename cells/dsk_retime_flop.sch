v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master gate, open while ck
is low, twice the keeper} -60 -200 0 0 0.16 0.16 {}
T {master inverter,
p 2x n} 220 -200 0 0 0.16 0.16 {}
T {slave gate, open while ck
is high, twice the keeper} 500 -200 0 0 0.16 0.16 {}
T {output driver, keeps the
logic off s1, rise matched
to fall} 780 -200 0 0 0.16 0.16 {}
T {master keeper gate,
on while ck is high} -60 560 0 0 0.16 0.16 {}
T {weak master keeper} 220 560 0 0 0.16 0.16 {}
T {slave keeper gate,
on while ck is low} 500 560 0 0 0.16 0.16 {}
T {slave inverter,
p 2x n} 780 560 0 0 0.16 0.16 {}
T {weak slave keeper} 1060 560 0 0 0.16 0.16 {}
N -140 0 -60 0 {lab=d}
N -60 -110 -60 0 {lab=d}
N -60 0 -60 110 {lab=d}
N -60 -110 20 -110 {lab=d}
N -60 110 20 110 {lab=d}
N 20 -50 20 0 {lab=m1}
N 20 0 20 50 {lab=m1}
N 20 0 240 0 {lab=m1}
N 240 -80 240 0 {lab=m1}
N 240 0 240 80 {lab=m1}
N 240 -80 260 -80 {lab=m1}
N 240 80 260 80 {lab=m1}
N 300 -50 300 0 {lab=m2}
N 300 0 300 50 {lab=m2}
N 300 0 480 0 {lab=m2}
N 480 -110 480 0 {lab=m2}
N 480 0 480 110 {lab=m2}
N 480 -110 580 -110 {lab=m2}
N 480 110 580 110 {lab=m2}
N 580 -50 580 0 {lab=s1}
N 580 0 580 50 {lab=s1}
N 580 0 800 0 {lab=s1}
N 800 -80 800 0 {lab=s1}
N 800 0 800 80 {lab=s1}
N 800 -80 820 -80 {lab=s1}
N 800 80 820 80 {lab=s1}
N 860 -50 860 0 {lab=q}
N 860 0 860 50 {lab=q}
N 860 0 1000 0 {lab=q}
N 20 -80 60 -80 {lab=VDD}
N 20 80 60 80 {lab=VSS}
N 300 -110 340 -110 {lab=VDD}
N 300 -80 340 -80 {lab=VDD}
N 340 -80 340 -110 {lab=VDD}
N 300 110 340 110 {lab=VSS}
N 300 80 340 80 {lab=VSS}
N 340 80 340 110 {lab=VSS}
N 580 -80 620 -80 {lab=VDD}
N 580 80 620 80 {lab=VSS}
N 860 -110 900 -110 {lab=VDD}
N 860 -80 900 -80 {lab=VDD}
N 900 -80 900 -110 {lab=VDD}
N 860 110 900 110 {lab=VSS}
N 860 80 900 80 {lab=VSS}
N 900 80 900 110 {lab=VSS}
N -60 290 20 290 {lab=m3}
N -60 510 20 510 {lab=m3}
N -60 290 -60 400 {lab=m3}
N -60 400 -60 510 {lab=m3}
N 20 350 20 400 {lab=m1}
N 20 400 20 450 {lab=m1}
N 20 400 60 400 {lab=m1}
N 20 320 60 320 {lab=VDD}
N 20 480 60 480 {lab=VSS}
N 240 320 240 400 {lab=m2}
N 240 400 240 480 {lab=m2}
N 240 320 260 320 {lab=m2}
N 240 480 260 480 {lab=m2}
N 300 350 300 400 {lab=m3}
N 300 400 300 450 {lab=m3}
N 300 400 360 400 {lab=m3}
N 300 290 340 290 {lab=VDD}
N 300 320 340 320 {lab=VDD}
N 340 320 340 290 {lab=VDD}
N 300 510 340 510 {lab=VSS}
N 300 480 340 480 {lab=VSS}
N 340 480 340 510 {lab=VSS}
N 480 290 580 290 {lab=s3}
N 480 510 580 510 {lab=s3}
N 480 290 480 400 {lab=s3}
N 480 400 480 510 {lab=s3}
N 580 350 580 400 {lab=s1}
N 580 400 580 450 {lab=s1}
N 580 400 620 400 {lab=s1}
N 580 320 620 320 {lab=VDD}
N 580 480 620 480 {lab=VSS}
N 800 320 800 400 {lab=s1}
N 800 400 800 480 {lab=s1}
N 800 320 820 320 {lab=s1}
N 800 480 820 480 {lab=s1}
N 860 350 860 400 {lab=s2}
N 860 400 860 450 {lab=s2}
N 860 400 1040 400 {lab=s2}
N 860 290 900 290 {lab=VDD}
N 860 320 900 320 {lab=VDD}
N 900 320 900 290 {lab=VDD}
N 860 510 900 510 {lab=VSS}
N 860 480 900 480 {lab=VSS}
N 900 480 900 510 {lab=VSS}
N 1040 320 1040 400 {lab=s2}
N 1040 400 1040 480 {lab=s2}
N 1040 320 1100 320 {lab=s2}
N 1040 480 1100 480 {lab=s2}
N 1140 350 1140 400 {lab=s3}
N 1140 400 1140 450 {lab=s3}
N 1140 400 1200 400 {lab=s3}
N 1140 290 1180 290 {lab=VDD}
N 1140 320 1180 320 {lab=VDD}
N 1180 320 1180 290 {lab=VDD}
N 1140 510 1180 510 {lab=VSS}
N 1140 480 1180 480 {lab=VSS}
N 1180 480 1180 510 {lab=VSS}
C {ipin.sym} -140 0 0 0 {name=p1 lab=d}
C {ipin.sym} -140 -280 0 0 {name=p2 lab=ck}
C {ipin.sym} -140 -240 0 0 {name=p3 lab=ckb}
C {opin.sym} 1000 0 0 0 {name=p4 lab=q}
C {iopin.sym} -140 -360 0 1 {name=p5 lab=VDD}
C {iopin.sym} -140 -320 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPT1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNT1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -80 0 0 {name=MPI1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 80 0 0 {name=MNI1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -80 0 0 {name=MPT3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 80 0 0 {name=MNT3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -80 0 0 {name=MPO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 80 0 0 {name=MNO
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPT2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNT2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 320 0 0 {name=MPF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 480 0 0 {name=MNF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 320 0 0 {name=MPT4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 480 0 0 {name=MNT4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=MPI2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=MNI2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 320 0 0 {name=MPF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 480 0 0 {name=MNF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -80 0 0 {name=l1 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 80 0 0 {name=l2 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 540 -80 0 0 {name=l3 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 540 80 0 0 {name=l4 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 320 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 480 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 320 0 0 {name=l7 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 480 0 0 {name=l8 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 240 0 0 0 {name=l9 sig_type=std_logic lab=m1}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=m2}
C {lab_pin.sym} 800 0 0 0 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} 60 400 0 1 {name=l12 sig_type=std_logic lab=m1}
C {lab_pin.sym} -60 400 0 0 {name=l13 sig_type=std_logic lab=m3}
C {lab_pin.sym} 240 400 0 0 {name=l14 sig_type=std_logic lab=m2}
C {lab_pin.sym} 360 400 0 1 {name=l15 sig_type=std_logic lab=m3}
C {lab_pin.sym} 480 400 0 0 {name=l16 sig_type=std_logic lab=s3}
C {lab_pin.sym} 620 400 0 1 {name=l17 sig_type=std_logic lab=s1}
C {lab_pin.sym} 800 400 0 0 {name=l18 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1040 400 0 0 {name=l19 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1200 400 0 1 {name=l20 sig_type=std_logic lab=s3}
C {lab_pin.sym} 60 -80 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 80 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -110 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 110 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -80 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 80 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -110 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 110 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 320 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 480 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 290 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 510 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 320 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 480 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 290 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 510 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 290 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 510 0 1 {name=l38 sig_type=std_logic lab=VSS}
