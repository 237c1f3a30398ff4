.subckt dsk_tag_flop d ck ckb reset q qb VDD VSS
xmaster d ck ckb reset master masterb VDD VSS dsk_tag_latch
xslave master ckb ck reset q qb VDD VSS dsk_tag_latch
.ends

.subckt dsk_handoff cki ckib ckd handoff tagreset tag VDD VSS

* READ CLOCK
xreadclock ckd rdb rd VDD VSS dsk_tag_clock

* WRITE POINTER
* Four-flop Johnson counter on cki. tagreset clears every flop, which puts both pointers on slot 0.
xwrite0 wqb3 cki ckib tagreset wq0 wqb0 VDD VSS dsk_tag_flop
xwrite1 wq0 cki ckib tagreset wq1 wqb1 VDD VSS dsk_tag_flop
xwrite2 wq1 cki ckib tagreset wq2 wqb2 VDD VSS dsk_tag_flop
xwrite3 wq2 cki ckib tagreset wq3 wqb3 VDD VSS dsk_tag_flop

* READ POINTER
xread0 rqb3 rd rdb tagreset rq0 rqb0 VDD VSS dsk_tag_flop
xread1 rq0 rd rdb tagreset rq1 rqb1 VDD VSS dsk_tag_flop
xread2 rq1 rd rdb tagreset rq2 rqb2 VDD VSS dsk_tag_flop
xread3 rq2 rd rdb tagreset rq3 rqb3 VDD VSS dsk_tag_flop

* SLOTS
* Slot j is written while cki is low and the write pointer decodes to j.
xslot0 cki wq0 wq3 handoff tb0 VDD VSS dsk_tag_slot
xslot1 cki wqb0 wq1 handoff tb1 VDD VSS dsk_tag_slot
xslot2 cki wqb1 wq2 handoff tb2 VDD VSS dsk_tag_slot
xslot3 cki wqb2 wq3 handoff tb3 VDD VSS dsk_tag_slot
xslot4 cki wqb0 wqb3 handoff tb4 VDD VSS dsk_tag_slot
xslot5 cki wq0 wqb1 handoff tb5 VDD VSS dsk_tag_slot
xslot6 cki wq1 wqb2 handoff tb6 VDD VSS dsk_tag_slot
xslot7 cki wq2 wqb3 handoff tb7 VDD VSS dsk_tag_slot

* READ MUX
xtap0 rq0 rq3 tb0 rbus VDD VSS dsk_tag_tap
xtap1 rqb0 rq1 tb1 rbus VDD VSS dsk_tag_tap
xtap2 rqb1 rq2 tb2 rbus VDD VSS dsk_tag_tap
xtap3 rqb2 rq3 tb3 rbus VDD VSS dsk_tag_tap
xtap4 rqb0 rqb3 tb4 rbus VDD VSS dsk_tag_tap
xtap5 rq0 rqb1 tb5 rbus VDD VSS dsk_tag_tap
xtap6 rq1 rqb2 tb6 rbus VDD VSS dsk_tag_tap
xtap7 rq2 rqb3 tb7 rbus VDD VSS dsk_tag_tap
xout rbus tag VDD VSS dsk_tag_inv
.ends
