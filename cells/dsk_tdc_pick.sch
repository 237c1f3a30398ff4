v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPSB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l257 sig_type=std_logic lab=selb}
C {lab_pin.sym} -20 0 0 0 {name=l258 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 -30 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l260 sig_type=std_logic lab=VDD}
T {static select, read long after the snapshot} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNSB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l261 sig_type=std_logic lab=selb}
C {lab_pin.sym} 300 0 0 0 {name=l262 sig_type=std_logic lab=s}
C {lab_pin.sym} 340 30 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {static select, read long after the snapshot} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPA0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 30 0 0 {name=l265 sig_type=std_logic lab=pu0}
C {lab_pin.sym} 620 0 0 0 {name=l266 sig_type=std_logic lab=a0}
C {lab_pin.sym} 660 -30 0 0 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l268 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPU0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 30 0 0 {name=l269 sig_type=std_logic lab=pu0}
C {lab_pin.sym} 940 0 0 0 {name=l270 sig_type=std_logic lab=selb}
C {lab_pin.sym} 980 -30 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l272 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MPB0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 30 0 0 {name=l273 sig_type=std_logic lab=z0}
C {lab_pin.sym} 1260 0 0 0 {name=l274 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1300 -30 0 0 {name=l275 sig_type=std_logic lab=pu0}
C {lab_pin.sym} 1300 0 0 0 {name=l276 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPV0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 0 {name=l277 sig_type=std_logic lab=z0}
C {lab_pin.sym} 1580 0 0 0 {name=l278 sig_type=std_logic lab=s}
C {lab_pin.sym} 1620 -30 0 0 {name=l279 sig_type=std_logic lab=pu0}
C {lab_pin.sym} 1620 0 0 0 {name=l280 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNA0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l281 sig_type=std_logic lab=z0}
C {lab_pin.sym} -20 260 0 0 {name=l282 sig_type=std_logic lab=a0}
C {lab_pin.sym} 20 290 0 0 {name=l283 sig_type=std_logic lab=na0}
C {lab_pin.sym} 20 260 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MNU0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 230 0 0 {name=l285 sig_type=std_logic lab=na0}
C {lab_pin.sym} 300 260 0 0 {name=l286 sig_type=std_logic lab=selb}
C {lab_pin.sym} 340 290 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 260 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} 280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MNB0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 230 0 0 {name=l289 sig_type=std_logic lab=z0}
C {lab_pin.sym} 620 260 0 0 {name=l290 sig_type=std_logic lab=b0}
C {lab_pin.sym} 660 290 0 0 {name=l291 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 660 260 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MNV0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 230 0 0 {name=l293 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 940 260 0 0 {name=l294 sig_type=std_logic lab=s}
C {lab_pin.sym} 980 290 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 260 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MPY0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 290 0 0 {name=l297 sig_type=std_logic lab=y0}
C {lab_pin.sym} 1260 260 0 0 {name=l298 sig_type=std_logic lab=z0}
C {lab_pin.sym} 1300 230 0 0 {name=l299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 260 0 0 {name=l300 sig_type=std_logic lab=VDD}
T {drives a logic input pin} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MNY0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 230 0 0 {name=l301 sig_type=std_logic lab=y0}
C {lab_pin.sym} 1580 260 0 0 {name=l302 sig_type=std_logic lab=z0}
C {lab_pin.sym} 1620 290 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 260 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {drives a logic input pin} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 550 0 0 {name=l305 sig_type=std_logic lab=pu1}
C {lab_pin.sym} -20 520 0 0 {name=l306 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 490 0 0 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 520 0 0 {name=l308 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=MPU1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 550 0 0 {name=l309 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 300 520 0 0 {name=l310 sig_type=std_logic lab=selb}
C {lab_pin.sym} 340 490 0 0 {name=l311 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 520 0 0 {name=l312 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 280 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=MPB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 550 0 0 {name=l313 sig_type=std_logic lab=z1}
C {lab_pin.sym} 620 520 0 0 {name=l314 sig_type=std_logic lab=b1}
C {lab_pin.sym} 660 490 0 0 {name=l315 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 660 520 0 0 {name=l316 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 600 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MPV1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 550 0 0 {name=l317 sig_type=std_logic lab=z1}
C {lab_pin.sym} 940 520 0 0 {name=l318 sig_type=std_logic lab=s}
C {lab_pin.sym} 980 490 0 0 {name=l319 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 980 520 0 0 {name=l320 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 920 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=MNA1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 490 0 0 {name=l321 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1260 520 0 0 {name=l322 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1300 550 0 0 {name=l323 sig_type=std_logic lab=na1}
C {lab_pin.sym} 1300 520 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} 1240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MNU1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 490 0 0 {name=l325 sig_type=std_logic lab=na1}
C {lab_pin.sym} 1580 520 0 0 {name=l326 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1620 550 0 0 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 520 0 0 {name=l328 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} 1560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNB1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 0 {name=l329 sig_type=std_logic lab=z1}
C {lab_pin.sym} -20 780 0 0 {name=l330 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 810 0 0 {name=l331 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 780 0 0 {name=l332 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MNV1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 750 0 0 {name=l333 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 300 780 0 0 {name=l334 sig_type=std_logic lab=s}
C {lab_pin.sym} 340 810 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 780 0 0 {name=l336 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} 280 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MPY1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 810 0 0 {name=l337 sig_type=std_logic lab=y1}
C {lab_pin.sym} 620 780 0 0 {name=l338 sig_type=std_logic lab=z1}
C {lab_pin.sym} 660 750 0 0 {name=l339 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 780 0 0 {name=l340 sig_type=std_logic lab=VDD}
T {drives a logic input pin} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MNY1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 750 0 0 {name=l341 sig_type=std_logic lab=y1}
C {lab_pin.sym} 940 780 0 0 {name=l342 sig_type=std_logic lab=z1}
C {lab_pin.sym} 980 810 0 0 {name=l343 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 780 0 0 {name=l344 sig_type=std_logic lab=VSS}
T {drives a logic input pin} 920 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 780 0 0 {name=MPA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 810 0 0 {name=l345 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 1260 780 0 0 {name=l346 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1300 750 0 0 {name=l347 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 780 0 0 {name=l348 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=MPU2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 810 0 0 {name=l349 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 1580 780 0 0 {name=l350 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1620 750 0 0 {name=l351 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 780 0 0 {name=l352 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 1560 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 0 {name=l353 sig_type=std_logic lab=z2}
C {lab_pin.sym} -20 1040 0 0 {name=l354 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 1010 0 0 {name=l355 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 20 1040 0 0 {name=l356 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=MPV2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 1070 0 0 {name=l357 sig_type=std_logic lab=z2}
C {lab_pin.sym} 300 1040 0 0 {name=l358 sig_type=std_logic lab=s}
C {lab_pin.sym} 340 1010 0 0 {name=l359 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 340 1040 0 0 {name=l360 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 280 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1040 0 0 {name=MNA2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1010 0 0 {name=l361 sig_type=std_logic lab=z2}
C {lab_pin.sym} 620 1040 0 0 {name=l362 sig_type=std_logic lab=a2}
C {lab_pin.sym} 660 1070 0 0 {name=l363 sig_type=std_logic lab=na2}
C {lab_pin.sym} 660 1040 0 0 {name=l364 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} 600 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=MNU2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1010 0 0 {name=l365 sig_type=std_logic lab=na2}
C {lab_pin.sym} 940 1040 0 0 {name=l366 sig_type=std_logic lab=selb}
C {lab_pin.sym} 980 1070 0 0 {name=l367 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1040 0 0 {name=l368 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} 920 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1040 0 0 {name=MNB2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1010 0 0 {name=l369 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1260 1040 0 0 {name=l370 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1300 1070 0 0 {name=l371 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1300 1040 0 0 {name=l372 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} 1240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MNV2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1010 0 0 {name=l373 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1580 1040 0 0 {name=l374 sig_type=std_logic lab=s}
C {lab_pin.sym} 1620 1070 0 0 {name=l375 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1040 0 0 {name=l376 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} 1560 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPY2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1330 0 0 {name=l377 sig_type=std_logic lab=y2}
C {lab_pin.sym} -20 1300 0 0 {name=l378 sig_type=std_logic lab=z2}
C {lab_pin.sym} 20 1270 0 0 {name=l379 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1300 0 0 {name=l380 sig_type=std_logic lab=VDD}
T {drives a logic input pin} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MNY2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1270 0 0 {name=l381 sig_type=std_logic lab=y2}
C {lab_pin.sym} 300 1300 0 0 {name=l382 sig_type=std_logic lab=z2}
C {lab_pin.sym} 340 1330 0 0 {name=l383 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1300 0 0 {name=l384 sig_type=std_logic lab=VSS}
T {drives a logic input pin} 280 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1300 0 0 {name=MPA3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 1330 0 0 {name=l385 sig_type=std_logic lab=pu3}
C {lab_pin.sym} 620 1300 0 0 {name=l386 sig_type=std_logic lab=a3}
C {lab_pin.sym} 660 1270 0 0 {name=l387 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1300 0 0 {name=l388 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 600 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=MPU3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 1330 0 0 {name=l389 sig_type=std_logic lab=pu3}
C {lab_pin.sym} 940 1300 0 0 {name=l390 sig_type=std_logic lab=selb}
C {lab_pin.sym} 980 1270 0 0 {name=l391 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1300 0 0 {name=l392 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 920 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1300 0 0 {name=MPB3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1330 0 0 {name=l393 sig_type=std_logic lab=z3}
C {lab_pin.sym} 1260 1300 0 0 {name=l394 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1300 1270 0 0 {name=l395 sig_type=std_logic lab=pu3}
C {lab_pin.sym} 1300 1300 0 0 {name=l396 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 1240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MPV3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1330 0 0 {name=l397 sig_type=std_logic lab=z3}
C {lab_pin.sym} 1580 1300 0 0 {name=l398 sig_type=std_logic lab=s}
C {lab_pin.sym} 1620 1270 0 0 {name=l399 sig_type=std_logic lab=pu3}
C {lab_pin.sym} 1620 1300 0 0 {name=l400 sig_type=std_logic lab=VDD}
T {stacked pull-up, static} 1560 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNA3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 0 {name=l401 sig_type=std_logic lab=z3}
C {lab_pin.sym} -20 1560 0 0 {name=l402 sig_type=std_logic lab=a3}
C {lab_pin.sym} 20 1590 0 0 {name=l403 sig_type=std_logic lab=na3}
C {lab_pin.sym} 20 1560 0 0 {name=l404 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} -40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=MNU3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1530 0 0 {name=l405 sig_type=std_logic lab=na3}
C {lab_pin.sym} 300 1560 0 0 {name=l406 sig_type=std_logic lab=selb}
C {lab_pin.sym} 340 1590 0 0 {name=l407 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1560 0 0 {name=l408 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} 280 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1560 0 0 {name=MNB3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1530 0 0 {name=l409 sig_type=std_logic lab=z3}
C {lab_pin.sym} 620 1560 0 0 {name=l410 sig_type=std_logic lab=b3}
C {lab_pin.sym} 660 1590 0 0 {name=l411 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 660 1560 0 0 {name=l412 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} 600 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1560 0 0 {name=MNV3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1530 0 0 {name=l413 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 940 1560 0 0 {name=l414 sig_type=std_logic lab=s}
C {lab_pin.sym} 980 1590 0 0 {name=l415 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1560 0 0 {name=l416 sig_type=std_logic lab=VSS}
T {stacked pull-down, static, minimum} 920 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1560 0 0 {name=MPY3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1590 0 0 {name=l417 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1260 1560 0 0 {name=l418 sig_type=std_logic lab=z3}
C {lab_pin.sym} 1300 1530 0 0 {name=l419 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 1560 0 0 {name=l420 sig_type=std_logic lab=VDD}
T {drives a logic input pin} 1240 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MNY3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1530 0 0 {name=l421 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1580 1560 0 0 {name=l422 sig_type=std_logic lab=z3}
C {lab_pin.sym} 1620 1590 0 0 {name=l423 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1560 0 0 {name=l424 sig_type=std_logic lab=VSS}
T {drives a logic input pin} 1560 1610 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a0}
C {ipin.sym} -300 40 0 0 {name=p2 lab=a1}
C {ipin.sym} -300 80 0 0 {name=p3 lab=a2}
C {ipin.sym} -300 120 0 0 {name=p4 lab=a3}
C {ipin.sym} -300 160 0 0 {name=p5 lab=b0}
C {ipin.sym} -300 200 0 0 {name=p6 lab=b1}
C {ipin.sym} -300 240 0 0 {name=p7 lab=b2}
C {ipin.sym} -300 280 0 0 {name=p8 lab=b3}
C {ipin.sym} -300 320 0 0 {name=p9 lab=s}
C {opin.sym} -300 360 0 0 {name=p10 lab=y0}
C {opin.sym} -300 400 0 0 {name=p11 lab=y1}
C {opin.sym} -300 440 0 0 {name=p12 lab=y2}
C {opin.sym} -300 480 0 0 {name=p13 lab=y3}
C {iopin.sym} -300 520 0 0 {name=p14 lab=VDD}
C {iopin.sym} -300 560 0 0 {name=p15 lab=VSS}
