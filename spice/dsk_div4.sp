.subckt dsk_div4 in out VDD VSS

* CLOCK BUFFER
* The counter steps on rising edges of in, two inverters late. clk_logic then rises just before
* cki and ahead of the PD's next output change, so the codes land clear of the next cki rise and
* the retime flops take the decision of the previous ref edge.
xclock in ckb VDD VSS dsk_clock_inv
xbuffer ckb ck VDD VSS dsk_clock_inv

* JOHNSON COUNTER
xfirst ck outb first firstb VDD VSS dsk_tspc
xsecond ck first out outb VDD VSS dsk_tspc
.ends
