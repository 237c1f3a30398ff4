v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 0 0 0 {name=p1 lab=d}
C {ipin.sym} -140 -240 0 0 {name=p2 lab=ck}
C {ipin.sym} -140 -200 0 0 {name=p3 lab=ckb}
C {opin.sym} 760 0 0 0 {name=p4 lab=q}
C {iopin.sym} -140 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -140 -280 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPT1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNT1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=MPI1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MNI1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -80 0 0 {name=MPT3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MNT3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=MPO
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=MNO
l=0.13u
w=0.5u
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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MPF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MNF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=MPT4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MNT4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MPI2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MNI2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MPF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MNF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -140 0 -60 0 {lab=d}
N -60 -110 -60 0 {lab=d}
N -60 0 -60 110 {lab=d}
N -60 -110 20 -110 {lab=d}
N -60 110 20 110 {lab=d}
N 20 -50 20 0 {lab=m1}
N 20 0 20 50 {lab=m1}
N 20 0 160 0 {lab=m1}
N 160 -80 160 0 {lab=m1}
N 160 0 160 80 {lab=m1}
N 160 -80 180 -80 {lab=m1}
N 160 80 180 80 {lab=m1}
N 220 -50 220 0 {lab=m2}
N 220 0 220 50 {lab=m2}
N 220 0 340 0 {lab=m2}
N 340 -110 340 0 {lab=m2}
N 340 0 340 110 {lab=m2}
N 340 -110 420 -110 {lab=m2}
N 340 110 420 110 {lab=m2}
N 420 -50 420 0 {lab=s1}
N 420 0 420 50 {lab=s1}
N 420 0 560 0 {lab=s1}
N 560 -80 560 0 {lab=s1}
N 560 0 560 80 {lab=s1}
N 560 -80 580 -80 {lab=s1}
N 560 80 580 80 {lab=s1}
N 620 -50 620 0 {lab=q}
N 620 0 620 50 {lab=q}
N 620 0 760 0 {lab=q}
N 20 -80 60 -80 {lab=VDD}
N 20 80 60 80 {lab=VSS}
N 220 -110 260 -110 {lab=VDD}
N 220 -80 260 -80 {lab=VDD}
N 260 -80 260 -110 {lab=VDD}
N 220 110 260 110 {lab=VSS}
N 220 80 260 80 {lab=VSS}
N 260 80 260 110 {lab=VSS}
N 420 -80 460 -80 {lab=VDD}
N 420 80 460 80 {lab=VSS}
N 620 -110 660 -110 {lab=VDD}
N 620 -80 660 -80 {lab=VDD}
N 660 -80 660 -110 {lab=VDD}
N 620 110 660 110 {lab=VSS}
N 620 80 660 80 {lab=VSS}
N 660 80 660 110 {lab=VSS}
N -60 290 -60 400 {lab=m3}
N -60 400 -60 510 {lab=m3}
N -60 290 20 290 {lab=m3}
N -60 510 20 510 {lab=m3}
N 20 350 20 400 {lab=m1}
N 20 400 20 450 {lab=m1}
N 20 400 60 400 {lab=m1}
N 20 320 60 320 {lab=VDD}
N 20 480 60 480 {lab=VSS}
N 160 320 160 400 {lab=m2}
N 160 400 160 480 {lab=m2}
N 160 320 180 320 {lab=m2}
N 160 480 180 480 {lab=m2}
N 220 350 220 400 {lab=m3}
N 220 400 220 450 {lab=m3}
N 220 400 280 400 {lab=m3}
N 220 290 260 290 {lab=VDD}
N 220 320 260 320 {lab=VDD}
N 260 320 260 290 {lab=VDD}
N 220 510 260 510 {lab=VSS}
N 220 480 260 480 {lab=VSS}
N 260 480 260 510 {lab=VSS}
N 340 290 340 400 {lab=s3}
N 340 400 340 510 {lab=s3}
N 340 290 420 290 {lab=s3}
N 340 510 420 510 {lab=s3}
N 420 350 420 400 {lab=s1}
N 420 400 420 450 {lab=s1}
N 420 400 460 400 {lab=s1}
N 420 320 460 320 {lab=VDD}
N 420 480 460 480 {lab=VSS}
N 560 320 560 400 {lab=s1}
N 560 400 560 480 {lab=s1}
N 560 320 580 320 {lab=s1}
N 560 480 580 480 {lab=s1}
N 620 350 620 400 {lab=s2}
N 620 400 620 450 {lab=s2}
N 620 400 760 400 {lab=s2}
N 620 290 660 290 {lab=VDD}
N 620 320 660 320 {lab=VDD}
N 660 320 660 290 {lab=VDD}
N 620 510 660 510 {lab=VSS}
N 620 480 660 480 {lab=VSS}
N 660 480 660 510 {lab=VSS}
N 760 320 760 400 {lab=s2}
N 760 400 760 480 {lab=s2}
N 760 320 780 320 {lab=s2}
N 760 480 780 480 {lab=s2}
N 820 350 820 400 {lab=s3}
N 820 400 820 450 {lab=s3}
N 820 400 880 400 {lab=s3}
N 820 290 860 290 {lab=VDD}
N 820 320 860 320 {lab=VDD}
N 860 320 860 290 {lab=VDD}
N 820 510 860 510 {lab=VSS}
N 820 480 860 480 {lab=VSS}
N 860 480 860 510 {lab=VSS}
C {lab_pin.sym} -20 -80 0 0 {name=l1 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 80 0 0 {name=l2 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 380 -80 0 0 {name=l3 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 380 80 0 0 {name=l4 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 320 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 480 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 320 0 0 {name=l7 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 480 0 0 {name=l8 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 60 -80 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 80 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -110 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 110 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -80 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 80 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -110 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 110 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 400 0 1 {name=l17 sig_type=std_logic lab=m1}
C {lab_pin.sym} 160 400 0 0 {name=l18 sig_type=std_logic lab=m2}
C {lab_pin.sym} 280 400 0 1 {name=l19 sig_type=std_logic lab=m3}
C {lab_pin.sym} -60 400 0 0 {name=l20 sig_type=std_logic lab=m3}
C {lab_pin.sym} 60 320 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 480 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 290 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 510 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 400 0 0 {name=l25 sig_type=std_logic lab=s3}
C {lab_pin.sym} 460 400 0 1 {name=l26 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 320 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 400 0 0 {name=l29 sig_type=std_logic lab=s1}
C {lab_pin.sym} 660 290 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 510 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 400 0 1 {name=l32 sig_type=std_logic lab=s3}
C {lab_pin.sym} 860 290 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 510 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {master gate, open while ck is low} -100 -180 0 0 0.2 0.2 {}
T {master inverter, p 2x n} 140 160 0 0 0.2 0.2 {}
T {slave gate, open while ck is high} 300 -180 0 0 0.2 0.2 {}
T {slave inverter, p 2x n} 560 220 0 0 0.2 0.2 {}
T {q drives the retime flop and the wire to it} 560 -180 0 0 0.2 0.2 {}
T {minimum keepers and feedback gates, overridden by the 0.8 um data gates} -100 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 0 0 0 {name=l35 sig_type=std_logic lab=m1}
C {lab_pin.sym} 340 0 0 0 {name=l36 sig_type=std_logic lab=m2}
C {lab_pin.sym} 560 0 0 0 {name=l37 sig_type=std_logic lab=s1}
C {lab_pin.sym} 760 400 0 0 {name=l38 sig_type=std_logic lab=s2}
