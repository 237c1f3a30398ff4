.subckt dsk_tdc_pick a0 a1 a2 a3 b0 b1 b2 b3 s y0 y1 y2 y3 VDD VSS

* SELECT BUFFER
* The latched ph_8 sees one inverter, about the load of the other phase latches' pins, because a
* heavier load on that latch widens code 8 and narrows code 9. Both selects are static long before
* the logic reads them.
xselect  s    selb VDD VSS dsk_tdc_inv
xselectq selb sel  VDD VSS dsk_tdc_inv

* BITS
xbit0 a0 b0 sel selb y0 VDD VSS dsk_tdc_pick_bit
xbit1 a1 b1 sel selb y1 VDD VSS dsk_tdc_pick_bit
xbit2 a2 b2 sel selb y2 VDD VSS dsk_tdc_pick_bit
xbit3 a3 b3 sel selb y3 VDD VSS dsk_tdc_pick_bit
.ends
