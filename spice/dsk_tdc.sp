.include dsk_tdc_pick.sp

* Cyclic start-up TDC: gated ring of coarse stages, turn counters, snapshot latches

.subckt dsk_tdc arm start stop
+ cnt1_0 cnt1_1 cnt1_2 cnt1_3 cnt2_0 cnt2_1 cnt2_2 cnt2_3
+ ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph1_8
+ ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 ph2_8
+ VDD VSS

* START AND STOP SEQUENCE
* The ring starts on the second start edge after arm rises, so the flop that
* samples the asynchronous arm has a whole period to settle.
xarm    arm   start arm armed  armedb VDD VSS dsk_tdc_dff
xgo     armed start arm go     gob    VDD VSS dsk_tdc_dff
xfirst  go    stop  arm first  g1     VDD VSS dsk_tdc_dff
xsecond first stop  arm second g2     VDD VSS dsk_tdc_dff
xrun    go g2 run_and VDD VSS dsk_tdc_and

* RUN DELAY
* Two inverters hold back the ring start by about half a line step. Without them the code edges
* sat on whole steps of the decode at tt, so a reading could be a whole step off.
xrundelay1 run_and run_b VDD VSS dsk_tdc_inv
xrundelay2 run_b   run   VDD VSS dsk_tdc_inv

* RING
xgate run ch8 ch0 VDD VSS dsk_tdc_gate
xs1 VSS VDD VSS ch0 ch1 VDD VSS dsk_stage
xs2 VSS VDD VSS ch1 ch2 VDD VSS dsk_stage
xs3 VSS VDD VSS ch2 ch3 VDD VSS dsk_stage
xs4 VSS VDD VSS ch3 ch4 VDD VSS dsk_stage
xs5 VSS VDD VSS ch4 ch5 VDD VSS dsk_stage
xs6 VSS VDD VSS ch5 ch6 VDD VSS dsk_stage
xs7 VSS VDD VSS ch6 ch7 VDD VSS dsk_stage
xs8 VSS VDD VSS ch7 ch8 VDD VSS dsk_stage

* RING WIRES
* wire estimate, 1 fF a node as on the line's chain nodes
cw0 ch0 VSS 1f
cw1 ch1 VSS 1f
cw2 ch2 VSS 1f
cw3 ch3 VSS 1f
cw4 ch4 VSS 1f
cw5 ch5 VSS 1f
cw6 ch6 VSS 1f
cw7 ch7 VSS 1f
cw8 ch8 VSS 1f

* TAPS
* Every ring node carries one transparent freeze latch, the tap load of a line
* stage. Both snapshots hang on its output, so neither loads the ring.
xt0 ch0 VDD turnclk VDD VSS dsk_freeze
xt1 ch1 VDD tap1 VDD VSS dsk_freeze
xt2 ch2 VDD tap2 VDD VSS dsk_freeze
xt3 ch3 VDD tap3 VDD VSS dsk_freeze
xt4 ch4 VDD tap4 VDD VSS dsk_freeze
xt5 ch5 VDD tap5 VDD VSS dsk_freeze
xt6 ch6 VDD tap6 VDD VSS dsk_freeze
xt7 ch7 VDD tap7 VDD VSS dsk_freeze
xt8 ch8 VDD tap8 VDD VSS dsk_freeze

* TURN COUNTER
* Clocked as the gating NAND falls, half a step after stage 8 rises. The start
* edge is counted too, so the counter clears to all ones (bits on qb).
xturnclk turnclk turnclkb VDD VSS dsk_tdc_inv
xturn0 turnclkb arm turnk0 turn0 VDD VSS dsk_tdc_tff
xturn1 turnk0   arm turnk1 turn1 VDD VSS dsk_tdc_tff
xturn2 turnk1   arm turnk2 turn2 VDD VSS dsk_tdc_tff
xturn3 turnk2   arm turnk3 turn3 VDD VSS dsk_tdc_tff

* HALF-TURN COUNTER
* Clocked as the gating NAND rises, half a turn from the turn counter. It is
* read for phases 0 to 7, while the turn counter may still ripple.
xhalf0 turnclk arm half0 halfk0 VDD VSS dsk_tdc_tff
xhalf1 halfk0  arm half1 halfk1 VDD VSS dsk_tdc_tff
xhalf2 halfk1  arm half2 halfk2 VDD VSS dsk_tdc_tff
xhalf3 halfk2  arm half3 halfk3 VDD VSS dsk_tdc_tff

* FIRST SNAPSHOT
xph1_0 turnclk g1 ph1_0 VDD VSS dsk_freeze
xph1_1 tap1 g1 ph1_1 VDD VSS dsk_freeze
xph1_2 tap2 g1 ph1_2 VDD VSS dsk_freeze
xph1_3 tap3 g1 ph1_3 VDD VSS dsk_freeze
xph1_4 tap4 g1 ph1_4 VDD VSS dsk_freeze
xph1_5 tap5 g1 ph1_5 VDD VSS dsk_freeze
xph1_6 tap6 g1 ph1_6 VDD VSS dsk_freeze
xph1_7 tap7 g1 ph1_7 VDD VSS dsk_freeze
xph1_8 tap8 g1 ph1_8 VDD VSS dsk_freeze
xturn1_0 turn0 g1 turn1_0 VDD VSS dsk_freeze
xturn1_1 turn1 g1 turn1_1 VDD VSS dsk_freeze
xturn1_2 turn2 g1 turn1_2 VDD VSS dsk_freeze
xturn1_3 turn3 g1 turn1_3 VDD VSS dsk_freeze
xhalf1_0 half0 g1 half1_0 VDD VSS dsk_freeze
xhalf1_1 half1 g1 half1_1 VDD VSS dsk_freeze
xhalf1_2 half2 g1 half1_2 VDD VSS dsk_freeze
xhalf1_3 half3 g1 half1_3 VDD VSS dsk_freeze
xpick1 turn1_0 turn1_1 turn1_2 turn1_3 half1_0 half1_1 half1_2 half1_3 ph1_8
+ cnt1_0 cnt1_1 cnt1_2 cnt1_3 VDD VSS dsk_tdc_pick

* SECOND SNAPSHOT
xph2_0 turnclk g2 ph2_0 VDD VSS dsk_freeze
xph2_1 tap1 g2 ph2_1 VDD VSS dsk_freeze
xph2_2 tap2 g2 ph2_2 VDD VSS dsk_freeze
xph2_3 tap3 g2 ph2_3 VDD VSS dsk_freeze
xph2_4 tap4 g2 ph2_4 VDD VSS dsk_freeze
xph2_5 tap5 g2 ph2_5 VDD VSS dsk_freeze
xph2_6 tap6 g2 ph2_6 VDD VSS dsk_freeze
xph2_7 tap7 g2 ph2_7 VDD VSS dsk_freeze
xph2_8 tap8 g2 ph2_8 VDD VSS dsk_freeze
xturn2_0 turn0 g2 turn2_0 VDD VSS dsk_freeze
xturn2_1 turn1 g2 turn2_1 VDD VSS dsk_freeze
xturn2_2 turn2 g2 turn2_2 VDD VSS dsk_freeze
xturn2_3 turn3 g2 turn2_3 VDD VSS dsk_freeze
xhalf2_0 half0 g2 half2_0 VDD VSS dsk_freeze
xhalf2_1 half1 g2 half2_1 VDD VSS dsk_freeze
xhalf2_2 half2 g2 half2_2 VDD VSS dsk_freeze
xhalf2_3 half3 g2 half2_3 VDD VSS dsk_freeze
xpick2 turn2_0 turn2_1 turn2_2 turn2_3 half2_0 half2_1 half2_2 half2_3 ph2_8
+ cnt2_0 cnt2_1 cnt2_2 cnt2_3 VDD VSS dsk_tdc_pick

.ends
