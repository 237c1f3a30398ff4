Divide-by-4 logic clock at 1.5 GHz input
.include ../spice/dsk_div4.sp
.include ../spice/dsk_pd.sp
.include ../spice/dsk_retime.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=666.7p
.param first=0.3n

* SUPPLY AND INPUT
vsupply vdd 0 {vdd}
vclock pulse 0 pulse(0 {vdd} {first} 30p 30p {period/2-30p} {period})
xdriver ckin pulse vdd 0 sg13g2_buf_8
xrefbuf ckin ref vdd 0 dsk_refbuf

* REF LOADS
xpd ref ref early late vdd 0 dsk_pd
xstop1 ref vdd 0 dsk_clock_tdcpin
xstop2 ref vdd 0 dsk_clock_tdcpin

* DIVIDER AND ITS LOAD
xdiv ref logic vdd 0 dsk_div4
xretime logic early late early_logic late_logic vdd 0 dsk_retime
cwire logic 0 10f

* Started from zero rather than an operating point, which fails at ss, 1.14 V and -40 C.
.tran 2p {first+28*period} uic

* OUTPUT PERIODS AFTER START-UP
.meas tran rise3 when v(logic)={vdd/2} rise=3
.meas tran rise4 when v(logic)={vdd/2} rise=4
.meas tran rise5 when v(logic)={vdd/2} rise=5
.meas tran rise6 when v(logic)={vdd/2} rise=6
.meas tran high_mean avg v(logic) from={first+8*period} to={first+24*period}

* FIGURES
.meas tran period1_ps param='(rise4-rise3)*1e12'
.meas tran period2_ps param='(rise5-rise4)*1e12'
.meas tran period3_ps param='(rise6-rise5)*1e12'
.meas tran div_ok param='(abs(rise4-rise3-4*period) < 0.1*period) && (abs(rise5-rise4-4*period) < 0.1*period) && (abs(rise6-rise5-4*period) < 0.1*period) ? 1 : 0'
.meas tran duty_pct param='high_mean/vdd*100'

.end
