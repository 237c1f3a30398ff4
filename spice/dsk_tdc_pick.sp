.subckt dsk_tdc_pick a0 a1 a2 a3 b0 b1 b2 b3 s y0 y1 y2 y3 VDD VSS

* SELECT INVERTER
xselect s selb VDD VSS dsk_tdc_inv   $ static select, read long after the snapshot

* BITS
xbit0 a0 b0 s selb y0 VDD VSS dsk_tdc_pick_bit
xbit1 a1 b1 s selb y1 VDD VSS dsk_tdc_pick_bit
xbit2 a2 b2 s selb y2 VDD VSS dsk_tdc_pick_bit
xbit3 a3 b3 s selb y3 VDD VSS dsk_tdc_pick_bit
.ends
