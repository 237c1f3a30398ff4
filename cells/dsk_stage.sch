v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 0 2000 0 {lab=VDD}
N -100 480 2000 480 {lab=VSS}
N 220 0 220 30 {lab=VDD}
N 220 90 220 120 {lab=kp}
N 220 180 220 270 {lab=selx}
N 220 330 220 360 {lab=kn}
N 220 420 220 480 {lab=VSS}
N 180 60 140 60 {lab=selq}
N 140 -40 140 390 {lab=selq}
N 140 390 180 390 {lab=selq}
N 520 0 520 30 {lab=VDD}
N 520 90 520 120 {lab=lp1}
N 520 180 520 270 {lab=selx}
N 520 330 520 360 {lab=ln1}
N 520 420 520 480 {lab=VSS}
N 480 60 440 60 {lab=sel}
N 440 60 440 540 {lab=sel}
N 440 390 480 390 {lab=sel}
N -100 540 440 540 {lab=sel}
N 220 225 520 225 {lab=selx}
N 520 225 740 225 {lab=selx}
N 740 150 740 300 {lab=selx}
N 780 0 780 120 {lab=VDD}
N 780 180 780 270 {lab=selq}
N 780 330 780 480 {lab=VSS}
N 780 225 900 225 {lab=selq}
N 900 -40 900 440 {lab=selq}
N 140 -40 900 -40 {lab=selq}
N 900 440 1140 440 {lab=selq}
N 1140 60 1140 440 {lab=selq}
N 1020 390 1000 390 {lab=selq}
N 1000 390 1000 440 {lab=selq}
N 1020 60 1020 300 {lab=cki}
N 1060 0 1060 30 {lab=VDD}
N 1180 0 1180 30 {lab=VDD}
N 1060 90 1180 90 {lab=e}
N 1060 90 1060 270 {lab=e}
N 1060 330 1060 360 {lab=ne}
N 1060 420 1060 480 {lab=VSS}
N 1180 90 1200 90 {lab=e}
N 1200 -80 1200 90 {lab=e}
N 1200 -80 1860 -80 {lab=e}
N 1860 -80 1860 440 {lab=e}
N 1860 440 1720 440 {lab=e}
N 1720 440 1720 390 {lab=e}
N 1720 390 1740 390 {lab=e}
N 1300 180 1380 180 {lab=chin}
N 1380 60 1380 300 {lab=chin}
N 1420 0 1420 30 {lab=VDD}
N 1540 0 1540 30 {lab=VDD}
N 1420 90 1540 90 {lab=a}
N 1420 90 1420 270 {lab=a}
N 1420 330 1420 360 {lab=na}
N 1420 420 1420 480 {lab=VSS}
N 1420 180 1620 180 {lab=a}
N 1620 180 1740 180 {lab=a}
N 1620 120 1620 360 {lab=a}
N 1660 0 1660 90 {lab=VDD}
N 1660 390 1660 480 {lab=VSS}
N 1740 60 1740 300 {lab=a}
N 1780 0 1780 30 {lab=VDD}
N 1900 0 1900 30 {lab=VDD}
N 1780 90 1900 90 {lab=chout}
N 1780 90 1780 270 {lab=chout}
N 1780 330 1780 360 {lab=nb}
N 1780 420 1780 480 {lab=VSS}
N 1780 180 2000 180 {lab=chout}
C {ipin.sym} -100 120 0 0 {name=p1 lab=cki}
C {ipin.sym} -100 160 0 0 {name=p2 lab=ckib}
C {ipin.sym} -100 540 0 0 {name=p3 lab=sel}
C {ipin.sym} 1300 180 0 0 {name=p4 lab=chin}
C {opin.sym} 2000 180 0 0 {name=p5 lab=chout}
C {iopin.sym} -100 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} -100 480 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} 180 150 0 0 {name=l1 sig_type=std_logic lab=ckib}
C {lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=cki}
C {lab_pin.sym} 480 150 0 0 {name=l3 sig_type=std_logic lab=cki}
C {lab_pin.sym} 480 300 0 0 {name=l4 sig_type=std_logic lab=ckib}
C {lab_pin.sym} 1020 180 0 0 {name=l5 sig_type=std_logic lab=cki}
C {lab_pin.sym} 1500 60 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 390 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 150 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 330 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 380 225 0 0 {name=l10 sig_type=std_logic lab=selx}
C {lab_wire.sym} 840 225 0 0 {name=l11 sig_type=std_logic lab=selq}
C {lab_wire.sym} 1120 90 0 0 {name=l12 sig_type=std_logic lab=e}
C {lab_wire.sym} 1480 90 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_wire.sym} 220 105 0 0 {name=l14 sig_type=std_logic lab=kp}
C {lab_wire.sym} 220 345 0 0 {name=l15 sig_type=std_logic lab=kn}
C {lab_wire.sym} 520 105 0 0 {name=l16 sig_type=std_logic lab=lp1}
C {lab_wire.sym} 520 345 0 0 {name=l17 sig_type=std_logic lab=ln1}
C {lab_wire.sym} 1060 345 0 0 {name=l18 sig_type=std_logic lab=ne}
C {lab_wire.sym} 1420 345 0 0 {name=l19 sig_type=std_logic lab=na}
C {lab_wire.sym} 1780 345 0 0 {name=l20 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MPK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MPK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 390 0 0 {name=MNK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=MPL1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=MPL2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNL2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 390 0 0 {name=MNL1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 150 0 0 {name=MPI
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=MNI
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MPE1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 60 0 0 {name=MPE2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MNE1
l=0.13u
w=0.35u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 390 0 0 {name=MNE2
l=0.13u
w=0.35u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=MPA1
l=0.15u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 60 0 0 {name=MPA2
l=0.15u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNA1
l=0.15u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 390 0 0 {name=MNA2
l=0.15u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 120 0 0 {name=MPX
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 360 0 0 {name=MNX
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 60 0 0 {name=MPB1
l=0.15u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 60 0 0 {name=MPB2
l=0.15u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 300 0 0 {name=MNB1
l=0.15u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 390 0 0 {name=MNB2
l=0.15u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 60 2 0 {name=lb0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 150 2 0 {name=lb1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 300 2 0 {name=lb2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 390 2 0 {name=lb3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 60 2 0 {name=lb4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 150 2 0 {name=lb5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 300 2 0 {name=lb6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 390 2 0 {name=lb7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 150 2 0 {name=lb8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 300 2 0 {name=lb9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 60 2 0 {name=lb10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 60 2 0 {name=lb11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 300 2 0 {name=lb12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 390 2 0 {name=lb13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 60 2 0 {name=lb14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 60 2 0 {name=lb15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 300 2 0 {name=lb16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 390 2 0 {name=lb17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 120 2 0 {name=lb18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 360 2 0 {name=lb19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 60 2 0 {name=lb20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 60 2 0 {name=lb21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 300 2 0 {name=lb22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 390 2 0 {name=lb23 sig_type=std_logic lab=VSS}
T {MPL, MNL: select latch, transparent while cki is low,
minimum devices for about 1 fF on each clock} 140 -200 0 0 0.2 0.2 {}
T {MPK, MNK: hold loop clocked,
so no fight with the data gate at ss} 80 560 0 0 0.2 0.2 {}
T {MPI, MNI: drive the entry
gate only, minimum} 700 560 0 0 0.2 0.2 {}
T {MPE1, MNE1: clock devices kept small
for the 64-way cki broadcast.
MNE1, MNE2 at 0.35 um set the launch
rise against fall at the path level.
MPE2 at 2 um holds e stiff, so chain
edges coupled through MPB2 barely
move MNB2} 980 560 0 0 0.2 0.2 {}
T {MPA, MNA, MPB, MNB: equal chain gates,
1/0.15 um for mismatch, with a step
of 104 ps tt and 77 ps ff} 1380 560 0 0 0.2 0.2 {}
T {MPX, MNX: freeze latch data gate
plus the 1 fF chain wire, both on
chout, copied onto a} 1600 -200 0 0 0.2 0.2 {}
