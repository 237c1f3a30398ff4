.subckt dsk_fine ckd tag fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ next0 next1 next2 next3 next4 next5 next6 next7 next8 next9 next10 next11 next12 next13 next14 next15 out VDD VSS

* CHAIN
* x1 and x2 are two inverters each. They drive the code loads and must restore n1 and n2 within
* the short low phase before a down hand-off, when the loads that switch on draw their charge from n1.
x1a ckd n1 VDD VSS dsk_fine_inv
x1b ckd n1 VDD VSS dsk_fine_inv
x2a n1 n2 VDD VSS dsk_fine_inv
x2b n1 n2 VDD VSS dsk_fine_inv
x3 n2 n3 VDD VSS dsk_fine_inv
x4 n3 out VDD VSS dsk_fine_inv

* LATCH WINDOWS
* ldf is open while ckd and the tag are low, ldn while ckd is low and the tag is high.
xtag tag tagb VDD VSS dsk_fine_taginv
xwindowf ckd tag ldf ldfb VDD VSS dsk_fine_window
xwindown ckd tagb ldn ldnb VDD VSS dsk_fine_window

* CODE BITS
* Every bit puts half its load on n1 and half on n2, so all 16 steps see the same pair of nodes.
xlatch0 fine0 next0 ldf ldfb ldn ldnb sb0 VDD VSS dsk_fine_latch
xload0 sb0 n1 n2 VSS dsk_fine_load
xlatch1 fine1 next1 ldf ldfb ldn ldnb sb1 VDD VSS dsk_fine_latch
xload1 sb1 n1 n2 VSS dsk_fine_load
xlatch2 fine2 next2 ldf ldfb ldn ldnb sb2 VDD VSS dsk_fine_latch
xload2 sb2 n1 n2 VSS dsk_fine_load
xlatch3 fine3 next3 ldf ldfb ldn ldnb sb3 VDD VSS dsk_fine_latch
xload3 sb3 n1 n2 VSS dsk_fine_load
xlatch4 fine4 next4 ldf ldfb ldn ldnb sb4 VDD VSS dsk_fine_latch
xload4 sb4 n1 n2 VSS dsk_fine_load
xlatch5 fine5 next5 ldf ldfb ldn ldnb sb5 VDD VSS dsk_fine_latch
xload5 sb5 n1 n2 VSS dsk_fine_load
xlatch6 fine6 next6 ldf ldfb ldn ldnb sb6 VDD VSS dsk_fine_latch
xload6 sb6 n1 n2 VSS dsk_fine_load
xlatch7 fine7 next7 ldf ldfb ldn ldnb sb7 VDD VSS dsk_fine_latch
xload7 sb7 n1 n2 VSS dsk_fine_load
xlatch8 fine8 next8 ldf ldfb ldn ldnb sb8 VDD VSS dsk_fine_latch
xload8 sb8 n1 n2 VSS dsk_fine_load
xlatch9 fine9 next9 ldf ldfb ldn ldnb sb9 VDD VSS dsk_fine_latch
xload9 sb9 n1 n2 VSS dsk_fine_load
xlatch10 fine10 next10 ldf ldfb ldn ldnb sb10 VDD VSS dsk_fine_latch
xload10 sb10 n1 n2 VSS dsk_fine_load
xlatch11 fine11 next11 ldf ldfb ldn ldnb sb11 VDD VSS dsk_fine_latch
xload11 sb11 n1 n2 VSS dsk_fine_load
xlatch12 fine12 next12 ldf ldfb ldn ldnb sb12 VDD VSS dsk_fine_latch
xload12 sb12 n1 n2 VSS dsk_fine_load
xlatch13 fine13 next13 ldf ldfb ldn ldnb sb13 VDD VSS dsk_fine_latch
xload13 sb13 n1 n2 VSS dsk_fine_load
xlatch14 fine14 next14 ldf ldfb ldn ldnb sb14 VDD VSS dsk_fine_latch
xload14 sb14 n1 n2 VSS dsk_fine_load
xlatch15 fine15 next15 ldf ldfb ldn ldnb sb15 VDD VSS dsk_fine_latch
xload15 sb15 n1 n2 VSS dsk_fine_load

.ends
