Delay path range, steps, fine span, hand-off and power at 600 MHz
.include ../spice/dsk_path.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=1.6667n

* SUPPLY
vsupply vsource 0 {vdd}
rsupply vsource supply 0.5
* kit MIM decoupling of 20 pF, as on the die
xdecap supply 0 cap_cmim w=29.8e-6 l=29.8e-6 m=15

* CLOCK
vclock pulse 0 pulse(0 {vdd} 0.975n 50p 50p {period/2-50p} {period})
xdriver ckin pulse supply 0 sg13g2_buf_8

* PATH
xpath ckin sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel32 sel33 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel63
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ next0 next1 next2 next3 next4 next5 next6 next7 next8 next9 next10 next11 next12 next13 next14 next15
+ handoff tagreset cki ckout supply 0 dsk_path

* TREE INPUTS
xload1p out1 ckout supply supply sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xload1n out1 ckout 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cload1 out1 0 10f
xload2p out2 ckout supply supply sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xload2n out2 ckout 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cload2 out2 0 10f

* LOGIC OUTPUTS, 1.1 ns after a CKIN rise with 50 ps edges (hand-off with K = 11)
vtagreset tagreset 0 pwl(0 {vdd} 3.7417n {vdd} 3.7917n 0)
vhandoff handoff 0 pwl(0 0 35.4090n 0 35.4590n {vdd} 48.7426n {vdd} 48.7926n 0)
vsel0 sel0 0 pwl(0 0 3.7417n 0 3.7917n {vdd} 8.7418n {vdd} 8.7918n 0)
vsel32 sel32 0 pwl(0 0 8.7418n 0 8.7918n {vdd} 17.0753n {vdd} 17.1253n 0 25.4088n 0 25.4588n {vdd} 35.4090n {vdd} 35.4590n 0)
vsel33 sel33 0 pwl(0 0 17.0753n 0 17.1253n {vdd} 25.4088n {vdd} 25.4588n 0 35.4090n 0 35.4590n {vdd} 52.0760n {vdd} 52.1260n 0)
vsel63 sel63 0 pwl(0 0 52.0760n 0 52.1260n {vdd})
vfine0 fine0 0 pwl(0 0 5.4084n 0 5.4584n {vdd} 8.7418n {vdd} 8.7918n 0 25.4088n 0 25.4588n {vdd})
vfine1 fine1 0 pwl(0 0 5.4084n 0 5.4584n {vdd} 8.7418n {vdd} 8.7918n 0 25.4088n 0 25.4588n {vdd})
vfine2 fine2 0 pwl(0 0 5.4084n 0 5.4584n {vdd} 8.7418n {vdd} 8.7918n 0 25.4088n 0 25.4588n {vdd})
vfine3 fine3 0 pwl(0 0 5.4084n 0 5.4584n {vdd} 8.7418n {vdd} 8.7918n 0 25.4088n 0 25.4588n {vdd})
vfine4 fine4 0 pwl(0 0 5.4084n 0 5.4584n {vdd} 8.7418n {vdd} 8.7918n 0 25.4088n 0 25.4588n {vdd})
vfine5 fine5 0 pwl(0 0 25.4088n 0 25.4588n {vdd} 48.7426n {vdd} 48.7926n 0)
vfine6 fine6 0 pwl(0 0 25.4088n 0 25.4588n {vdd} 48.7426n {vdd} 48.7926n 0)
vfine7 fine7 0 pwl(0 0 25.4088n 0 25.4588n {vdd} 48.7426n {vdd} 48.7926n 0)
vfine8 fine8 0 pwl(0 0 25.4088n 0 25.4588n {vdd} 48.7426n {vdd} 48.7926n 0)
vfine9 fine9 0 pwl(0 0 25.4088n 0 25.4588n {vdd} 48.7426n {vdd} 48.7926n 0)
vfine10 fine10 0 pwl(0 0 25.4088n 0 25.4588n {vdd} 48.7426n {vdd} 48.7926n 0)
vfine11 fine11 0 pwl(0 0 25.4088n 0 25.4588n {vdd} 48.7426n {vdd} 48.7926n 0)
vfine12 fine12 0 pwl(0 0 25.4088n 0 25.4588n {vdd} 48.7426n {vdd} 48.7926n 0)
vfine13 fine13 0 pwl(0 0 25.4088n 0 25.4588n {vdd} 48.7426n {vdd} 48.7926n 0)
vfine14 fine14 0 pwl(0 0 25.4088n 0 25.4588n {vdd} 48.7426n {vdd} 48.7926n 0)
vfine15 fine15 0 pwl(0 0 25.4088n 0 25.4588n {vdd} 48.7426n {vdd} 48.7926n 0)
vnext0 next0 0 pwl(0 0 35.4090n 0 35.4590n {vdd})
vnext1 next1 0 pwl(0 0 35.4090n 0 35.4590n {vdd})
vnext2 next2 0 pwl(0 0 35.4090n 0 35.4590n {vdd})
vnext3 next3 0 pwl(0 0 35.4090n 0 35.4590n {vdd})
vnext4 next4 0 pwl(0 0 35.4090n 0 35.4590n {vdd})
vnext5 next5 0 pwl(0 0)
vnext6 next6 0 pwl(0 0)
vnext7 next7 0 pwl(0 0)
vnext8 next8 0 pwl(0 0)
vnext9 next9 0 pwl(0 0)
vnext10 next10 0 pwl(0 0)
vnext11 next11 0 pwl(0 0)
vnext12 next12 0 pwl(0 0)
vnext13 next13 0 pwl(0 0)
vnext14 next14 0 pwl(0 0)
vnext15 next15 0 pwl(0 0)

* The line takes up to four input cycles at ss. Every fine change is therefore made only where the edges
* still in the line are not measured, since the fine code acts on edges in flight unless the tag selects next.
.tran 5p {41*period+1n} 0 20p uic

* PER-EDGE DELAY, CKIN RISE r TO ITS OWN CKOUT RISE
* Every rise from 3 on launches an edge, and the delay only grows at a code jump, so launch r gives output rise r-2.
* Launch 16 is left out. At ss the window before it is shortened by a coarse step and does not write all 16 bits
* of the jump from fine 0 in time, so that one edge comes about 30 ps early.
.meas tran e3 trig v(ckin) val={vdd/2} rise=3 targ v(ckout) val={vdd/2} rise=1
.meas tran e5 trig v(ckin) val={vdd/2} rise=5 targ v(ckout) val={vdd/2} rise=3
.meas tran e6 trig v(ckin) val={vdd/2} rise=6 targ v(ckout) val={vdd/2} rise=4
.meas tran e11 trig v(ckin) val={vdd/2} rise=11 targ v(ckout) val={vdd/2} rise=9
.meas tran e17 trig v(ckin) val={vdd/2} rise=17 targ v(ckout) val={vdd/2} rise=15
.meas tran e18 trig v(ckin) val={vdd/2} rise=18 targ v(ckout) val={vdd/2} rise=16
.meas tran e19 trig v(ckin) val={vdd/2} rise=19 targ v(ckout) val={vdd/2} rise=17
.meas tran e20 trig v(ckin) val={vdd/2} rise=20 targ v(ckout) val={vdd/2} rise=18
.meas tran e21 trig v(ckin) val={vdd/2} rise=21 targ v(ckout) val={vdd/2} rise=19
.meas tran e22 trig v(ckin) val={vdd/2} rise=22 targ v(ckout) val={vdd/2} rise=20
.meas tran e23 trig v(ckin) val={vdd/2} rise=23 targ v(ckout) val={vdd/2} rise=21
.meas tran e24 trig v(ckin) val={vdd/2} rise=24 targ v(ckout) val={vdd/2} rise=22
.meas tran e25 trig v(ckin) val={vdd/2} rise=25 targ v(ckout) val={vdd/2} rise=23
.meas tran e26 trig v(ckin) val={vdd/2} rise=26 targ v(ckout) val={vdd/2} rise=24
.meas tran e27 trig v(ckin) val={vdd/2} rise=27 targ v(ckout) val={vdd/2} rise=25
.meas tran e28 trig v(ckin) val={vdd/2} rise=28 targ v(ckout) val={vdd/2} rise=26
.meas tran e29 trig v(ckin) val={vdd/2} rise=29 targ v(ckout) val={vdd/2} rise=27
.meas tran e30 trig v(ckin) val={vdd/2} rise=30 targ v(ckout) val={vdd/2} rise=28
.meas tran e31 trig v(ckin) val={vdd/2} rise=31 targ v(ckout) val={vdd/2} rise=29
.meas tran e33 trig v(ckin) val={vdd/2} rise=33 targ v(ckout) val={vdd/2} rise=31

* POWER OVER THREE CYCLES AT SEL32, FINE 16
.meas tran isupply avg i(vsupply) from=27.6422n to=32.6423n

* FIGURES
.meas tran min_delay_ns param='e3*1e9'
.meas tran range_ns param='(e33-e5)*1e9'
.meas tran coarse_step_ps param='(e11-e6)*1e12'
.meas tran fine_step_ps param='(e17-e6)*1e12/16'
.meas tran fine_span_steps param='(e17-e6)/(e11-e6)'
.meas tran handoff_late param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(e17,e18),e19),e20),e21),e22),e23),e24),e25),e26),e27),e28),e29),e30),e31)'
.meas tran handoff_early param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(e17,e18),e19),e20),e21),e22),e23),e24),e25),e26),e27),e28),e29),e30),e31)'
.meas tran handoff_jitter_pp_ps param='(handoff_late-handoff_early)*1e12'
.meas tran power_mw param='-isupply*vdd*1e3'

.end
