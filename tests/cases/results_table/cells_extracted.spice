* The cells of bench line
* dsk_fine, extracted by Magic
.subckt dsk_fine ckd out VDD VSS
.ends
* dsk_stage
.subckt dsk_stage a y VDD VSS
.ends
