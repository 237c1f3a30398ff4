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
N 20 190 30 190 {lab=VDD}
N 30 0 30 70 {lab=VDD}
N 30 0 280 0 {lab=VDD}
N 30 70 30 190 {lab=VDD}
N 280 0 280 40 {lab=VDD}
N 280 0 290 0 {lab=VDD}
N 280 70 290 70 {lab=VDD}
N 290 0 290 70 {lab=VDD}
N 290 0 540 0 {lab=VDD}
N 540 0 540 40 {lab=VDD}
N 540 0 550 0 {lab=VDD}
N 540 70 550 70 {lab=VDD}
N 550 0 550 70 {lab=VDD}
N 550 0 800 0 {lab=VDD}
N 800 0 800 40 {lab=VDD}
N 800 0 810 0 {lab=VDD}
N 800 70 810 70 {lab=VDD}
N 810 0 810 70 {lab=VDD}
N 810 0 860 0 {lab=VDD}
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
N 800 430 810 430 {lab=VSS}
N 800 460 800 500 {lab=VSS}
N 800 500 810 500 {lab=VSS}
N 810 430 810 500 {lab=VSS}
N 810 500 860 500 {lab=VSS}
N 20 100 20 160 {lab=a}
N 280 340 280 400 {lab=b}
N 540 340 540 400 {lab=c}
N -200 190 -200 210 {lab=clk}
N -200 190 -40 190 {lab=clk}
N -40 150 -40 190 {lab=clk}
N -40 150 40 150 {lab=clk}
N -40 190 -20 190 {lab=clk}
N 40 70 40 150 {lab=clk}
N 40 70 230 70 {lab=clk}
N 230 70 230 270 {lab=clk}
N 230 70 240 70 {lab=clk}
N 230 270 230 430 {lab=clk}
N 230 270 300 270 {lab=clk}
N 230 430 240 430 {lab=clk}
N 300 270 300 310 {lab=clk}
N 300 310 500 310 {lab=clk}
N -200 250 -30 250 {lab=d}
N -30 70 -30 250 {lab=d}
N -30 70 -20 70 {lab=d}
N -30 250 -30 430 {lab=d}
N -30 430 -20 430 {lab=d}
N 800 100 800 210 {lab=q}
N 800 210 800 400 {lab=q}
N 800 210 1140 210 {lab=q}
N 540 100 540 280 {lab=qb}
N 540 100 560 100 {lab=qb}
N 560 70 560 100 {lab=qb}
N 560 70 750 70 {lab=qb}
N 750 70 750 250 {lab=qb}
N 750 70 760 70 {lab=qb}
N 750 250 750 430 {lab=qb}
N 750 250 1140 250 {lab=qb}
N 750 430 760 430 {lab=qb}
N 20 220 20 310 {lab=x}
N 20 310 20 400 {lab=x}
N 20 310 240 310 {lab=x}
N 280 100 280 280 {lab=y}
N 280 100 300 100 {lab=y}
N 300 70 300 100 {lab=y}
N 300 70 490 70 {lab=y}
N 490 70 490 430 {lab=y}
N 490 70 500 70 {lab=y}
N 490 430 500 430 {lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 70 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MP1: stacked pull-up of
the input stage} 40 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 190 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MP2: stacked pull-up of
the input stage} 40 194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MN1: input pull-down} 40 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 70 0 0 {name=MP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MP3: precharge of y while
clock is low} 300 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 310 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MN2: evaluate stack, 1.5
GHz at ss} 300 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 430 0 0 {name=MN3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MN3: evaluate stack, 1.5
GHz at ss} 300 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 70 0 0 {name=MP4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MP4: output stage pull-up} 560 74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 310 0 0 {name=MN4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MN4: output stack, 1.5 GHz
at ss} 560 314 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 430 0 0 {name=MN5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MN5: output stack, 1.5 GHz
at ss} 560 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 430 0 0 {name=MN6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MN6: true output, drives
the next flop or the logic
clock} 820 434 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 70 0 0 {name=MP6
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MP6: p 2.5x n for equal
edges} 820 74 0 0 0.16 0.16 {}
C {lab_pin.sym} 20 100 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 340 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 340 0 0 {name=l3 sig_type=std_logic lab=c}
C {lab_pin.sym} 20 220 0 0 {name=l4 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 100 0 0 {name=l5 sig_type=std_logic lab=y}
C {ipin.sym} -200 210 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 250 0 0 {name=p2 lab=d}
C {opin.sym} 1140 210 0 0 {name=p3 lab=q}
C {opin.sym} 1140 250 0 0 {name=p4 lab=qb}
C {iopin.sym} -140 0 0 1 {name=p5 lab=VDD}
C {iopin.sym} -140 500 0 1 {name=p6 lab=VSS}
