* The cells of bench refbuf
* dsk_refbuf
.subckt dsk_refbuf a y VDD VSS
.ends
