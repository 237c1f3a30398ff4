v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l121 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l122 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -30 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {local clock inverse, small clock load} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNC1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l125 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 300 0 0 0 {name=l126 sig_type=std_logic lab=ck}
C {lab_pin.sym} 340 30 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {local clock inverse, small clock load} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPC2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 30 0 0 {name=l129 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 620 0 0 0 {name=l130 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 -30 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {restores the clock edge for the pass gates} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNC2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l133 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 940 0 0 0 {name=l134 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 30 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {restores the clock edge for the pass gates} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MNM
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -30 0 0 {name=l137 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1260 0 0 0 {name=l138 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1300 30 0 0 {name=l139 sig_type=std_logic lab=d}
C {lab_pin.sym} 1300 0 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {master pass gate, open while ck is low, minimum} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPM
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 0 {name=l141 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1580 0 0 0 {name=l142 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1620 -30 0 0 {name=l143 sig_type=std_logic lab=d}
C {lab_pin.sym} 1620 0 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {master pass gate, open while ck is low, minimum} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l145 sig_type=std_logic lab=m2}
C {lab_pin.sym} -20 260 0 0 {name=l146 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 230 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {master inverse, drives the slave pass gate} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MPB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 290 0 0 {name=l149 sig_type=std_logic lab=m2}
C {lab_pin.sym} 300 260 0 0 {name=l150 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 340 230 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 260 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {clear holds the master high} 280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 230 0 0 {name=l153 sig_type=std_logic lab=m2}
C {lab_pin.sym} 620 260 0 0 {name=l154 sig_type=std_logic lab=m1}
C {lab_pin.sym} 660 290 0 0 {name=l155 sig_type=std_logic lab=nm}
C {lab_pin.sym} 660 260 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {stacked pull-down, twice minimum} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 230 0 0 {name=l157 sig_type=std_logic lab=nm}
C {lab_pin.sym} 940 260 0 0 {name=l158 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 980 290 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 260 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {stacked pull-down, twice minimum} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MPF1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 290 0 0 {name=l161 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1260 260 0 0 {name=l162 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1300 230 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 260 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {master keeper, minimum} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MPF2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 290 0 0 {name=l165 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1580 260 0 0 {name=l166 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1620 230 0 0 {name=l167 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1620 260 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {keeper switch, on while ck is high} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNF2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 0 {name=l169 sig_type=std_logic lab=m1}
C {lab_pin.sym} -20 520 0 0 {name=l170 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 20 550 0 0 {name=l171 sig_type=std_logic lab=nf}
C {lab_pin.sym} 20 520 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {keeper switch, on while ck is high} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MNF1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 490 0 0 {name=l173 sig_type=std_logic lab=nf}
C {lab_pin.sym} 300 520 0 0 {name=l174 sig_type=std_logic lab=m2}
C {lab_pin.sym} 340 550 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 520 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {master keeper, minimum} 280 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MNS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 490 0 0 {name=l177 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 520 0 0 {name=l178 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 660 550 0 0 {name=l179 sig_type=std_logic lab=m2}
C {lab_pin.sym} 660 520 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {slave pass gate, open while ck is high, minimum} 600 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MPS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 550 0 0 {name=l181 sig_type=std_logic lab=s1}
C {lab_pin.sym} 940 520 0 0 {name=l182 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 490 0 0 {name=l183 sig_type=std_logic lab=m2}
C {lab_pin.sym} 980 520 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {slave pass gate, open while ck is high, minimum} 920 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=MPQ
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 550 0 0 {name=l185 sig_type=std_logic lab=q}
C {lab_pin.sym} 1260 520 0 0 {name=l186 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1300 490 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 520 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {drives the large qb inverter and the next flop} 1240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MNQ
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 490 0 0 {name=l189 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 520 0 0 {name=l190 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1620 550 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 520 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {drives the large qb inverter and the next flop} 1560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l193 sig_type=std_logic lab=pk}
C {lab_pin.sym} -20 780 0 0 {name=l194 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 750 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {slave keeper, minimum} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=MPK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 810 0 0 {name=l197 sig_type=std_logic lab=pk}
C {lab_pin.sym} 300 780 0 0 {name=l198 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 340 750 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 780 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {clear pulls the slave high while ck is low} 280 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MPK3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 810 0 0 {name=l201 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 780 0 0 {name=l202 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 660 750 0 0 {name=l203 sig_type=std_logic lab=pk}
C {lab_pin.sym} 660 780 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {keeper switch, on while ck is low} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MNK3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 750 0 0 {name=l205 sig_type=std_logic lab=s1}
C {lab_pin.sym} 940 780 0 0 {name=l206 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 810 0 0 {name=l207 sig_type=std_logic lab=nk1}
C {lab_pin.sym} 980 780 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {keeper switch, on while ck is low} 920 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=MNK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 750 0 0 {name=l209 sig_type=std_logic lab=nk1}
C {lab_pin.sym} 1260 780 0 0 {name=l210 sig_type=std_logic lab=q}
C {lab_pin.sym} 1300 810 0 0 {name=l211 sig_type=std_logic lab=nk2}
C {lab_pin.sym} 1300 780 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {slave keeper, minimum} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MNK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 750 0 0 {name=l213 sig_type=std_logic lab=nk2}
C {lab_pin.sym} 1580 780 0 0 {name=l214 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 1620 810 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 780 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {clear opens the keeper pull-down} 1560 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPQB
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 0 {name=l217 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1040 0 0 {name=l218 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1010 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1040 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {drives sixteen snapshot latch gates and wire} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=MNQB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1010 0 0 {name=l221 sig_type=std_logic lab=qb}
C {lab_pin.sym} 300 1040 0 0 {name=l222 sig_type=std_logic lab=q}
C {lab_pin.sym} 340 1070 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1040 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {drives sixteen snapshot latch gates and wire} 280 1090 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clrb}
C {opin.sym} -300 120 0 0 {name=p4 lab=q}
C {opin.sym} -300 160 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
