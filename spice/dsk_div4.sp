.subckt dsk_div4 in out VDD VSS

* INPUT INVERTER
* The counter steps on falling edges of in, so clk_logic rises half an input period after
* the PD's decision and the retime flops never sample it while it moves.
xclock in ck VDD VSS dsk_clock_inv

* JOHNSON COUNTER
xfirst ck outb first firstb VDD VSS dsk_tspc
xsecond ck first out outb VDD VSS dsk_tspc
.ends
