Receive and replica trees, insertion delay, leaf edge and the static offset by source at 600 MHz
.include ../spice/dsk_tree.sp
.include ../spice/dsk_pd.sp
.include ../spice/dsk_div4.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=1.6667n
.param settle={2*period}

* SUPPLIES
vsupply supply 0 {vdd}
vtree vddt 0 {vdd}

* CKIN PIN
vclock pulse 0 pulse(0 {vdd} 0.2n 50p 50p {period/2-50p} {period})
xdriver ckin pulse supply 0 sg13g2_buf_8
cpin ckin 0 80f

* OUTPUT BUFFER STAND-IN
xoutbuf ckin ckout supply 0 dsk_tbuf4

* RECEIVE TREE ON ITS OWN SUPPLY, REPLICA ON THE CORE SUPPLY
xtree ckout leaf vddt 0 dsk_rxtree
xreplica ckout replica_leaf supply 0 dsk_tree

* REFBUF AND FBBUF WITH THEIR LOADS AS IN THE CORE
xrefbuf ckin ref supply 0 dsk_refbuf
xfbbuf replica_leaf fb supply 0 dsk_refbuf
xpd ref fb early late supply 0 dsk_pd
xdivider ref clk_logic supply 0 dsk_div4
xfbdummy fb fb_dummy supply 0 dsk_clock_inv
xstop1 ref supply 0 dsk_clock_tdcpin
xstop2 ref supply 0 dsk_clock_tdcpin
xstart1 fb supply 0 dsk_clock_tdcpin
xstart2 fb supply 0 dsk_clock_tdcpin

.tran 2p {settle+2*period}

* DELAYS AND EDGES
.meas tran insertion trig v(ckout) val={vdd/2} rise=3 targ v(leaf) val={vdd/2} rise=3
.meas tran replica_insertion trig v(ckout) val={vdd/2} rise=3 targ v(replica_leaf) val={vdd/2} rise=3
.meas tran refbuf_delay trig v(ckin) val={vdd/2} rise=3 targ v(ref) val={vdd/2} rise=3
.meas tran fbbuf_delay trig v(replica_leaf) val={vdd/2} rise=3 targ v(fb) val={vdd/2} rise=3
.meas tran leaf_rise trig v(replica_leaf) val={0.2*vdd} rise=3 targ v(replica_leaf) val={0.8*vdd} rise=3
.meas tran ckin_rise trig v(ckin) val={0.2*vdd} rise=3 targ v(ckin) val={0.8*vdd} rise=3
.meas tran leaf_fall trig v(replica_leaf) val={0.8*vdd} fall=3 targ v(replica_leaf) val={0.2*vdd} fall=3
.meas tran ckin_fall trig v(ckin) val={0.8*vdd} fall=3 targ v(ckin) val={0.2*vdd} fall=3
.meas tran tree_current avg i(vtree) from={settle} to={settle+period}

* FIGURES
* A positive offset puts the receive leaf late of the CKIN pin once fb meets ref.
.meas tran insertion_ps param='insertion*1e12'
.meas tran leaf_edge_ps param='leaf_rise*1e12'
.meas tran ckin_edge_ps param='ckin_rise*1e12'
.meas tran leaf_fall_ps param='leaf_fall*1e12'
.meas tran ckin_fall_ps param='ckin_fall*1e12'
.meas tran edge_diff_ps param='max(abs(leaf_rise-ckin_rise),abs(leaf_fall-ckin_fall))*1e12'
.meas tran tree_offset_ps param='(insertion-replica_insertion)*1e12'
.meas tran buffer_offset_ps param='(refbuf_delay-fbbuf_delay)*1e12'
.meas tran static_offset_ps param='(insertion-replica_insertion+refbuf_delay-fbbuf_delay)*1e12'
.meas tran tree_power_mw param='-tree_current*vdd*1e3'

.end
