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

* LOGIC OUTPUTS, 0.6 ns after a CKIN rise with 50 ps edges (hand-off with K = 11)
vtagreset tagreset 0 pwl(0 {vdd} 3.2667n {vdd} 3.3167n 0 29.9339n 0 29.9839n {vdd} 38.2674n {vdd} 38.3174n 0)
vhandoff handoff 0 pwl(0 0 88.2684n 0 88.3184n {vdd} 101.6020n {vdd} 101.6520n 0)
vsel0 sel0 0 pwl(0 0 3.2667n 0 3.3167n {vdd} 9.9335n {vdd} 9.9835n 0)
vsel63 sel63 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 26.6005n {vdd} 26.6505n 0)
vsel32 sel32 0 pwl(0 0 38.2674n 0 38.3174n {vdd} 49.9343n {vdd} 49.9843n 0 61.6012n 0 61.6512n {vdd} 88.2684n {vdd} 88.3184n 0)
vsel33 sel33 0 pwl(0 0 49.9343n 0 49.9843n {vdd} 61.6012n {vdd} 61.6512n 0 88.2684n 0 88.3184n {vdd})
vfine0 fine0 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 61.6012n 0 61.6512n {vdd})
vfine1 fine1 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 61.6012n 0 61.6512n {vdd})
vfine2 fine2 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 61.6012n 0 61.6512n {vdd})
vfine3 fine3 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 61.6012n 0 61.6512n {vdd})
vfine4 fine4 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 61.6012n 0 61.6512n {vdd})
vfine5 fine5 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 61.6012n 0 61.6512n {vdd} 101.6020n {vdd} 101.6520n 0)
vfine6 fine6 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 61.6012n 0 61.6512n {vdd} 101.6020n {vdd} 101.6520n 0)
vfine7 fine7 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 61.6012n 0 61.6512n {vdd} 101.6020n {vdd} 101.6520n 0)
vfine8 fine8 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 71.6014n 0 71.6514n {vdd} 101.6020n {vdd} 101.6520n 0)
vfine9 fine9 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 71.6014n 0 71.6514n {vdd} 101.6020n {vdd} 101.6520n 0)
vfine10 fine10 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 71.6014n 0 71.6514n {vdd} 101.6020n {vdd} 101.6520n 0)
vfine11 fine11 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 71.6014n 0 71.6514n {vdd} 101.6020n {vdd} 101.6520n 0)
vfine12 fine12 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 71.6014n 0 71.6514n {vdd} 101.6020n {vdd} 101.6520n 0)
vfine13 fine13 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 71.6014n 0 71.6514n {vdd} 101.6020n {vdd} 101.6520n 0)
vfine14 fine14 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 71.6014n 0 71.6514n {vdd} 101.6020n {vdd} 101.6520n 0)
vfine15 fine15 0 pwl(0 0 9.9335n 0 9.9835n {vdd} 38.2674n {vdd} 38.3174n 0 71.6014n 0 71.6514n {vdd} 101.6020n {vdd} 101.6520n 0)
vnext0 next0 0 pwl(0 0 88.2684n 0 88.3184n {vdd})
vnext1 next1 0 pwl(0 0 88.2684n 0 88.3184n {vdd})
vnext2 next2 0 pwl(0 0 88.2684n 0 88.3184n {vdd})
vnext3 next3 0 pwl(0 0 88.2684n 0 88.3184n {vdd})
vnext4 next4 0 pwl(0 0 88.2684n 0 88.3184n {vdd})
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

.tran 5p {73*period+1n} 0 20p uic

* PER-EDGE DELAY, CKIN RISE r TO ITS OWN CKOUT RISE
* No edge is launched at rises 17 to 23 while the line drains after sel63, so from rise 24 on
* the output rise of launch r is r-9.
.meas tran e5 trig v(ckin) val={vdd/2} rise=5 targ v(ckout) val={vdd/2} rise=3
.meas tran e8 trig v(ckin) val={vdd/2} rise=8 targ v(ckout) val={vdd/2} rise=6
.meas tran e26 trig v(ckin) val={vdd/2} rise=26 targ v(ckout) val={vdd/2} rise=17
.meas tran e33 trig v(ckin) val={vdd/2} rise=33 targ v(ckout) val={vdd/2} rise=24
.meas tran e46 trig v(ckin) val={vdd/2} rise=46 targ v(ckout) val={vdd/2} rise=37
.meas tran e47 trig v(ckin) val={vdd/2} rise=47 targ v(ckout) val={vdd/2} rise=38
.meas tran e48 trig v(ckin) val={vdd/2} rise=48 targ v(ckout) val={vdd/2} rise=39
.meas tran e49 trig v(ckin) val={vdd/2} rise=49 targ v(ckout) val={vdd/2} rise=40
.meas tran e50 trig v(ckin) val={vdd/2} rise=50 targ v(ckout) val={vdd/2} rise=41
.meas tran e51 trig v(ckin) val={vdd/2} rise=51 targ v(ckout) val={vdd/2} rise=42
.meas tran e52 trig v(ckin) val={vdd/2} rise=52 targ v(ckout) val={vdd/2} rise=43
.meas tran e53 trig v(ckin) val={vdd/2} rise=53 targ v(ckout) val={vdd/2} rise=44
.meas tran e54 trig v(ckin) val={vdd/2} rise=54 targ v(ckout) val={vdd/2} rise=45
.meas tran e55 trig v(ckin) val={vdd/2} rise=55 targ v(ckout) val={vdd/2} rise=46
.meas tran e56 trig v(ckin) val={vdd/2} rise=56 targ v(ckout) val={vdd/2} rise=47
.meas tran e57 trig v(ckin) val={vdd/2} rise=57 targ v(ckout) val={vdd/2} rise=48
.meas tran e58 trig v(ckin) val={vdd/2} rise=58 targ v(ckout) val={vdd/2} rise=49
.meas tran e59 trig v(ckin) val={vdd/2} rise=59 targ v(ckout) val={vdd/2} rise=50
.meas tran e60 trig v(ckin) val={vdd/2} rise=60 targ v(ckout) val={vdd/2} rise=51
.meas tran e61 trig v(ckin) val={vdd/2} rise=61 targ v(ckout) val={vdd/2} rise=52
.meas tran e62 trig v(ckin) val={vdd/2} rise=62 targ v(ckout) val={vdd/2} rise=53
.meas tran e63 trig v(ckin) val={vdd/2} rise=63 targ v(ckout) val={vdd/2} rise=54
.meas tran e64 trig v(ckin) val={vdd/2} rise=64 targ v(ckout) val={vdd/2} rise=55
.meas tran e65 trig v(ckin) val={vdd/2} rise=65 targ v(ckout) val={vdd/2} rise=56
.meas tran e66 trig v(ckin) val={vdd/2} rise=66 targ v(ckout) val={vdd/2} rise=57
.meas tran e67 trig v(ckin) val={vdd/2} rise=67 targ v(ckout) val={vdd/2} rise=58
.meas tran e68 trig v(ckin) val={vdd/2} rise=68 targ v(ckout) val={vdd/2} rise=59
.meas tran e69 trig v(ckin) val={vdd/2} rise=69 targ v(ckout) val={vdd/2} rise=60

* POWER OVER THREE CYCLES AT SEL32, FINE 8
.meas tran isupply avg i(vsupply) from=66.0013n to=71.0014n

* FIGURES
.meas tran min_delay_ns param='e5*1e9'
.meas tran range_ns param='(e8-e5)*1e9'
.meas tran coarse_step_ps param='(e33-e26)*1e12'
.meas tran fine_step_ps param='(e49-e26)*1e12/16'
.meas tran fine_span_steps param='(e49-e26)/(e33-e26)'
.meas tran handoff_late param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(e46,e47),e48),e49),e50),e51),e52),e53),e54),e55),e56),e57),e58),e59),e60),e61),e62),e63),e64),e65),e66),e67),e68),e69)'
.meas tran handoff_early param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(e46,e47),e48),e49),e50),e51),e52),e53),e54),e55),e56),e57),e58),e59),e60),e61),e62),e63),e64),e65),e66),e67),e68),e69)'
.meas tran handoff_jitter_pp_ps param='(handoff_late-handoff_early)*1e12'
.meas tran power_mw param='-isupply*vdd*1e3'

.end
