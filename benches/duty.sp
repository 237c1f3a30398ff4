Delay path output duty cycle at 600 MHz, longest setting
.include ../spice/dsk_path.sp
.include ../spice/dsk_fine.sp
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
* sel63 is set after CKIN rise 0 and cleared after rise 3, so rises 1 to 3 launch the only three
* edges in the line. A run with every rise launching gave the same duty within 0.03 % at tt for
* 1.5 times the CPU time.
vtagreset tagreset 0 pwl(0 {vdd} 1.575n {vdd} 1.625n 0)
vsel63 sel63 0 pwl(0 0 1.575n 0 1.625n {vdd} 6.575n {vdd} 6.625n 0)

* RUN TO THE THIRD OUTPUT RISE
* The run stops two periods and a margin after the first output rise, so the corners and samples
* whose line is shorter than the slow corner's do not run on to its 18.5 ns.
.control
let supply = @vsupply[dc]
let half = supply/2
let clock = @vclock[pulse]
let period = clock[6]
stop when v(ckout) > $&half
tran 5p 18.5n 0 20p uic
let until = time[length(time) - 1] + 2*period + 0.3n
delete all
stop when time > $&until
resume

* TWO OUTPUT CYCLES
meas tran high1 trig v(ckout) val=$&half rise=1 targ v(ckout) val=$&half fall=1
meas tran cycle1 trig v(ckout) val=$&half rise=1 targ v(ckout) val=$&half rise=2
meas tran high2 trig v(ckout) val=$&half rise=2 targ v(ckout) val=$&half fall=2
meas tran cycle2 trig v(ckout) val=$&half rise=2 targ v(ckout) val=$&half rise=3
meas tran inhigh trig v(ckin) val=$&half rise=2 targ v(ckin) val=$&half fall=2

* FINE SECTION INPUT AND OUTPUT
meas tran ckdhigh1 trig v(xpath.ckd) val=$&half rise=1 targ v(xpath.ckd) val=$&half fall=1
meas tran ckdhigh2 trig v(xpath.ckd) val=$&half rise=2 targ v(xpath.ckd) val=$&half fall=2
meas tran ckdcycles trig v(xpath.ckd) val=$&half rise=1 targ v(xpath.ckd) val=$&half rise=3
meas tran fouthigh1 trig v(xpath.fout) val=$&half rise=1 targ v(xpath.fout) val=$&half fall=1
meas tran fouthigh2 trig v(xpath.fout) val=$&half rise=2 targ v(xpath.fout) val=$&half fall=2
meas tran foutcycles trig v(xpath.fout) val=$&half rise=1 targ v(xpath.fout) val=$&half rise=3

* FIGURES
let ckd_duty_pct = 100*(ckdhigh1 + ckdhigh2)/ckdcycles
let fout_duty_pct = 100*(fouthigh1 + fouthigh2)/foutcycles
echo "ckd_duty_pct = $&ckd_duty_pct"
echo "fout_duty_pct = $&fout_duty_pct"
let duty_pct = 100*(high1 + high2)/(cycle1 + cycle2)
let input_duty_pct = 100*inhigh/period
echo "duty_pct = $&duty_pct"
echo "input_duty_pct = $&input_duty_pct"
rusage all
.endc

.end
