Phase detector window and centre, fb walking through ref by 1 ps a cycle
.include ../spice/dsk_div4.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=1.6667n
.param step=1p
.param start=-28p
.param cycles=56
.param first=0.5n

* SUPPLY
vsupply vdd 0 {vdd}

* REF AND FB SOURCES
* fb runs one step a cycle slower than ref, so its offset walks from start upwards.
vref pulse_ref 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})
vfb pulse_fb 0 pulse(0 {vdd} {first+start} 50p 50p {(period+step)/2-50p} {period+step})
xdriver_ref ckin pulse_ref vdd 0 sg13g2_buf_8
xdriver_fb leaf pulse_fb vdd 0 sg13g2_buf_8

* BUFFERS WITH THEIR LOADS
xrefbuf ckin ref vdd 0 dsk_refbuf
xfbbuf leaf fb vdd 0 dsk_refbuf
xdiv ref logic vdd 0 dsk_div4
xstop1 ref vdd 0 dsk_clock_tdcpin
xstop2 ref vdd 0 dsk_clock_tdcpin
xstart1 fb vdd 0 dsk_clock_tdcpin
xstart2 fb vdd 0 dsk_clock_tdcpin
xdummy fb dummy vdd 0 dsk_clock_inv

* DETECTOR AND RETIME FLOPS
xpd ref fb early late vdd 0 dsk_pd
xretime logic early late early_logic late_logic vdd 0 dsk_retime

.tran 5p {first+(cycles+0.5)*period}

* WINDOW EDGES
* Cycle k has fb at start + k*step from ref, and both outputs change about 250 ps after ref edge k.
.meas tran ref_first when v(ref)={vdd/2} rise=1
.meas tran early_end when v(early)={vdd/2} fall=last
.meas tran late_begin when v(late)={vdd/2} rise=last
.meas tran overlap max par('v(early)*v(late)') from={first+2*period} to={first+cycles*period}

* FIGURES
.meas tran early_cycle param='floor((early_end-ref_first)/period+0.5)'
.meas tran late_cycle param='floor((late_begin-ref_first)/period+0.5)'
.meas tran window_ps param='(late_cycle-early_cycle)*step*1e12'
.meas tran center_offset_ps param='abs(start+(early_cycle+late_cycle-1)*step/2)*1e12'
.meas tran both_high param='overlap/(vdd*vdd)'

.end
