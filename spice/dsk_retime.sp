.subckt dsk_retime clk early_in late_in early late VDD VSS

* CLOCK PHASES
* One pair of phases serves both flops, so early and late are sampled on the same edge.
xclockb clk ckb VDD VSS dsk_clock_inv   $ eight pass-gate gates and xclock on ckb
xclock ckb ck VDD VSS dsk_clock_inv     $ eight pass-gate gates on ck, same size as xclockb

* FLOPS
xearly early_in ck ckb early VDD VSS dsk_retime_flop
xlate late_in ck ckb late VDD VSS dsk_retime_flop
.ends
