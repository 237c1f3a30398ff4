v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 0 0 0 {name=p1 lab=a}
C {ipin.sym} 560 0 0 0 {name=p2 lab=b}
C {opin.sym} 420 0 0 0 {name=p3 lab=qa}
C {opin.sym} 1120 0 0 0 {name=p4 lab=qb}
C {iopin.sym} -140 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -140 -160 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPA1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -80 0 0 {name=MPA2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNA1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNA2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MPQA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MNQA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -80 0 0 {name=MPB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -80 0 0 {name=MPB2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MNB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MNB2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -80 0 0 {name=MPQB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=MNQB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -140 0 -60 0 {lab=a}
N -60 -80 -60 0 {lab=a}
N -60 0 -60 80 {lab=a}
N -60 -80 -20 -80 {lab=a}
N -60 80 -20 80 {lab=a}
N 20 -50 20 0 {lab=oa}
N 20 0 20 50 {lab=oa}
N 160 -50 160 0 {lab=oa}
N 20 0 160 0 {lab=oa}
N 160 0 260 0 {lab=oa}
N 20 110 20 130 {lab=sa}
N 20 -110 60 -110 {lab=VDD}
N 20 -80 60 -80 {lab=VDD}
N 60 -80 60 -110 {lab=VDD}
N 60 -110 160 -110 {lab=VDD}
N 160 -110 200 -110 {lab=VDD}
N 160 -80 200 -80 {lab=VDD}
N 200 -80 200 -110 {lab=VDD}
N 20 80 60 80 {lab=VSS}
N 20 160 60 160 {lab=VSS}
N 20 190 60 190 {lab=VSS}
N 60 80 60 160 {lab=VSS}
N 60 160 60 190 {lab=VSS}
N 260 -80 260 0 {lab=oa}
N 260 0 260 80 {lab=oa}
N 260 -80 280 -80 {lab=oa}
N 260 80 280 80 {lab=oa}
N 320 -50 320 0 {lab=qa}
N 320 0 320 50 {lab=qa}
N 320 0 420 0 {lab=qa}
N 320 -110 360 -110 {lab=VDD}
N 320 -80 360 -80 {lab=VDD}
N 360 -80 360 -110 {lab=VDD}
N 320 110 360 110 {lab=VSS}
N 320 80 360 80 {lab=VSS}
N 360 80 360 110 {lab=VSS}
N 560 0 640 0 {lab=b}
N 640 -80 640 0 {lab=b}
N 640 0 640 80 {lab=b}
N 640 -80 680 -80 {lab=b}
N 640 80 680 80 {lab=b}
N 720 -50 720 0 {lab=ob}
N 720 0 720 50 {lab=ob}
N 860 -50 860 0 {lab=ob}
N 720 0 860 0 {lab=ob}
N 860 0 960 0 {lab=ob}
N 720 110 720 130 {lab=sb}
N 720 -110 760 -110 {lab=VDD}
N 720 -80 760 -80 {lab=VDD}
N 760 -80 760 -110 {lab=VDD}
N 760 -110 860 -110 {lab=VDD}
N 860 -110 900 -110 {lab=VDD}
N 860 -80 900 -80 {lab=VDD}
N 900 -80 900 -110 {lab=VDD}
N 720 80 760 80 {lab=VSS}
N 720 160 760 160 {lab=VSS}
N 720 190 760 190 {lab=VSS}
N 760 80 760 160 {lab=VSS}
N 760 160 760 190 {lab=VSS}
N 960 -80 960 0 {lab=ob}
N 960 0 960 80 {lab=ob}
N 960 -80 980 -80 {lab=ob}
N 960 80 980 80 {lab=ob}
N 1020 -50 1020 0 {lab=qb}
N 1020 0 1020 50 {lab=qb}
N 1020 0 1120 0 {lab=qb}
N 1020 -110 1060 -110 {lab=VDD}
N 1020 -80 1060 -80 {lab=VDD}
N 1060 -80 1060 -110 {lab=VDD}
N 1020 110 1060 110 {lab=VSS}
N 1020 80 1060 80 {lab=VSS}
N 1060 80 1060 110 {lab=VSS}
C {lab_pin.sym} 200 -110 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 190 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -80 0 0 {name=l3 sig_type=std_logic lab=ob}
C {lab_pin.sym} -20 160 0 0 {name=l4 sig_type=std_logic lab=ob}
C {lab_pin.sym} 360 -110 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 110 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -110 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 190 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -80 0 0 {name=l9 sig_type=std_logic lab=oa}
C {lab_pin.sym} 680 160 0 0 {name=l10 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1060 -110 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 110 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {NAND pair, equal sides; a on the top device, so the first rising input pulls its side low} -100 -240 0 0 0.2 0.2 {}
T {2 um devices: twice the width of the first cut halves their share of the window offset} -100 240 0 0 0.2 0.2 {}
T {equal output load on both sides} 260 -160 0 0 0.2 0.2 {}
T {equal to the qa inverter} 960 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 0 0 0 {name=l13 sig_type=std_logic lab=oa}
C {lab_pin.sym} 860 0 0 0 {name=l14 sig_type=std_logic lab=ob}
