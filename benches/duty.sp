Delay path output duty cycle at 600 MHz, longest setting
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

* PATH AT SEL63, FINE 16
xpath ckin 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel63
+ supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply
+ supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply
+ 0 tagreset cki ckout supply 0 dsk_path

* TREE INPUTS
xload1p out1 ckout supply supply sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xload1n out1 ckout 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cload1 out1 0 10f
xload2p out2 ckout supply supply sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xload2n out2 ckout 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cload2 out2 0 10f

* LOGIC OUTPUTS, 0.6 ns after a CKIN rise with 50 ps edges
vtagreset tagreset 0 pwl(0 {vdd} 3.2667n {vdd} 3.3167n 0)
vsel63 sel63 0 pwl(0 0 3.2667n 0 3.3167n {vdd})

.tran 5p {17*period+1n} 0 20p uic

* THREE OUTPUT CYCLES, LAUNCHED AT CKIN RISES 6 TO 9
.meas tran high4 trig v(ckout) val={vdd/2} rise=4 targ v(ckout) val={vdd/2} fall=4
.meas tran cycle4 trig v(ckout) val={vdd/2} rise=4 targ v(ckout) val={vdd/2} rise=5
.meas tran high5 trig v(ckout) val={vdd/2} rise=5 targ v(ckout) val={vdd/2} fall=5
.meas tran cycle5 trig v(ckout) val={vdd/2} rise=5 targ v(ckout) val={vdd/2} rise=6
.meas tran high6 trig v(ckout) val={vdd/2} rise=6 targ v(ckout) val={vdd/2} fall=6
.meas tran cycle6 trig v(ckout) val={vdd/2} rise=6 targ v(ckout) val={vdd/2} rise=7
.meas tran inhigh trig v(ckin) val={vdd/2} rise=8 targ v(ckin) val={vdd/2} fall=8

* FIGURES
.meas tran duty_pct param='100*(high4+high5+high6)/(cycle4+cycle5+cycle6)'
.meas tran input_duty_pct param='100*inhigh/period'

.end
