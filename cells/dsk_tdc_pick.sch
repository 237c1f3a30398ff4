v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 0 20 0 {lab=VDD}
N 20 0 20 40 {lab=VDD}
N 20 0 30 0 {lab=VDD}
N 20 70 30 70 {lab=VDD}
N 30 0 30 70 {lab=VDD}
N 30 0 280 0 {lab=VDD}
N 280 0 280 40 {lab=VDD}
N 280 0 290 0 {lab=VDD}
N 280 70 290 70 {lab=VDD}
N 280 190 290 190 {lab=VDD}
N 290 0 290 70 {lab=VDD}
N 290 0 540 0 {lab=VDD}
N 290 70 290 190 {lab=VDD}
N 540 0 540 40 {lab=VDD}
N 540 0 550 0 {lab=VDD}
N 540 70 550 70 {lab=VDD}
N 540 190 550 190 {lab=VDD}
N 550 0 550 70 {lab=VDD}
N 550 0 800 0 {lab=VDD}
N 550 70 550 190 {lab=VDD}
N 800 0 800 40 {lab=VDD}
N 800 0 810 0 {lab=VDD}
N 800 70 810 70 {lab=VDD}
N 800 190 810 190 {lab=VDD}
N 810 0 810 70 {lab=VDD}
N 810 0 1060 0 {lab=VDD}
N 810 70 810 190 {lab=VDD}
N 1060 0 1060 40 {lab=VDD}
N 1060 0 1070 0 {lab=VDD}
N 1060 70 1070 70 {lab=VDD}
N 1060 190 1070 190 {lab=VDD}
N 1070 0 1070 70 {lab=VDD}
N 1070 0 1320 0 {lab=VDD}
N 1070 70 1070 190 {lab=VDD}
N 1320 0 1320 40 {lab=VDD}
N 1320 0 1330 0 {lab=VDD}
N 1320 70 1330 70 {lab=VDD}
N 1320 190 1330 190 {lab=VDD}
N 1330 0 1330 70 {lab=VDD}
N 1330 0 1580 0 {lab=VDD}
N 1330 70 1330 190 {lab=VDD}
N 1580 0 1580 40 {lab=VDD}
N 1580 0 1590 0 {lab=VDD}
N 1580 70 1590 70 {lab=VDD}
N 1580 190 1590 190 {lab=VDD}
N 1590 0 1590 70 {lab=VDD}
N 1590 0 1840 0 {lab=VDD}
N 1590 70 1590 190 {lab=VDD}
N 1840 0 1840 40 {lab=VDD}
N 1840 0 1850 0 {lab=VDD}
N 1840 70 1850 70 {lab=VDD}
N 1840 190 1850 190 {lab=VDD}
N 1850 0 1850 70 {lab=VDD}
N 1850 0 2100 0 {lab=VDD}
N 1850 70 1850 190 {lab=VDD}
N 2100 0 2100 40 {lab=VDD}
N 2100 0 2110 0 {lab=VDD}
N 2100 70 2110 70 {lab=VDD}
N 2100 190 2110 190 {lab=VDD}
N 2110 0 2110 70 {lab=VDD}
N 2110 0 2360 0 {lab=VDD}
N 2110 70 2110 190 {lab=VDD}
N 2360 0 2360 40 {lab=VDD}
N 2360 0 2370 0 {lab=VDD}
N 2360 70 2370 70 {lab=VDD}
N 2370 0 2370 70 {lab=VDD}
N 2370 0 2620 0 {lab=VDD}
N 2620 0 2620 40 {lab=VDD}
N 2620 0 2630 0 {lab=VDD}
N 2620 70 2630 70 {lab=VDD}
N 2630 0 2630 70 {lab=VDD}
N 2630 0 2880 0 {lab=VDD}
N 2880 0 2880 40 {lab=VDD}
N 2880 0 2890 0 {lab=VDD}
N 2880 70 2890 70 {lab=VDD}
N 2890 0 2890 70 {lab=VDD}
N 2890 0 3140 0 {lab=VDD}
N 3140 0 3140 40 {lab=VDD}
N 3140 0 3150 0 {lab=VDD}
N 3140 70 3150 70 {lab=VDD}
N 3150 0 3150 70 {lab=VDD}
N 3150 0 3200 0 {lab=VDD}
N -140 500 20 500 {lab=VSS}
N 20 430 30 430 {lab=VSS}
N 20 460 20 500 {lab=VSS}
N 20 500 30 500 {lab=VSS}
N 30 430 30 500 {lab=VSS}
N 30 500 280 500 {lab=VSS}
N 280 310 290 310 {lab=VSS}
N 280 430 290 430 {lab=VSS}
N 280 460 280 500 {lab=VSS}
N 280 500 290 500 {lab=VSS}
N 290 310 290 430 {lab=VSS}
N 290 430 290 500 {lab=VSS}
N 290 500 540 500 {lab=VSS}
N 540 310 550 310 {lab=VSS}
N 540 430 550 430 {lab=VSS}
N 540 460 540 500 {lab=VSS}
N 540 500 550 500 {lab=VSS}
N 550 310 550 430 {lab=VSS}
N 550 430 550 500 {lab=VSS}
N 550 500 800 500 {lab=VSS}
N 800 310 810 310 {lab=VSS}
N 800 430 810 430 {lab=VSS}
N 800 460 800 500 {lab=VSS}
N 800 500 810 500 {lab=VSS}
N 810 310 810 430 {lab=VSS}
N 810 430 810 500 {lab=VSS}
N 810 500 1060 500 {lab=VSS}
N 1060 310 1070 310 {lab=VSS}
N 1060 430 1070 430 {lab=VSS}
N 1060 460 1060 500 {lab=VSS}
N 1060 500 1070 500 {lab=VSS}
N 1070 310 1070 430 {lab=VSS}
N 1070 430 1070 500 {lab=VSS}
N 1070 500 1320 500 {lab=VSS}
N 1320 310 1330 310 {lab=VSS}
N 1320 430 1330 430 {lab=VSS}
N 1320 460 1320 500 {lab=VSS}
N 1320 500 1330 500 {lab=VSS}
N 1330 310 1330 430 {lab=VSS}
N 1330 430 1330 500 {lab=VSS}
N 1330 500 1580 500 {lab=VSS}
N 1580 310 1590 310 {lab=VSS}
N 1580 430 1590 430 {lab=VSS}
N 1580 460 1580 500 {lab=VSS}
N 1580 500 1590 500 {lab=VSS}
N 1590 310 1590 430 {lab=VSS}
N 1590 430 1590 500 {lab=VSS}
N 1590 500 1840 500 {lab=VSS}
N 1840 310 1850 310 {lab=VSS}
N 1840 430 1850 430 {lab=VSS}
N 1840 460 1840 500 {lab=VSS}
N 1840 500 1850 500 {lab=VSS}
N 1850 310 1850 430 {lab=VSS}
N 1850 430 1850 500 {lab=VSS}
N 1850 500 2100 500 {lab=VSS}
N 2100 310 2110 310 {lab=VSS}
N 2100 430 2110 430 {lab=VSS}
N 2100 460 2100 500 {lab=VSS}
N 2100 500 2110 500 {lab=VSS}
N 2110 310 2110 430 {lab=VSS}
N 2110 430 2110 500 {lab=VSS}
N 2110 500 2360 500 {lab=VSS}
N 2360 430 2370 430 {lab=VSS}
N 2360 460 2360 500 {lab=VSS}
N 2360 500 2370 500 {lab=VSS}
N 2370 430 2370 500 {lab=VSS}
N 2370 500 2620 500 {lab=VSS}
N 2620 430 2630 430 {lab=VSS}
N 2620 460 2620 500 {lab=VSS}
N 2620 500 2630 500 {lab=VSS}
N 2630 430 2630 500 {lab=VSS}
N 2630 500 2880 500 {lab=VSS}
N 2880 430 2890 430 {lab=VSS}
N 2880 460 2880 500 {lab=VSS}
N 2880 500 2890 500 {lab=VSS}
N 2890 430 2890 500 {lab=VSS}
N 2890 500 3140 500 {lab=VSS}
N 3140 430 3150 430 {lab=VSS}
N 3140 460 3140 500 {lab=VSS}
N 3140 500 3150 500 {lab=VSS}
N 3150 430 3150 500 {lab=VSS}
N 3150 500 3200 500 {lab=VSS}
N -200 90 -200 110 {lab=a0}
N -200 110 230 110 {lab=a0}
N 230 70 230 110 {lab=a0}
N 230 70 240 70 {lab=a0}
N 230 110 230 310 {lab=a0}
N 230 310 240 310 {lab=a0}
N -200 130 750 130 {lab=a1}
N 750 70 750 130 {lab=a1}
N 750 70 760 70 {lab=a1}
N 750 130 750 310 {lab=a1}
N 750 310 760 310 {lab=a1}
N -200 170 210 170 {lab=a2}
N 210 170 210 240 {lab=a2}
N 210 240 1270 240 {lab=a2}
N 1270 70 1270 240 {lab=a2}
N 1270 70 1280 70 {lab=a2}
N 1270 240 1270 310 {lab=a2}
N 1270 310 1280 310 {lab=a2}
N -210 -20 -210 210 {lab=a3}
N -210 -20 1790 -20 {lab=a3}
N -210 210 -200 210 {lab=a3}
N 1790 -20 1790 70 {lab=a3}
N 1790 70 1790 310 {lab=a3}
N 1790 70 1800 70 {lab=a3}
N 1790 310 1800 310 {lab=a3}
N -200 230 -200 250 {lab=b0}
N -200 230 220 230 {lab=b0}
N 220 190 220 230 {lab=b0}
N 220 190 240 190 {lab=b0}
N 220 230 300 230 {lab=b0}
N 300 230 300 310 {lab=b0}
N 300 310 500 310 {lab=b0}
N -200 260 -200 290 {lab=b1}
N -200 260 740 260 {lab=b1}
N 740 190 740 230 {lab=b1}
N 740 190 760 190 {lab=b1}
N 740 230 740 260 {lab=b1}
N 740 230 820 230 {lab=b1}
N 820 230 820 310 {lab=b1}
N 820 310 1020 310 {lab=b1}
N -200 330 220 330 {lab=b2}
N 220 270 220 330 {lab=b2}
N 220 270 1340 270 {lab=b2}
N 1260 190 1260 230 {lab=b2}
N 1260 190 1280 190 {lab=b2}
N 1260 230 1340 230 {lab=b2}
N 1340 230 1340 270 {lab=b2}
N 1340 270 1340 310 {lab=b2}
N 1340 310 1540 310 {lab=b2}
N -200 370 -150 370 {lab=b3}
N -150 370 -150 510 {lab=b3}
N -150 510 1860 510 {lab=b3}
N 1780 190 1780 250 {lab=b3}
N 1780 190 1800 190 {lab=b3}
N 1780 250 1860 250 {lab=b3}
N 1860 250 1860 310 {lab=b3}
N 1860 310 1860 510 {lab=b3}
N 1860 310 2060 310 {lab=b3}
N 280 340 280 400 {lab=na0}
N 800 340 800 400 {lab=na1}
N 1320 340 1320 400 {lab=na2}
N 1840 340 1840 400 {lab=na3}
N 540 340 540 400 {lab=nb0}
N 1060 340 1060 400 {lab=nb1}
N 1580 340 1580 400 {lab=nb2}
N 2100 340 2100 400 {lab=nb3}
N 280 100 280 110 {lab=pu0}
N 280 110 280 160 {lab=pu0}
N 280 110 540 110 {lab=pu0}
N 540 100 540 110 {lab=pu0}
N 540 110 540 160 {lab=pu0}
N 800 100 800 110 {lab=pu1}
N 800 110 800 160 {lab=pu1}
N 800 110 1060 110 {lab=pu1}
N 1060 100 1060 110 {lab=pu1}
N 1060 110 1060 160 {lab=pu1}
N 1320 100 1320 110 {lab=pu2}
N 1320 110 1320 160 {lab=pu2}
N 1320 110 1580 110 {lab=pu2}
N 1580 100 1580 110 {lab=pu2}
N 1580 110 1580 160 {lab=pu2}
N 1840 100 1840 110 {lab=pu3}
N 1840 110 1840 160 {lab=pu3}
N 1840 110 2100 110 {lab=pu3}
N 2100 100 2100 110 {lab=pu3}
N 2100 110 2100 160 {lab=pu3}
N -200 410 -30 410 {lab=s}
N -30 70 -30 390 {lab=s}
N -30 70 -20 70 {lab=s}
N -30 390 -30 410 {lab=s}
N -30 390 300 390 {lab=s}
N -30 410 -30 430 {lab=s}
N -30 430 -20 430 {lab=s}
N 300 390 300 430 {lab=s}
N 300 430 490 430 {lab=s}
N 490 190 490 390 {lab=s}
N 490 190 500 190 {lab=s}
N 490 390 490 430 {lab=s}
N 490 390 820 390 {lab=s}
N 490 430 500 430 {lab=s}
N 820 390 820 430 {lab=s}
N 820 430 1010 430 {lab=s}
N 1010 190 1010 390 {lab=s}
N 1010 190 1020 190 {lab=s}
N 1010 390 1010 430 {lab=s}
N 1010 390 1340 390 {lab=s}
N 1010 430 1020 430 {lab=s}
N 1340 390 1340 430 {lab=s}
N 1340 430 1520 430 {lab=s}
N 1520 190 1520 390 {lab=s}
N 1520 190 1540 190 {lab=s}
N 1520 390 1520 430 {lab=s}
N 1520 390 1870 390 {lab=s}
N 1520 430 1540 430 {lab=s}
N 1870 390 1870 430 {lab=s}
N 1870 430 2050 430 {lab=s}
N 2050 190 2050 430 {lab=s}
N 2050 190 2060 190 {lab=s}
N 2050 430 2060 430 {lab=s}
N 20 100 20 120 {lab=selb}
N 20 120 20 400 {lab=selb}
N 20 120 300 120 {lab=selb}
N 20 400 40 400 {lab=selb}
N 40 400 40 430 {lab=selb}
N 40 430 230 430 {lab=selb}
N 230 430 230 470 {lab=selb}
N 230 430 240 430 {lab=selb}
N 230 470 560 470 {lab=selb}
N 300 70 300 120 {lab=selb}
N 300 70 490 70 {lab=selb}
N 490 30 490 70 {lab=selb}
N 490 30 820 30 {lab=selb}
N 490 70 500 70 {lab=selb}
N 560 430 560 470 {lab=selb}
N 560 430 750 430 {lab=selb}
N 750 430 750 470 {lab=selb}
N 750 430 760 430 {lab=selb}
N 750 470 1080 470 {lab=selb}
N 820 30 820 70 {lab=selb}
N 820 70 1010 70 {lab=selb}
N 1010 30 1010 70 {lab=selb}
N 1010 30 1340 30 {lab=selb}
N 1010 70 1020 70 {lab=selb}
N 1080 430 1080 470 {lab=selb}
N 1080 430 1280 430 {lab=selb}
N 1340 30 1340 70 {lab=selb}
N 1340 70 1530 70 {lab=selb}
N 1530 70 1530 120 {lab=selb}
N 1530 70 1540 70 {lab=selb}
N 1530 120 1530 230 {lab=selb}
N 1530 120 1860 120 {lab=selb}
N 1530 230 1600 230 {lab=selb}
N 1600 230 1600 430 {lab=selb}
N 1600 430 1800 430 {lab=selb}
N 1860 70 1860 120 {lab=selb}
N 1860 70 2060 70 {lab=selb}
N 2360 100 2360 170 {lab=y0}
N 2360 170 2360 400 {lab=y0}
N 2360 170 3480 170 {lab=y0}
N 2620 100 2620 210 {lab=y1}
N 2620 210 2620 400 {lab=y1}
N 2620 210 3480 210 {lab=y1}
N 2880 100 2880 250 {lab=y2}
N 2880 250 2880 400 {lab=y2}
N 2880 250 3480 250 {lab=y2}
N 3140 100 3140 290 {lab=y3}
N 3140 290 3140 400 {lab=y3}
N 3140 290 3480 290 {lab=y3}
N 280 220 280 250 {lab=z0}
N 280 250 280 280 {lab=z0}
N 280 250 540 250 {lab=z0}
N 540 220 540 250 {lab=z0}
N 540 220 560 220 {lab=z0}
N 540 250 540 280 {lab=z0}
N 560 -30 560 220 {lab=z0}
N 560 -30 2120 -30 {lab=z0}
N 2120 -30 2120 70 {lab=z0}
N 2120 70 2310 70 {lab=z0}
N 2310 70 2310 430 {lab=z0}
N 2310 70 2320 70 {lab=z0}
N 2310 430 2320 430 {lab=z0}
N 800 220 800 250 {lab=z1}
N 800 250 800 280 {lab=z1}
N 800 250 1060 250 {lab=z1}
N 1060 220 1060 250 {lab=z1}
N 1060 220 1080 220 {lab=z1}
N 1060 250 1060 280 {lab=z1}
N 1080 -10 1080 220 {lab=z1}
N 1080 -10 2380 -10 {lab=z1}
N 2380 -10 2380 70 {lab=z1}
N 2380 70 2570 70 {lab=z1}
N 2570 70 2570 430 {lab=z1}
N 2570 70 2580 70 {lab=z1}
N 2570 430 2580 430 {lab=z1}
N 1320 220 1320 240 {lab=z2}
N 1320 240 1320 280 {lab=z2}
N 1320 240 1580 240 {lab=z2}
N 1580 220 1580 240 {lab=z2}
N 1580 240 1580 280 {lab=z2}
N 1580 240 2640 240 {lab=z2}
N 2640 70 2640 240 {lab=z2}
N 2640 70 2840 70 {lab=z2}
N 2640 240 2640 430 {lab=z2}
N 2640 430 2840 430 {lab=z2}
N 1840 220 1840 230 {lab=z3}
N 1840 230 1840 280 {lab=z3}
N 1840 230 2100 230 {lab=z3}
N 2100 220 2100 230 {lab=z3}
N 2100 220 2900 220 {lab=z3}
N 2100 230 2100 280 {lab=z3}
N 2900 70 2900 220 {lab=z3}
N 2900 70 3100 70 {lab=z3}
N 2900 220 2900 430 {lab=z3}
N 2900 430 3100 430 {lab=z3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 70 0 0 {name=MPSB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPSB: static select, read
long after the snapshot} 40 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=MNSB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNSB: static select, read
long after the snapshot} 40 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 70 0 0 {name=MPA0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPA0: stacked pull-up,
static} 300 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 70 0 0 {name=MPU0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPU0: stacked pull-up,
static} 560 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 190 0 0 {name=MPB0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPB0: stacked pull-up,
static} 300 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 190 0 0 {name=MPV0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPV0: stacked pull-up,
static} 560 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 310 0 0 {name=MNA0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNA0: stacked pull-down,
static, minimum} 300 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 430 0 0 {name=MNU0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNU0: stacked pull-down,
static, minimum} 300 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 310 0 0 {name=MNB0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNB0: stacked pull-down,
static, minimum} 560 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 430 0 0 {name=MNV0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNV0: stacked pull-down,
static, minimum} 560 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 70 0 0 {name=MPY0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPY0: drives a logic input
pin} 2380 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 430 0 0 {name=MNY0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNY0: drives a logic input
pin} 2380 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 70 0 0 {name=MPA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPA1: stacked pull-up,
static} 820 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 70 0 0 {name=MPU1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPU1: stacked pull-up,
static} 1080 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 190 0 0 {name=MPB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPB1: stacked pull-up,
static} 820 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 190 0 0 {name=MPV1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPV1: stacked pull-up,
static} 1080 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 310 0 0 {name=MNA1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNA1: stacked pull-down,
static, minimum} 820 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 430 0 0 {name=MNU1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNU1: stacked pull-down,
static, minimum} 820 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 310 0 0 {name=MNB1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNB1: stacked pull-down,
static, minimum} 1080 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 430 0 0 {name=MNV1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNV1: stacked pull-down,
static, minimum} 1080 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 70 0 0 {name=MPY1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPY1: drives a logic input
pin} 2640 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 430 0 0 {name=MNY1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNY1: drives a logic input
pin} 2640 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 70 0 0 {name=MPA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPA2: stacked pull-up,
static} 1340 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 70 0 0 {name=MPU2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPU2: stacked pull-up,
static} 1600 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 190 0 0 {name=MPB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPB2: stacked pull-up,
static} 1340 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 190 0 0 {name=MPV2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPV2: stacked pull-up,
static} 1600 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 310 0 0 {name=MNA2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNA2: stacked pull-down,
static, minimum} 1340 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 430 0 0 {name=MNU2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNU2: stacked pull-down,
static, minimum} 1340 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 310 0 0 {name=MNB2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNB2: stacked pull-down,
static, minimum} 1600 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 430 0 0 {name=MNV2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNV2: stacked pull-down,
static, minimum} 1600 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 70 0 0 {name=MPY2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPY2: drives a logic input
pin} 2900 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 430 0 0 {name=MNY2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNY2: drives a logic input
pin} 2900 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 70 0 0 {name=MPA3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPA3: stacked pull-up,
static} 1860 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 70 0 0 {name=MPU3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPU3: stacked pull-up,
static} 2120 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 190 0 0 {name=MPB3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPB3: stacked pull-up,
static} 1860 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 190 0 0 {name=MPV3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPV3: stacked pull-up,
static} 2120 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 310 0 0 {name=MNA3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNA3: stacked pull-down,
static, minimum} 1860 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 430 0 0 {name=MNU3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNU3: stacked pull-down,
static, minimum} 1860 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 310 0 0 {name=MNB3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNB3: stacked pull-down,
static, minimum} 2120 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 430 0 0 {name=MNV3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNV3: stacked pull-down,
static, minimum} 2120 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 70 0 0 {name=MPY3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPY3: drives a logic input
pin} 3160 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 430 0 0 {name=MNY3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNY3: drives a logic input
pin} 3160 434 0 0 0.16 0.16 {}
C {lab_pin.sym} 280 340 0 0 {name=l1 sig_type=std_logic lab=na0}
C {lab_pin.sym} 800 340 0 0 {name=l2 sig_type=std_logic lab=na1}
C {lab_pin.sym} 1320 340 0 0 {name=l3 sig_type=std_logic lab=na2}
C {lab_pin.sym} 1840 340 0 0 {name=l4 sig_type=std_logic lab=na3}
C {lab_pin.sym} 540 340 0 0 {name=l5 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 1060 340 0 0 {name=l6 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1580 340 0 0 {name=l7 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 2100 340 0 0 {name=l8 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 280 100 0 0 {name=l9 sig_type=std_logic lab=pu0}
C {lab_pin.sym} 800 100 0 0 {name=l10 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 1320 100 0 0 {name=l11 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 1840 100 0 0 {name=l12 sig_type=std_logic lab=pu3}
C {lab_pin.sym} 20 100 0 0 {name=l13 sig_type=std_logic lab=selb}
C {lab_pin.sym} 280 220 0 0 {name=l14 sig_type=std_logic lab=z0}
C {lab_pin.sym} 800 220 0 0 {name=l15 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1320 220 0 0 {name=l16 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1840 220 0 0 {name=l17 sig_type=std_logic lab=z3}
C {ipin.sym} -200 90 0 0 {name=p1 lab=a0}
C {ipin.sym} -200 130 0 0 {name=p2 lab=a1}
C {ipin.sym} -200 170 0 0 {name=p3 lab=a2}
C {ipin.sym} -200 210 0 0 {name=p4 lab=a3}
C {ipin.sym} -200 250 0 0 {name=p5 lab=b0}
C {ipin.sym} -200 290 0 0 {name=p6 lab=b1}
C {ipin.sym} -200 330 0 0 {name=p7 lab=b2}
C {ipin.sym} -200 370 0 0 {name=p8 lab=b3}
C {ipin.sym} -200 410 0 0 {name=p9 lab=s}
C {opin.sym} 3480 170 0 0 {name=p10 lab=y0}
C {opin.sym} 3480 210 0 0 {name=p11 lab=y1}
C {opin.sym} 3480 250 0 0 {name=p12 lab=y2}
C {opin.sym} 3480 290 0 0 {name=p13 lab=y3}
C {iopin.sym} -140 0 0 1 {name=p14 lab=VDD}
C {iopin.sym} -140 500 0 1 {name=p15 lab=VSS}
