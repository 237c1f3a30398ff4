.subckt dsk_tree in leaf VDD VSS

* BUFFERS AND METAL3 TRUNKS
* Wire estimate for every trunk: Metal3, 0.4 um wide, 0.088 ohm/sq from the kit's typical
* interconnect table (0.22 ohm/um), 0.2 fF/um after the kit's Metal3 fit of 0.183 fF/um.

xt2 in dt2 VDD VSS dsk_tbuf2
rt2_1 dt2 t2_1 29.33
rt2_2 t2_1 t2_2 29.33
rt2_3 t2_2 et2 29.33
ct2_0 dt2 VSS 13.33f
ct2_1 t2_1 VSS 26.67f
ct2_2 t2_2 VSS 26.67f
ct2_3 et2 VSS 13.33f

xt4 et2 dt4 VDD VSS dsk_tbuf4
rt4_1 dt4 t4_1 14.67
rt4_2 t4_1 t4_2 14.67
rt4_3 t4_2 et4 14.67
ct4_0 dt4 VSS 6.667f
ct4_1 t4_1 VSS 13.33f
ct4_2 t4_2 VSS 13.33f
ct4_3 et4 VSS 6.667f

xt8 et4 dt8 VDD VSS dsk_tbuf8
rt8_1 dt8 t8_1 7.333
rt8_2 t8_1 t8_2 7.333
rt8_3 t8_2 et8 7.333
ct8_0 dt8 VSS 3.333f
ct8_1 t8_1 VSS 6.667f
ct8_2 t8_2 VSS 6.667f
ct8_3 et8 VSS 3.333f

xt16 et8 dt16 VDD VSS dsk_tbuf16
rt16_1 dt16 t16_1 3.667
rt16_2 t16_1 t16_2 3.667
rt16_3 t16_2 leaf 3.667
ct16_0 dt16 VSS 1.667f
ct16_1 t16_1 VSS 3.333f
ct16_2 t16_2 VSS 3.333f
ct16_3 leaf VSS 1.667f

* CLOCK PINS OF THE RECEIVE FLOPS
xpin0 leaf VDD VSS dsk_ckpin
xpin1 leaf VDD VSS dsk_ckpin
xpin2 leaf VDD VSS dsk_ckpin
xpin3 leaf VDD VSS dsk_ckpin
xpin4 leaf VDD VSS dsk_ckpin
xpin5 leaf VDD VSS dsk_ckpin
xpin6 leaf VDD VSS dsk_ckpin
xpin7 leaf VDD VSS dsk_ckpin
xpin8 leaf VDD VSS dsk_ckpin
xpin9 leaf VDD VSS dsk_ckpin
xpin10 leaf VDD VSS dsk_ckpin
xpin11 leaf VDD VSS dsk_ckpin
xpin12 leaf VDD VSS dsk_ckpin
xpin13 leaf VDD VSS dsk_ckpin
xpin14 leaf VDD VSS dsk_ckpin
xpin15 leaf VDD VSS dsk_ckpin
xpin16 leaf VDD VSS dsk_ckpin
xpin17 leaf VDD VSS dsk_ckpin
xpin18 leaf VDD VSS dsk_ckpin
xpin19 leaf VDD VSS dsk_ckpin
xpin20 leaf VDD VSS dsk_ckpin
xpin21 leaf VDD VSS dsk_ckpin
xpin22 leaf VDD VSS dsk_ckpin
xpin23 leaf VDD VSS dsk_ckpin
xpin24 leaf VDD VSS dsk_ckpin
xpin25 leaf VDD VSS dsk_ckpin
xpin26 leaf VDD VSS dsk_ckpin
xpin27 leaf VDD VSS dsk_ckpin
xpin28 leaf VDD VSS dsk_ckpin
xpin29 leaf VDD VSS dsk_ckpin
xpin30 leaf VDD VSS dsk_ckpin
xpin31 leaf VDD VSS dsk_ckpin
.ends

* RECEIVE TREE
* The replica leaf also carries fbbuf, about 30 fF, which put the receive leaf about 5 ps early of CKIN
* in lock. A copy of fbbuf, its output left open, gives the receive leaf the same load.
.subckt dsk_rxtree in leaf VDD VSS
xtree in leaf VDD VSS dsk_tree
xfbcopy leaf fbcopy VDD VSS dsk_refbuf
.ends
