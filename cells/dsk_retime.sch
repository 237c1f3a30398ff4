v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 280 100 280 270 {lab=Em1}
N 280 270 280 400 {lab=Em1}
N 280 270 540 270 {lab=Em1}
N 540 220 540 270 {lab=Em1}
N 540 270 540 280 {lab=Em1}
N 540 280 820 280 {lab=Em1}
N 820 280 820 430 {lab=Em1}
N 820 430 1010 430 {lab=Em1}
N 1010 70 1010 430 {lab=Em1}
N 1010 70 1020 70 {lab=Em1}
N 1010 430 1020 430 {lab=Em1}
N 490 70 490 390 {lab=Em2}
N 490 70 500 70 {lab=Em2}
N 490 390 490 430 {lab=Em2}
N 490 390 1060 390 {lab=Em2}
N 490 430 500 430 {lab=Em2}
N 1060 100 1060 390 {lab=Em2}
N 1060 100 1080 100 {lab=Em2}
N 1060 390 1060 400 {lab=Em2}
N 1060 400 1080 400 {lab=Em2}
N 1080 30 1080 100 {lab=Em2}
N 1080 30 1320 30 {lab=Em2}
N 1080 400 1080 470 {lab=Em2}
N 1080 470 1320 470 {lab=Em2}
N 1320 30 1320 40 {lab=Em2}
N 1320 460 1320 470 {lab=Em2}
N 540 100 540 160 {lab=Em3}
N 540 160 560 160 {lab=Em3}
N 540 340 540 400 {lab=Em3}
N 540 340 560 340 {lab=Em3}
N 560 160 560 340 {lab=Em3}
N 1320 100 1320 270 {lab=Es1}
N 1320 270 1320 400 {lab=Es1}
N 1320 270 1580 270 {lab=Es1}
N 1580 220 1580 270 {lab=Es1}
N 1580 270 1580 280 {lab=Es1}
N 1580 280 1610 280 {lab=Es1}
N 1610 70 1610 280 {lab=Es1}
N 1610 70 1800 70 {lab=Es1}
N 1610 280 1610 430 {lab=Es1}
N 1610 430 1790 430 {lab=Es1}
N 1790 430 1790 470 {lab=Es1}
N 1790 430 1800 430 {lab=Es1}
N 1790 470 1860 470 {lab=Es1}
N 1860 430 1860 470 {lab=Es1}
N 1860 430 2050 430 {lab=Es1}
N 2050 70 2050 430 {lab=Es1}
N 2050 70 2060 70 {lab=Es1}
N 2050 430 2060 430 {lab=Es1}
N 1530 70 1530 390 {lab=Es2}
N 1530 70 1540 70 {lab=Es2}
N 1530 390 1530 430 {lab=Es2}
N 1530 390 1840 390 {lab=Es2}
N 1530 430 1540 430 {lab=Es2}
N 1840 100 1840 390 {lab=Es2}
N 1840 390 1840 400 {lab=Es2}
N 1580 100 1580 160 {lab=Es3}
N 1580 160 1600 160 {lab=Es3}
N 1580 340 1580 400 {lab=Es3}
N 1580 340 1600 340 {lab=Es3}
N 1600 160 1600 340 {lab=Es3}
N 20 860 20 1030 {lab=Lm1}
N 20 1030 20 1160 {lab=Lm1}
N 20 1030 280 1030 {lab=Lm1}
N 280 980 280 1030 {lab=Lm1}
N 280 1030 280 1040 {lab=Lm1}
N 280 1040 310 1040 {lab=Lm1}
N 310 1040 310 1190 {lab=Lm1}
N 310 1190 490 1190 {lab=Lm1}
N 490 830 490 1190 {lab=Lm1}
N 490 830 500 830 {lab=Lm1}
N 490 1190 500 1190 {lab=Lm1}
N 230 830 230 1150 {lab=Lm2}
N 230 830 240 830 {lab=Lm2}
N 230 1150 230 1190 {lab=Lm2}
N 230 1150 540 1150 {lab=Lm2}
N 230 1190 240 1190 {lab=Lm2}
N 540 860 540 1150 {lab=Lm2}
N 540 860 560 860 {lab=Lm2}
N 540 1150 540 1160 {lab=Lm2}
N 540 1160 560 1160 {lab=Lm2}
N 560 790 560 860 {lab=Lm2}
N 560 790 800 790 {lab=Lm2}
N 560 1160 560 1230 {lab=Lm2}
N 560 1230 800 1230 {lab=Lm2}
N 800 790 800 800 {lab=Lm2}
N 800 1220 800 1230 {lab=Lm2}
N 280 860 280 920 {lab=Lm3}
N 280 920 300 920 {lab=Lm3}
N 280 1100 280 1160 {lab=Lm3}
N 280 1100 300 1100 {lab=Lm3}
N 300 920 300 1100 {lab=Lm3}
N 800 860 800 1030 {lab=Ls1}
N 800 1030 800 1160 {lab=Ls1}
N 800 1030 1060 1030 {lab=Ls1}
N 1060 980 1060 1030 {lab=Ls1}
N 1060 1030 1060 1040 {lab=Ls1}
N 1060 1040 1090 1040 {lab=Ls1}
N 1090 830 1090 1040 {lab=Ls1}
N 1090 830 1280 830 {lab=Ls1}
N 1090 1040 1090 1190 {lab=Ls1}
N 1090 1190 1270 1190 {lab=Ls1}
N 1270 1190 1270 1230 {lab=Ls1}
N 1270 1190 1280 1190 {lab=Ls1}
N 1270 1230 1340 1230 {lab=Ls1}
N 1340 1190 1340 1230 {lab=Ls1}
N 1340 1190 1530 1190 {lab=Ls1}
N 1530 830 1530 1190 {lab=Ls1}
N 1530 830 1540 830 {lab=Ls1}
N 1530 1190 1540 1190 {lab=Ls1}
N 1010 830 1010 1150 {lab=Ls2}
N 1010 830 1020 830 {lab=Ls2}
N 1010 1150 1010 1190 {lab=Ls2}
N 1010 1150 1320 1150 {lab=Ls2}
N 1010 1190 1020 1190 {lab=Ls2}
N 1320 860 1320 1150 {lab=Ls2}
N 1320 1150 1320 1160 {lab=Ls2}
N 1060 860 1060 920 {lab=Ls3}
N 1060 920 1080 920 {lab=Ls3}
N 1060 1100 1060 1160 {lab=Ls3}
N 1060 1100 1080 1100 {lab=Ls3}
N 1080 920 1080 1100 {lab=Ls3}
N -140 0 -130 0 {lab=VDD}
N -140 760 -130 760 {lab=VDD}
N -130 0 -130 760 {lab=VDD}
N -130 0 20 0 {lab=VDD}
N -130 760 30 760 {lab=VDD}
N 20 0 20 40 {lab=VDD}
N 20 0 30 0 {lab=VDD}
N 20 70 30 70 {lab=VDD}
N 20 830 30 830 {lab=VDD}
N 30 0 30 70 {lab=VDD}
N 30 0 290 0 {lab=VDD}
N 30 760 30 830 {lab=VDD}
N 30 760 280 760 {lab=VDD}
N 280 70 290 70 {lab=VDD}
N 280 760 280 800 {lab=VDD}
N 280 760 290 760 {lab=VDD}
N 280 830 290 830 {lab=VDD}
N 280 950 290 950 {lab=VDD}
N 290 0 290 70 {lab=VDD}
N 290 0 540 0 {lab=VDD}
N 290 760 290 830 {lab=VDD}
N 290 760 540 760 {lab=VDD}
N 290 830 290 950 {lab=VDD}
N 540 0 540 40 {lab=VDD}
N 540 0 550 0 {lab=VDD}
N 540 70 550 70 {lab=VDD}
N 540 190 550 190 {lab=VDD}
N 540 760 540 800 {lab=VDD}
N 540 760 550 760 {lab=VDD}
N 540 830 550 830 {lab=VDD}
N 550 0 550 70 {lab=VDD}
N 550 0 800 0 {lab=VDD}
N 550 70 550 190 {lab=VDD}
N 550 760 550 830 {lab=VDD}
N 550 760 810 760 {lab=VDD}
N 800 0 800 40 {lab=VDD}
N 800 0 810 0 {lab=VDD}
N 800 70 810 70 {lab=VDD}
N 800 830 810 830 {lab=VDD}
N 810 0 810 70 {lab=VDD}
N 810 0 1060 0 {lab=VDD}
N 810 760 810 830 {lab=VDD}
N 810 760 1060 760 {lab=VDD}
N 1060 0 1060 40 {lab=VDD}
N 1060 0 1070 0 {lab=VDD}
N 1060 70 1070 70 {lab=VDD}
N 1060 760 1060 800 {lab=VDD}
N 1060 760 1070 760 {lab=VDD}
N 1060 830 1070 830 {lab=VDD}
N 1060 950 1070 950 {lab=VDD}
N 1070 0 1070 70 {lab=VDD}
N 1070 0 1330 0 {lab=VDD}
N 1070 760 1070 830 {lab=VDD}
N 1070 760 1320 760 {lab=VDD}
N 1070 830 1070 950 {lab=VDD}
N 1320 70 1330 70 {lab=VDD}
N 1320 760 1320 800 {lab=VDD}
N 1320 760 1330 760 {lab=VDD}
N 1320 830 1330 830 {lab=VDD}
N 1330 0 1330 70 {lab=VDD}
N 1330 0 1580 0 {lab=VDD}
N 1330 760 1330 830 {lab=VDD}
N 1330 760 1580 760 {lab=VDD}
N 1580 0 1580 40 {lab=VDD}
N 1580 0 1590 0 {lab=VDD}
N 1580 70 1590 70 {lab=VDD}
N 1580 190 1590 190 {lab=VDD}
N 1580 760 1580 800 {lab=VDD}
N 1580 760 1590 760 {lab=VDD}
N 1580 830 1590 830 {lab=VDD}
N 1590 0 1590 70 {lab=VDD}
N 1590 0 1840 0 {lab=VDD}
N 1590 70 1590 190 {lab=VDD}
N 1590 760 1590 830 {lab=VDD}
N 1590 760 1640 760 {lab=VDD}
N 1840 0 1840 40 {lab=VDD}
N 1840 0 1850 0 {lab=VDD}
N 1840 70 1850 70 {lab=VDD}
N 1850 0 1850 70 {lab=VDD}
N 1850 0 2100 0 {lab=VDD}
N 2100 0 2100 40 {lab=VDD}
N 2100 0 2110 0 {lab=VDD}
N 2100 70 2110 70 {lab=VDD}
N 2110 0 2110 70 {lab=VDD}
N 2110 0 2160 0 {lab=VDD}
N -140 500 -120 500 {lab=VSS}
N -140 1260 -120 1260 {lab=VSS}
N -120 500 -120 1260 {lab=VSS}
N -120 500 20 500 {lab=VSS}
N -120 1260 30 1260 {lab=VSS}
N 20 430 30 430 {lab=VSS}
N 20 460 20 500 {lab=VSS}
N 20 500 30 500 {lab=VSS}
N 20 1190 30 1190 {lab=VSS}
N 30 430 30 500 {lab=VSS}
N 30 500 290 500 {lab=VSS}
N 30 1190 30 1260 {lab=VSS}
N 30 1260 290 1260 {lab=VSS}
N 280 430 290 430 {lab=VSS}
N 280 1070 290 1070 {lab=VSS}
N 280 1190 290 1190 {lab=VSS}
N 280 1220 290 1220 {lab=VSS}
N 290 430 290 500 {lab=VSS}
N 290 500 540 500 {lab=VSS}
N 290 1070 290 1190 {lab=VSS}
N 290 1190 290 1220 {lab=VSS}
N 290 1220 290 1260 {lab=VSS}
N 290 1260 550 1260 {lab=VSS}
N 540 310 550 310 {lab=VSS}
N 540 430 550 430 {lab=VSS}
N 540 460 540 500 {lab=VSS}
N 540 500 550 500 {lab=VSS}
N 540 1190 550 1190 {lab=VSS}
N 540 1220 550 1220 {lab=VSS}
N 550 310 550 430 {lab=VSS}
N 550 430 550 500 {lab=VSS}
N 550 500 800 500 {lab=VSS}
N 550 1190 550 1220 {lab=VSS}
N 550 1220 550 1260 {lab=VSS}
N 550 1260 810 1260 {lab=VSS}
N 800 430 810 430 {lab=VSS}
N 800 460 800 500 {lab=VSS}
N 800 500 810 500 {lab=VSS}
N 800 1190 810 1190 {lab=VSS}
N 810 430 810 500 {lab=VSS}
N 810 500 1060 500 {lab=VSS}
N 810 1190 810 1260 {lab=VSS}
N 810 1260 1070 1260 {lab=VSS}
N 1060 430 1070 430 {lab=VSS}
N 1060 460 1060 500 {lab=VSS}
N 1060 500 1070 500 {lab=VSS}
N 1060 1070 1070 1070 {lab=VSS}
N 1060 1190 1070 1190 {lab=VSS}
N 1060 1220 1070 1220 {lab=VSS}
N 1070 430 1070 500 {lab=VSS}
N 1070 500 1330 500 {lab=VSS}
N 1070 1070 1070 1190 {lab=VSS}
N 1070 1190 1070 1220 {lab=VSS}
N 1070 1220 1070 1260 {lab=VSS}
N 1070 1260 1330 1260 {lab=VSS}
N 1320 430 1330 430 {lab=VSS}
N 1320 1190 1330 1190 {lab=VSS}
N 1320 1220 1330 1220 {lab=VSS}
N 1330 430 1330 500 {lab=VSS}
N 1330 500 1580 500 {lab=VSS}
N 1330 1190 1330 1220 {lab=VSS}
N 1330 1220 1330 1260 {lab=VSS}
N 1330 1260 1590 1260 {lab=VSS}
N 1580 310 1590 310 {lab=VSS}
N 1580 430 1590 430 {lab=VSS}
N 1580 460 1580 500 {lab=VSS}
N 1580 500 1590 500 {lab=VSS}
N 1580 1190 1590 1190 {lab=VSS}
N 1580 1220 1590 1220 {lab=VSS}
N 1590 310 1590 430 {lab=VSS}
N 1590 430 1590 500 {lab=VSS}
N 1590 500 1840 500 {lab=VSS}
N 1590 1190 1590 1220 {lab=VSS}
N 1590 1220 1590 1260 {lab=VSS}
N 1590 1260 1640 1260 {lab=VSS}
N 1840 430 1850 430 {lab=VSS}
N 1840 460 1840 500 {lab=VSS}
N 1840 500 1850 500 {lab=VSS}
N 1850 430 1850 500 {lab=VSS}
N 1850 500 2100 500 {lab=VSS}
N 2100 430 2110 430 {lab=VSS}
N 2100 460 2100 500 {lab=VSS}
N 2100 500 2110 500 {lab=VSS}
N 2110 430 2110 500 {lab=VSS}
N 2110 500 2160 500 {lab=VSS}
N -30 950 -30 1190 {lab=ckb}
N -30 950 220 950 {lab=ckb}
N -30 1190 -20 1190 {lab=ckb}
N 20 100 20 190 {lab=ckb}
N 20 190 20 400 {lab=ckb}
N 20 190 480 190 {lab=ckb}
N 20 400 40 400 {lab=ckb}
N 40 400 40 430 {lab=ckb}
N 40 430 220 430 {lab=ckb}
N 220 430 220 950 {lab=ckb}
N 220 430 240 430 {lab=ckb}
N 220 950 240 950 {lab=ckb}
N 480 150 480 190 {lab=ckb}
N 480 150 560 150 {lab=ckb}
N 480 190 500 190 {lab=ckb}
N 560 70 560 150 {lab=ckb}
N 560 70 750 70 {lab=ckb}
N 750 70 750 110 {lab=ckb}
N 750 70 760 70 {lab=ckb}
N 750 110 750 430 {lab=ckb}
N 750 110 1090 110 {lab=ckb}
N 750 430 750 830 {lab=ckb}
N 750 430 760 430 {lab=ckb}
N 750 830 750 1070 {lab=ckb}
N 750 830 760 830 {lab=ckb}
N 750 1070 1020 1070 {lab=ckb}
N 1090 70 1090 110 {lab=ckb}
N 1090 70 1270 70 {lab=ckb}
N 1270 70 1270 310 {lab=ckb}
N 1270 70 1280 70 {lab=ckb}
N 1270 310 1540 310 {lab=ckb}
N -40 830 -40 1070 {lab=ckp}
N -40 830 -20 830 {lab=ckp}
N -40 1070 220 1070 {lab=ckp}
N 220 1070 220 1110 {lab=ckp}
N 220 1070 240 1070 {lab=ckp}
N 220 1110 740 1110 {lab=ckp}
N 230 70 230 310 {lab=ckp}
N 230 70 240 70 {lab=ckp}
N 230 310 480 310 {lab=ckp}
N 480 310 480 350 {lab=ckp}
N 480 310 500 310 {lab=ckp}
N 480 350 800 350 {lab=ckp}
N 740 950 740 1110 {lab=ckp}
N 740 950 1000 950 {lab=ckp}
N 740 1110 740 1190 {lab=ckp}
N 740 1190 760 1190 {lab=ckp}
N 800 100 800 350 {lab=ckp}
N 800 350 800 380 {lab=ckp}
N 800 380 800 400 {lab=ckp}
N 800 380 1000 380 {lab=ckp}
N 1000 380 1000 950 {lab=ckp}
N 1000 380 1090 380 {lab=ckp}
N 1000 950 1020 950 {lab=ckp}
N 1090 380 1090 430 {lab=ckp}
N 1090 430 1260 430 {lab=ckp}
N 1260 190 1260 430 {lab=ckp}
N 1260 190 1540 190 {lab=ckp}
N 1260 430 1280 430 {lab=ckp}
N -200 210 -30 210 {lab=clk}
N -30 70 -30 210 {lab=clk}
N -30 70 -20 70 {lab=clk}
N -30 210 -30 430 {lab=clk}
N -30 430 -20 430 {lab=clk}
N 2100 100 2100 210 {lab=early}
N 2100 210 2100 400 {lab=early}
N 2100 210 2440 210 {lab=early}
N -200 250 300 250 {lab=early_in}
N 280 40 300 40 {lab=early_in}
N 280 460 300 460 {lab=early_in}
N 300 40 300 250 {lab=early_in}
N 300 250 300 460 {lab=early_in}
N 1580 860 1580 1160 {lab=late}
N 1580 860 2440 860 {lab=late}
N 2440 250 2440 860 {lab=late}
N -200 290 -200 790 {lab=late_in}
N -200 790 20 790 {lab=late_in}
N 20 790 20 800 {lab=late_in}
N 20 800 40 800 {lab=late_in}
N 20 1220 40 1220 {lab=late_in}
N 40 800 40 1220 {lab=late_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=MNK1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNK1: shared clock
inverter} 40 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 70 0 0 {name=MPK1
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPK1: shared clock
inverter} 40 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 430 0 0 {name=MNK2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNK2: shared second clock
phase} 820 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 70 0 0 {name=MPK2
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPK2: shared second clock
phase} 820 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 430 0 0 {name=MNET1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNET1: master input gate,
open while clock is low} 300 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 70 0 0 {name=MPET1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPET1: master input gate,
open while clock is low} 300 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 430 0 0 {name=MNEI1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNEI1: master inverter} 1080 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 70 0 0 {name=MPEI1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPEI1: master inverter, p
about 2x n} 1080 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 430 0 0 {name=MNEF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNEF1: weak keeper,
overridden by input gate} 560 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 70 0 0 {name=MPEF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPEF1: weak keeper,
overridden by input gate} 560 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 310 0 0 {name=MNET2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNET2: keeper gate, closes
master while clock is high} 560 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 190 0 0 {name=MPET2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPET2: keeper gate, closes
master while clock is high} 560 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 430 0 0 {name=MNET3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNET3: slave input gate,
open while clock is high} 1340 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 70 0 0 {name=MPET3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPET3: slave input gate,
open while clock is high} 1340 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 430 0 0 {name=MNEI2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNEI2: slave inverter} 1860 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 70 0 0 {name=MPEI2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPEI2: slave inverter, p
about 2x n} 1860 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 430 0 0 {name=MNEF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNEF2: weak keeper} 1600 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 70 0 0 {name=MPEF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPEF2: weak keeper} 1600 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 310 0 0 {name=MNET4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNET4: keeper gate, closes
slave while clock is low} 1600 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 190 0 0 {name=MPET4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPET4: keeper gate, closes
slave while clock is low} 1600 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 430 0 0 {name=MNEO
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNEO: output driver,
isolates the slave node} 2120 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 70 0 0 {name=MPEO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPEO: output driver, rise
matched to fall} 2120 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1190 0 0 {name=MNLT1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNLT1: master input gate,
open while clock is low} 40 1194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 830 0 0 {name=MPLT1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPLT1: master input gate,
open while clock is low} 40 834 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1190 0 0 {name=MNLI1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNLI1: master inverter} 560 1194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 830 0 0 {name=MPLI1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPLI1: master inverter, p
about 2x n} 560 834 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1190 0 0 {name=MNLF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNLF1: weak keeper,
overridden by input gate} 300 1194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 830 0 0 {name=MPLF1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPLF1: weak keeper,
overridden by input gate} 300 834 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1070 0 0 {name=MNLT2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNLT2: keeper gate, closes
master while clock is high} 300 1074 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 950 0 0 {name=MPLT2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPLT2: keeper gate, closes
master while clock is high} 300 954 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1190 0 0 {name=MNLT3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNLT3: slave input gate,
open while clock is high} 820 1194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 830 0 0 {name=MPLT3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPLT3: slave input gate,
open while clock is high} 820 834 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1190 0 0 {name=MNLI2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNLI2: slave inverter} 1340 1194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 830 0 0 {name=MPLI2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPLI2: slave inverter, p
about 2x n} 1340 834 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1190 0 0 {name=MNLF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNLF2: weak keeper} 1080 1194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 830 0 0 {name=MPLF2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPLF2: weak keeper} 1080 834 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1070 0 0 {name=MNLT4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNLT4: keeper gate, closes
slave while clock is low} 1080 1074 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 950 0 0 {name=MPLT4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPLT4: keeper gate, closes
slave while clock is low} 1080 954 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1190 0 0 {name=MNLO
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MNLO: output driver,
isolates the slave node} 1600 1194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 830 0 0 {name=MPLO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MPLO: output driver, rise
matched to fall} 1600 834 0 0 0.16 0.16 {}
C {lab_pin.sym} 280 100 0 0 {name=l1 sig_type=std_logic lab=Em1}
C {lab_pin.sym} 490 70 0 0 {name=l2 sig_type=std_logic lab=Em2}
C {lab_pin.sym} 540 100 0 0 {name=l3 sig_type=std_logic lab=Em3}
C {lab_pin.sym} 1320 100 0 0 {name=l4 sig_type=std_logic lab=Es1}
C {lab_pin.sym} 1530 70 0 0 {name=l5 sig_type=std_logic lab=Es2}
C {lab_pin.sym} 1580 100 0 0 {name=l6 sig_type=std_logic lab=Es3}
C {lab_pin.sym} 20 860 0 0 {name=l7 sig_type=std_logic lab=Lm1}
C {lab_pin.sym} 230 830 0 0 {name=l8 sig_type=std_logic lab=Lm2}
C {lab_pin.sym} 280 860 0 0 {name=l9 sig_type=std_logic lab=Lm3}
C {lab_pin.sym} 800 860 0 0 {name=l10 sig_type=std_logic lab=Ls1}
C {lab_pin.sym} 1010 830 0 0 {name=l11 sig_type=std_logic lab=Ls2}
C {lab_pin.sym} 1060 860 0 0 {name=l12 sig_type=std_logic lab=Ls3}
C {lab_pin.sym} -30 950 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -40 830 0 0 {name=l14 sig_type=std_logic lab=ckp}
C {ipin.sym} -200 210 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 250 0 0 {name=p2 lab=early_in}
C {ipin.sym} -200 290 0 0 {name=p3 lab=late_in}
C {opin.sym} 2440 210 0 0 {name=p4 lab=early}
C {opin.sym} 2440 250 0 0 {name=p5 lab=late}
C {iopin.sym} -140 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} -140 500 0 1 {name=p7 lab=VSS}
T {Generated by cells/draw.py from its device table. Edit the table and run cells/draw.py, not this file.} -200 -80 0 0 0.2 0.2 {}
