Fine section code steps on rising edges, loaded as in the delay path
.include ../spice/dsk_fine.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=1.6667n
.param tupdate=2.1n

* SUPPLY
vsupply supply 0 {vdd}

* CLOCK
vclock pulse 0 pulse(0 {vdd} 0.975n 50p 50p {period/2-50p} {period})
xdriver ckin pulse supply 0 sg13g2_buf_8

* LINE END
* The last line stage, selected, with its tap load, and the read clock inverter of the tag FIFO on ckd
* (the same size as dsk_fine_taginv). These neighbours are written out as kit devices, since only the
* fine section is drawn.
xin_mp1 ckib ckin supply supply sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xin_mn1 ckib ckin 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=1
xin_mp2 cki ckib supply supply sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xin_mn2 cki ckib 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 m=1

xstage_mpk1 stage_kp stage_selq supply supply sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xstage_mpk2 stage_selx ckib stage_kp supply sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xstage_mnk2 stage_selx cki stage_kn 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xstage_mnk1 stage_kn stage_selq 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xstage_mpl1 stage_lp1 supply supply supply sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xstage_mpl2 stage_selx cki stage_lp1 supply sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xstage_mnl2 stage_selx ckib stage_ln1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xstage_mnl1 stage_ln1 supply 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xstage_mpi stage_selq stage_selx supply supply sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xstage_mni stage_selq stage_selx 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xstage_mpe1 stage_e cki supply supply sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xstage_mpe2 stage_e stage_selq supply supply sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xstage_mne1 stage_e cki stage_ne 0 sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
xstage_mne2 stage_ne stage_selq 0 0 sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
xstage_mpa1 stage_a 0 supply supply sg13_lv_pmos w=1u l=0.15u ng=1 m=1
xstage_mpa2 stage_a supply supply supply sg13_lv_pmos w=1u l=0.15u ng=1 m=1
xstage_mna1 stage_a 0 stage_na 0 sg13_lv_nmos w=1u l=0.15u ng=1 m=1
xstage_mna2 stage_na supply 0 0 sg13_lv_nmos w=1u l=0.15u ng=1 m=1
xstage_mpx supply stage_a supply supply sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xstage_mnx 0 stage_a 0 0 sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
xstage_mpb1 ckd stage_a supply supply sg13_lv_pmos w=1u l=0.15u ng=1 m=1
xstage_mpb2 ckd stage_e supply supply sg13_lv_pmos w=1u l=0.15u ng=1 m=1
xstage_mnb1 ckd stage_a stage_nb 0 sg13_lv_nmos w=1u l=0.15u ng=1 m=1
xstage_mnb2 stage_nb stage_e 0 0 sg13_lv_nmos w=1u l=0.15u ng=1 m=1

xtap_mp supply ckd supply supply sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap_mn 0 ckd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xfiforead_mp fiforead ckd supply supply sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xfiforead_mn fiforead ckd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
cwcki cki 0 64f
cwckib ckib 0 64f
cwstage ckd 0 1f

* FINE SECTION AND OUTPUT BUFFER
* The tag stays low, so the latches take the fine code.
xfine ckd 0 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fout supply 0 dsk_fine
xout_mp1 out_mid fout supply supply sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xout_mn1 out_mid fout 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xout_mp2 ckout out_mid supply supply sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xout_mn2 ckout out_mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=1

* TREE INPUTS
xload1p out1 ckout supply supply sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xload1n out1 ckout 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cload1 out1 0 10f
xload2p out2 ckout supply supply sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xload2n out2 ckout 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cload2 out2 0 10f

* CODE, ONE BIT MORE EVERY SECOND CYCLE
* Updates come 1.1 ns after a CKIN rise, as from the logic. Code k is launched at rises 2k+3 and 2k+4,
* and only the second is measured, so a write that ends late in the window at ss cannot shorten a step.
vfine0 fine0 0 pwl(0 0 {tupdate+3*period} 0 {tupdate+3*period+50p} {vdd})
vfine1 fine1 0 pwl(0 0 {tupdate+5*period} 0 {tupdate+5*period+50p} {vdd})
vfine2 fine2 0 pwl(0 0 {tupdate+7*period} 0 {tupdate+7*period+50p} {vdd})
vfine3 fine3 0 pwl(0 0 {tupdate+9*period} 0 {tupdate+9*period+50p} {vdd})
vfine4 fine4 0 pwl(0 0 {tupdate+11*period} 0 {tupdate+11*period+50p} {vdd})
vfine5 fine5 0 pwl(0 0 {tupdate+13*period} 0 {tupdate+13*period+50p} {vdd})
vfine6 fine6 0 pwl(0 0 {tupdate+15*period} 0 {tupdate+15*period+50p} {vdd})
vfine7 fine7 0 pwl(0 0 {tupdate+17*period} 0 {tupdate+17*period+50p} {vdd})
vfine8 fine8 0 pwl(0 0 {tupdate+19*period} 0 {tupdate+19*period+50p} {vdd})
vfine9 fine9 0 pwl(0 0 {tupdate+21*period} 0 {tupdate+21*period+50p} {vdd})
vfine10 fine10 0 pwl(0 0 {tupdate+23*period} 0 {tupdate+23*period+50p} {vdd})
vfine11 fine11 0 pwl(0 0 {tupdate+25*period} 0 {tupdate+25*period+50p} {vdd})
vfine12 fine12 0 pwl(0 0 {tupdate+27*period} 0 {tupdate+27*period+50p} {vdd})
vfine13 fine13 0 pwl(0 0 {tupdate+29*period} 0 {tupdate+29*period+50p} {vdd})
vfine14 fine14 0 pwl(0 0 {tupdate+31*period} 0 {tupdate+31*period+50p} {vdd})
vfine15 fine15 0 pwl(0 0 {tupdate+33*period} 0 {tupdate+33*period+50p} {vdd})

* The step limit of 10 ps keeps the timing noise of an edge near 0.1 ps. 20 ps left about 0.8 ps, which
* made the steps alternate by 1.5 ps at tt.
.tran 2p {36*period+1.5n} 0 10p uic

* DELAY AT EACH CODE, CKIN RISE TO CKOUT RISE
.meas tran d0 trig v(ckin) val={vdd/2} td={3*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={3*period+1.25n} rise=1
.meas tran d1 trig v(ckin) val={vdd/2} td={5*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={5*period+1.25n} rise=1
.meas tran d2 trig v(ckin) val={vdd/2} td={7*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={7*period+1.25n} rise=1
.meas tran d3 trig v(ckin) val={vdd/2} td={9*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={9*period+1.25n} rise=1
.meas tran d4 trig v(ckin) val={vdd/2} td={11*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={11*period+1.25n} rise=1
.meas tran d5 trig v(ckin) val={vdd/2} td={13*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={13*period+1.25n} rise=1
.meas tran d6 trig v(ckin) val={vdd/2} td={15*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={15*period+1.25n} rise=1
.meas tran d7 trig v(ckin) val={vdd/2} td={17*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={17*period+1.25n} rise=1
.meas tran d8 trig v(ckin) val={vdd/2} td={19*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={19*period+1.25n} rise=1
.meas tran d9 trig v(ckin) val={vdd/2} td={21*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={21*period+1.25n} rise=1
.meas tran d10 trig v(ckin) val={vdd/2} td={23*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={23*period+1.25n} rise=1
.meas tran d11 trig v(ckin) val={vdd/2} td={25*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={25*period+1.25n} rise=1
.meas tran d12 trig v(ckin) val={vdd/2} td={27*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={27*period+1.25n} rise=1
.meas tran d13 trig v(ckin) val={vdd/2} td={29*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={29*period+1.25n} rise=1
.meas tran d14 trig v(ckin) val={vdd/2} td={31*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={31*period+1.25n} rise=1
.meas tran d15 trig v(ckin) val={vdd/2} td={33*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={33*period+1.25n} rise=1
.meas tran d16 trig v(ckin) val={vdd/2} td={35*period+0.6n} rise=1 targ v(ckout) val={vdd/2} td={35*period+1.25n} rise=1

* STEPS
.meas tran fine_step_ps param='(d16-d0)*1e12/16'
.meas tran step1_ps param='(d1-d0)*1e12'
.meas tran step2_ps param='(d2-d1)*1e12'
.meas tran step3_ps param='(d3-d2)*1e12'
.meas tran step4_ps param='(d4-d3)*1e12'
.meas tran step5_ps param='(d5-d4)*1e12'
.meas tran step6_ps param='(d6-d5)*1e12'
.meas tran step7_ps param='(d7-d6)*1e12'
.meas tran step8_ps param='(d8-d7)*1e12'
.meas tran step9_ps param='(d9-d8)*1e12'
.meas tran step10_ps param='(d10-d9)*1e12'
.meas tran step11_ps param='(d11-d10)*1e12'
.meas tran step12_ps param='(d12-d11)*1e12'
.meas tran step13_ps param='(d13-d12)*1e12'
.meas tran step14_ps param='(d14-d13)*1e12'
.meas tran step15_ps param='(d15-d14)*1e12'
.meas tran step16_ps param='(d16-d15)*1e12'

* DELAY MOVED BY A HAND-OFF WITH K = 11
* An up hand-off leaves fine 16 for fine 5, a down hand-off leaves fine 0 for fine 11.
.meas tran up_delay_ps param='(d16-d5)*1e12'
.meas tran down_delay_ps param='(d11-d0)*1e12'

* LARGEST DEVIATION FROM THE MEAN STEP
.meas tran dnl_lsb param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(step1_ps-fine_step_ps),abs(step2_ps-fine_step_ps)),abs(step3_ps-fine_step_ps)),abs(step4_ps-fine_step_ps)),abs(step5_ps-fine_step_ps)),abs(step6_ps-fine_step_ps)),abs(step7_ps-fine_step_ps)),abs(step8_ps-fine_step_ps)),abs(step9_ps-fine_step_ps)),abs(step10_ps-fine_step_ps)),abs(step11_ps-fine_step_ps)),abs(step12_ps-fine_step_ps)),abs(step13_ps-fine_step_ps)),abs(step14_ps-fine_step_ps)),abs(step15_ps-fine_step_ps)),abs(step16_ps-fine_step_ps))/fine_step_ps'

.end
