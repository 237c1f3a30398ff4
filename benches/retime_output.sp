Retime flop clock-to-output into the logic's input
.include ../spice/dsk_retime.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=6.667n
.param first=1n

* CLOCK
* A kit buffer stands in for the divider's output stage, with the logic's clock root and its wire.
vsupply vdd 0 {vdd}
vclock pulse 0 pulse(0 {vdd} {first} 60p 60p {period/2-60p} {period})
xclock clk_logic pulse vdd 0 sg13g2_buf_2
xroot root clk_logic vdd 0 sg13g2_buf_4
cwclock clk_logic 0 10f

* DATA
* Both inputs rise three quarters of a cycle before the third clock rise and fall as long before the fourth.
vdata data 0 pulse(0 {vdd} {first+1.25*period} 60p 60p {period-60p} {2*period})
xdata_early early_in data vdd 0 sg13g2_buf_1
xdata_late late_in data vdd 0 sg13g2_buf_1
xretime clk_logic early_in late_in early late vdd 0 dsk_retime

* LOADS
* The logic's input buffer and 10 fF of wire on each output
xbuf_early early_buffered early vdd 0 sg13g2_buf_1
xbuf_late late_buffered late vdd 0 sg13g2_buf_1
cwearly early 0 10f
cwlate late 0 10f

.tran 5p {first+3.5*period} uic

* FIGURES
.meas tran early_rise trig v(clk_logic) val={vdd/2} rise=1 td={first+1.9*period} targ v(early) val={vdd/2} rise=1 td={first+1.9*period}
.meas tran early_fall trig v(clk_logic) val={vdd/2} rise=1 td={first+2.9*period} targ v(early) val={vdd/2} fall=1 td={first+2.9*period}
.meas tran late_rise trig v(clk_logic) val={vdd/2} rise=1 td={first+1.9*period} targ v(late) val={vdd/2} rise=1 td={first+1.9*period}
.meas tran late_fall trig v(clk_logic) val={vdd/2} rise=1 td={first+2.9*period} targ v(late) val={vdd/2} fall=1 td={first+2.9*period}
.meas tran retime_output_min_ps param='min(min(early_rise, early_fall), min(late_rise, late_fall))*1e12'
.meas tran retime_output_max_ps param='max(max(early_rise, early_fall), max(late_rise, late_fall))*1e12'

.end
