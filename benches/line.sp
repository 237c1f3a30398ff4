Delay path range, steps, fine span, hand-offs in both directions and power at 600 MHz
.include ../spice/dsk_path.sp
.include ../spice/dsk_fine.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=1.6667n
.param tupdate=2.1n

* HAND-OFF RATIOS
* k_up and k_down are the logic's KRATIO values after reset, and a test holds them to the RTL.
* The hand-offs start from fine 11, so the deck takes K_up up to 11 and K_down - K_up up to 5.
.param k_up=11 k_down=11
.param mid=11 after_up={mid-k_up} after_down={mid-k_up+k_down}
.func level(index, count) {(index < count) ? vdd : 0}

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

* LOGIC OUTPUTS
* Update n comes 1.1 ns after CKIN rise n, with 50 ps edges, and acts first on launch n+1.
*   launch 3         sel0, fine 0
*   launch 5         sel0, fine 11
*   launch 7         sel0, fine 16
*   launches 8-10    sel32, fine 11
*   launches 11-14   up hand-off, sel33 with next = 11 - K_up under the tag
*   launches 15-18   sel33, fine 11 - K_up
*   launches 19-22   down hand-off, sel32 with next = 11 - K_up + K_down under the tag
*   launch 23        sel32, fine 11 - K_up + K_down
*   launch 24        sel33, the same fine code
*   launch 25        sel63, the same fine code
* Launches 4 and 6 are left out with tagreset asserted, so each
* jump of the fine code at sel0 gets a whole window even at ss. Every hand-off holds handoff for four
* launches, the flight time at sel33 at ss, and next then stays put for four more launches, because
* edges still in the line under the tag read next when they reach the fine section.
* Static figures are taken only after a step up of the coarse code. After a step down the low phase of
* ckd is one stage shorter, which at ss leaves the loaded fine section too little time to settle.
vtagreset tagreset 0 pwl(0 {vdd} {tupdate+1*period} {vdd} {tupdate+1*period+50p} 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {vdd} {tupdate+3*period} {vdd} {tupdate+3*period+50p} 0 {tupdate+4*period} 0 {tupdate+4*period+50p} {vdd} {tupdate+5*period} {vdd} {tupdate+5*period+50p} 0)
vhandoff handoff 0 pwl(0 0 {tupdate+9*period} 0 {tupdate+9*period+50p} {vdd} {tupdate+13*period} {vdd} {tupdate+13*period+50p} 0 {tupdate+17*period} 0 {tupdate+17*period+50p} {vdd} {tupdate+21*period} {vdd} {tupdate+21*period+50p} 0)
vsel0 sel0 0 pwl(0 0 {tupdate+1*period} 0 {tupdate+1*period+50p} {vdd} {tupdate+2*period} {vdd} {tupdate+2*period+50p} 0 {tupdate+3*period} 0 {tupdate+3*period+50p} {vdd} {tupdate+4*period} {vdd} {tupdate+4*period+50p} 0 {tupdate+5*period} 0 {tupdate+5*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} 0)
vsel32 sel32 0 pwl(0 0 {tupdate+6*period} 0 {tupdate+6*period+50p} {vdd} {tupdate+9*period} {vdd} {tupdate+9*period+50p} 0 {tupdate+17*period} 0 {tupdate+17*period+50p} {vdd} {tupdate+22*period} {vdd} {tupdate+22*period+50p} 0)
vsel33 sel33 0 pwl(0 0 {tupdate+9*period} 0 {tupdate+9*period+50p} {vdd} {tupdate+17*period} {vdd} {tupdate+17*period+50p} 0 {tupdate+22*period} 0 {tupdate+22*period+50p} {vdd} {tupdate+23*period} {vdd} {tupdate+23*period+50p} 0)
vsel63 sel63 0 pwl(0 0 {tupdate+23*period} 0 {tupdate+23*period+50p} {vdd})
vfine0 fine0 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(0,mid)} {tupdate+4*period} {level(0,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(0,mid)} {tupdate+13*period} {level(0,mid)} {tupdate+13*period+50p} {level(0,after_up)} {tupdate+21*period} {level(0,after_up)} {tupdate+21*period+50p} {level(0,after_down)})
vfine1 fine1 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(1,mid)} {tupdate+4*period} {level(1,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(1,mid)} {tupdate+13*period} {level(1,mid)} {tupdate+13*period+50p} {level(1,after_up)} {tupdate+21*period} {level(1,after_up)} {tupdate+21*period+50p} {level(1,after_down)})
vfine2 fine2 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(2,mid)} {tupdate+4*period} {level(2,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(2,mid)} {tupdate+13*period} {level(2,mid)} {tupdate+13*period+50p} {level(2,after_up)} {tupdate+21*period} {level(2,after_up)} {tupdate+21*period+50p} {level(2,after_down)})
vfine3 fine3 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(3,mid)} {tupdate+4*period} {level(3,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(3,mid)} {tupdate+13*period} {level(3,mid)} {tupdate+13*period+50p} {level(3,after_up)} {tupdate+21*period} {level(3,after_up)} {tupdate+21*period+50p} {level(3,after_down)})
vfine4 fine4 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(4,mid)} {tupdate+4*period} {level(4,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(4,mid)} {tupdate+13*period} {level(4,mid)} {tupdate+13*period+50p} {level(4,after_up)} {tupdate+21*period} {level(4,after_up)} {tupdate+21*period+50p} {level(4,after_down)})
vfine5 fine5 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(5,mid)} {tupdate+4*period} {level(5,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(5,mid)} {tupdate+13*period} {level(5,mid)} {tupdate+13*period+50p} {level(5,after_up)} {tupdate+21*period} {level(5,after_up)} {tupdate+21*period+50p} {level(5,after_down)})
vfine6 fine6 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(6,mid)} {tupdate+4*period} {level(6,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(6,mid)} {tupdate+13*period} {level(6,mid)} {tupdate+13*period+50p} {level(6,after_up)} {tupdate+21*period} {level(6,after_up)} {tupdate+21*period+50p} {level(6,after_down)})
vfine7 fine7 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(7,mid)} {tupdate+4*period} {level(7,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(7,mid)} {tupdate+13*period} {level(7,mid)} {tupdate+13*period+50p} {level(7,after_up)} {tupdate+21*period} {level(7,after_up)} {tupdate+21*period+50p} {level(7,after_down)})
vfine8 fine8 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(8,mid)} {tupdate+4*period} {level(8,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(8,mid)} {tupdate+13*period} {level(8,mid)} {tupdate+13*period+50p} {level(8,after_up)} {tupdate+21*period} {level(8,after_up)} {tupdate+21*period+50p} {level(8,after_down)})
vfine9 fine9 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(9,mid)} {tupdate+4*period} {level(9,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(9,mid)} {tupdate+13*period} {level(9,mid)} {tupdate+13*period+50p} {level(9,after_up)} {tupdate+21*period} {level(9,after_up)} {tupdate+21*period+50p} {level(9,after_down)})
vfine10 fine10 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(10,mid)} {tupdate+4*period} {level(10,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(10,mid)} {tupdate+13*period} {level(10,mid)} {tupdate+13*period+50p} {level(10,after_up)} {tupdate+21*period} {level(10,after_up)} {tupdate+21*period+50p} {level(10,after_down)})
vfine11 fine11 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(11,mid)} {tupdate+4*period} {level(11,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(11,mid)} {tupdate+13*period} {level(11,mid)} {tupdate+13*period+50p} {level(11,after_up)} {tupdate+21*period} {level(11,after_up)} {tupdate+21*period+50p} {level(11,after_down)})
vfine12 fine12 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(12,mid)} {tupdate+4*period} {level(12,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(12,mid)} {tupdate+13*period} {level(12,mid)} {tupdate+13*period+50p} {level(12,after_up)} {tupdate+21*period} {level(12,after_up)} {tupdate+21*period+50p} {level(12,after_down)})
vfine13 fine13 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(13,mid)} {tupdate+4*period} {level(13,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(13,mid)} {tupdate+13*period} {level(13,mid)} {tupdate+13*period+50p} {level(13,after_up)} {tupdate+21*period} {level(13,after_up)} {tupdate+21*period+50p} {level(13,after_down)})
vfine14 fine14 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(14,mid)} {tupdate+4*period} {level(14,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(14,mid)} {tupdate+13*period} {level(14,mid)} {tupdate+13*period+50p} {level(14,after_up)} {tupdate+21*period} {level(14,after_up)} {tupdate+21*period+50p} {level(14,after_down)})
vfine15 fine15 0 pwl(0 0 {tupdate+2*period} 0 {tupdate+2*period+50p} {level(15,mid)} {tupdate+4*period} {level(15,mid)} {tupdate+4*period+50p} {vdd} {tupdate+6*period} {vdd} {tupdate+6*period+50p} {level(15,mid)} {tupdate+13*period} {level(15,mid)} {tupdate+13*period+50p} {level(15,after_up)} {tupdate+21*period} {level(15,after_up)} {tupdate+21*period+50p} {level(15,after_down)})
vnext0 next0 0 pwl(0 {level(0,after_up)} {tupdate+17*period} {level(0,after_up)} {tupdate+17*period+50p} {level(0,after_down)})
vnext1 next1 0 pwl(0 {level(1,after_up)} {tupdate+17*period} {level(1,after_up)} {tupdate+17*period+50p} {level(1,after_down)})
vnext2 next2 0 pwl(0 {level(2,after_up)} {tupdate+17*period} {level(2,after_up)} {tupdate+17*period+50p} {level(2,after_down)})
vnext3 next3 0 pwl(0 {level(3,after_up)} {tupdate+17*period} {level(3,after_up)} {tupdate+17*period+50p} {level(3,after_down)})
vnext4 next4 0 pwl(0 {level(4,after_up)} {tupdate+17*period} {level(4,after_up)} {tupdate+17*period+50p} {level(4,after_down)})
vnext5 next5 0 pwl(0 {level(5,after_up)} {tupdate+17*period} {level(5,after_up)} {tupdate+17*period+50p} {level(5,after_down)})
vnext6 next6 0 pwl(0 {level(6,after_up)} {tupdate+17*period} {level(6,after_up)} {tupdate+17*period+50p} {level(6,after_down)})
vnext7 next7 0 pwl(0 {level(7,after_up)} {tupdate+17*period} {level(7,after_up)} {tupdate+17*period+50p} {level(7,after_down)})
vnext8 next8 0 pwl(0 {level(8,after_up)} {tupdate+17*period} {level(8,after_up)} {tupdate+17*period+50p} {level(8,after_down)})
vnext9 next9 0 pwl(0 {level(9,after_up)} {tupdate+17*period} {level(9,after_up)} {tupdate+17*period+50p} {level(9,after_down)})
vnext10 next10 0 pwl(0 {level(10,after_up)} {tupdate+17*period} {level(10,after_up)} {tupdate+17*period+50p} {level(10,after_down)})
vnext11 next11 0 pwl(0 {level(11,after_up)} {tupdate+17*period} {level(11,after_up)} {tupdate+17*period+50p} {level(11,after_down)})
vnext12 next12 0 pwl(0 {level(12,after_up)} {tupdate+17*period} {level(12,after_up)} {tupdate+17*period+50p} {level(12,after_down)})
vnext13 next13 0 pwl(0 {level(13,after_up)} {tupdate+17*period} {level(13,after_up)} {tupdate+17*period+50p} {level(13,after_down)})
vnext14 next14 0 pwl(0 {level(14,after_up)} {tupdate+17*period} {level(14,after_up)} {tupdate+17*period+50p} {level(14,after_down)})
vnext15 next15 0 pwl(0 {level(15,after_up)} {tupdate+17*period} {level(15,after_up)} {tupdate+17*period+50p} {level(15,after_down)})

* The last edge takes up to seven input cycles at sel63 at ss.
.tran 5p {24*period+13n} 0 20p uic

* PER-EDGE DELAY, CKIN RISE n TO ITS OWN CKOUT RISE
* No edge overtakes another, so with launches 4 and 6 left out launch n gives output rise n-4 from 7 on.
.meas tran e3 trig v(ckin) val={vdd/2} rise=3 targ v(ckout) val={vdd/2} rise=1
.meas tran e5 trig v(ckin) val={vdd/2} rise=5 targ v(ckout) val={vdd/2} rise=2
.meas tran e7 trig v(ckin) val={vdd/2} rise=7 targ v(ckout) val={vdd/2} rise=3
.meas tran e8 trig v(ckin) val={vdd/2} rise=8 targ v(ckout) val={vdd/2} rise=4
.meas tran e9 trig v(ckin) val={vdd/2} rise=9 targ v(ckout) val={vdd/2} rise=5
.meas tran e10 trig v(ckin) val={vdd/2} rise=10 targ v(ckout) val={vdd/2} rise=6
.meas tran e11 trig v(ckin) val={vdd/2} rise=11 targ v(ckout) val={vdd/2} rise=7
.meas tran e12 trig v(ckin) val={vdd/2} rise=12 targ v(ckout) val={vdd/2} rise=8
.meas tran e13 trig v(ckin) val={vdd/2} rise=13 targ v(ckout) val={vdd/2} rise=9
.meas tran e14 trig v(ckin) val={vdd/2} rise=14 targ v(ckout) val={vdd/2} rise=10
.meas tran e15 trig v(ckin) val={vdd/2} rise=15 targ v(ckout) val={vdd/2} rise=11
.meas tran e16 trig v(ckin) val={vdd/2} rise=16 targ v(ckout) val={vdd/2} rise=12
.meas tran e17 trig v(ckin) val={vdd/2} rise=17 targ v(ckout) val={vdd/2} rise=13
.meas tran e18 trig v(ckin) val={vdd/2} rise=18 targ v(ckout) val={vdd/2} rise=14
.meas tran e19 trig v(ckin) val={vdd/2} rise=19 targ v(ckout) val={vdd/2} rise=15
.meas tran e20 trig v(ckin) val={vdd/2} rise=20 targ v(ckout) val={vdd/2} rise=16
.meas tran e21 trig v(ckin) val={vdd/2} rise=21 targ v(ckout) val={vdd/2} rise=17
.meas tran e22 trig v(ckin) val={vdd/2} rise=22 targ v(ckout) val={vdd/2} rise=18
.meas tran e23 trig v(ckin) val={vdd/2} rise=23 targ v(ckout) val={vdd/2} rise=19
.meas tran e24 trig v(ckin) val={vdd/2} rise=24 targ v(ckout) val={vdd/2} rise=20
.meas tran e25 trig v(ckin) val={vdd/2} rise=25 targ v(ckout) val={vdd/2} rise=21

* POWER OVER TWO CYCLES AT SEL32, FINE 11
.meas tran isupply avg i(vsupply) from={1n+7*period} to={1n+9*period}

* FIGURES
.meas tran min_delay_ns param='e3*1e9'
.meas tran range_ns param='(e25-e5)*1e9'
.meas tran coarse_step_ps param='(e24-e23)*1e12'
.meas tran fine_step_ps param='(e7-e3)*1e12/16'
.meas tran fine_span_steps param='(e7-e3)/(e24-e23)'
.meas tran fine_per_coarse param='16*(e24-e23)/(e7-e3)'

* HAND-OFFS
* Each window holds two launches before the new coarse code, the four under the tag and those after.
.meas tran handoff_up_ps param='(e15-e10)*1e12'
.meas tran handoff_down_ps param='(e23-e18)*1e12'
.meas tran jitter_up_pp_ps param='(max(max(max(max(max(max(max(e9,e10),e11),e12),e13),e14),e15),e16)-min(min(min(min(min(min(min(e9,e10),e11),e12),e13),e14),e15),e16))*1e12'
.meas tran jitter_down_pp_ps param='(max(max(max(max(max(max(e17,e18),e19),e20),e21),e22),e23)-min(min(min(min(min(min(e17,e18),e19),e20),e21),e22),e23))*1e12'
.meas tran handoff_jitter_pp_ps param='max(jitter_up_pp_ps,jitter_down_pp_ps)'
.meas tran power_mw param='-isupply*vdd*1e3'

.end
