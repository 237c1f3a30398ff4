Reference and feedback buffer delay match for sharp and slow input edges
.include ../spice/dsk_div4.sp
.include ../spice/dsk_pd.sp
.include ../spice/dsk_retime.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=1.6667n
.param rsharp=30 rslow=1200 csharp=1f cslow=15f

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vblocks vblocks 0 {vdd}
vclock pulse 0 pulse(0 {vdd} 0.2n 50p 50p {period/2-50p} {period})
xdriver1 clock1 pulse vdd 0 sg13g2_buf_8
xdriver2 clock2 pulse vdd 0 sg13g2_buf_8
xdriver3 clock3 pulse vdd 0 sg13g2_buf_8
xdriver4 clock4 pulse vdd 0 sg13g2_buf_8

* EDGE SHAPING
rsharp1 clock1 sharp1 {rsharp}
csharp1 sharp1 0 {csharp}
rslow1 clock2 slow1 {rslow}
cslow1 slow1 0 {cslow}
rsharp2 clock3 sharp2 {rsharp}
csharp2 sharp2 0 {csharp}
rslow2 clock4 slow2 {rslow}
cslow2 slow2 0 {cslow}

* PAIR 1, REFBUF SHARP AND FBBUF SLOW
* Pair 1 sits on its own supply for the power figure, with the retime flops it clocks.
xref1 sharp1 ref1 vblocks 0 dsk_refbuf
xfb1 slow1 fb1 vblocks 0 dsk_refbuf
xpd1 ref1 fb1 early1 late1 vblocks 0 dsk_pd
xdiv1 ref1 logic1 vblocks 0 dsk_div4
xretime1 logic1 early1 late1 early_logic1 late_logic1 vblocks 0 dsk_retime
xstop1a ref1 vdd 0 dsk_clock_tdcpin
xstop1b ref1 vdd 0 dsk_clock_tdcpin
xstart1a fb1 vdd 0 dsk_clock_tdcpin
xstart1b fb1 vdd 0 dsk_clock_tdcpin
xdummy1 fb1 dummy1 vblocks 0 dsk_clock_inv

* PAIR 2, REFBUF SLOW AND FBBUF SHARP
xref2 slow2 ref2 vdd 0 dsk_refbuf
xfb2 sharp2 fb2 vdd 0 dsk_refbuf
xpd2 ref2 fb2 early2 late2 vdd 0 dsk_pd
xdiv2 ref2 logic2 vdd 0 dsk_div4
xstop2a ref2 vdd 0 dsk_clock_tdcpin
xstop2b ref2 vdd 0 dsk_clock_tdcpin
xstart2a fb2 vdd 0 dsk_clock_tdcpin
xstart2b fb2 vdd 0 dsk_clock_tdcpin
xdummy2 fb2 dummy2 vdd 0 dsk_clock_inv

* Started from zero rather than an operating point, which fails at ss, 1.14 V and -40 C.
* Edges are counted from 0.15 ns, after the drivers' start-up and before the first clock edge.
.tran 2p {9*period} uic

* INPUT EDGES
.meas tran sharp_rise trig v(sharp1) val={0.2*vdd} td=0.15n rise=2 targ v(sharp1) val={0.8*vdd} td=0.15n rise=2
.meas tran slow_rise trig v(slow1) val={0.2*vdd} td=0.15n rise=2 targ v(slow1) val={0.8*vdd} td=0.15n rise=2

* RISING DELAYS
.meas tran ref1_delay trig v(sharp1) val={vdd/2} td=0.15n rise=2 targ v(ref1) val={vdd/2} td=0.15n rise=2
.meas tran fb1_delay trig v(slow1) val={vdd/2} td=0.15n rise=2 targ v(fb1) val={vdd/2} td=0.15n rise=2
.meas tran ref2_delay trig v(slow2) val={vdd/2} td=0.15n rise=2 targ v(ref2) val={vdd/2} td=0.15n rise=2
.meas tran fb2_delay trig v(sharp2) val={vdd/2} td=0.15n rise=2 targ v(fb2) val={vdd/2} td=0.15n rise=2

* FALLING DELAYS
.meas tran ref1_fall trig v(sharp1) val={vdd/2} td=0.15n fall=2 targ v(ref1) val={vdd/2} td=0.15n fall=2
.meas tran fb1_fall trig v(slow1) val={vdd/2} td=0.15n fall=2 targ v(fb1) val={vdd/2} td=0.15n fall=2

* POWER OVER ONE LOGIC CYCLE
.meas tran block_current avg i(vblocks) from={0.2n+4*period} to={0.2n+8*period}

* FIGURES
.meas tran power_mw param='-block_current*vdd*1e3'
.meas tran sharp_edge_ps param='sharp_rise*1e12'
.meas tran slow_edge_ps param='slow_rise*1e12'
.meas tran delay_ps param='ref1_delay*1e12'
.meas tran mismatch_ps param='max(abs(fb1_delay-ref1_delay),abs(fb2_delay-ref2_delay))*1e12'
.meas tran mismatch_fall_ps param='abs(fb1_fall-ref1_fall)*1e12'

.end
