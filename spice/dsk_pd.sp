.subckt dsk_pd ref fb early late VDD VSS

* INPUTS
xinref ref nr VDD VSS dsk_pd_input
xinfb fb nf VDD VSS dsk_pd_input

* PATHS
* A path's unit load acts when its off pin is at VSS: the fb path of the early arbiter and the ref path
* of the late one.
xpathre nr are VDD VDD VSS dsk_pd_path
xpathfe nf bfe VSS VDD VSS dsk_pd_path
xpathrl nr arl VSS VDD VSS dsk_pd_path
xpathfl nf bfl VDD VDD VSS dsk_pd_path

* ARBITERS
xearly are bfe early_ref early_fb VDD VSS dsk_pd_arbiter
xlate arl bfl late_ref late_fb VDD VSS dsk_pd_arbiter

* SAMPLING CLOCK
* Five inverters after the ref input let both arbiters settle before the flops close.
xdelay1 nr d1 VDD VSS dsk_clock_inv
xdelay2 d1 d2 VDD VSS dsk_clock_inv
xdelay3 d2 d3 VDD VSS dsk_clock_inv
xdelay4 d3 d4 VDD VSS dsk_clock_inv
xdelay5 d4 d5 VDD VSS dsk_clock_inv
xclockb d5 ckb VDD VSS dsk_clock_inv
xclock ckb ck VDD VSS dsk_clock_inv
xdummy nf dummy VDD VSS dsk_clock_inv   $ equal load on nf

* HOLDING FLOPS
xholdearly early_fb ck ckb early VDD VSS dsk_pd_flop
xholdlate late_ref ck ckb late VDD VSS dsk_pd_flop
.ends
