Receive tree insertion delay and leaf edge at 600 MHz
.include ../spice/dsk_tree.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=1.6667n
.param settle={2*period}

* SUPPLIES
vsupply vdd 0 {vdd}
vtree vddt 0 {vdd}

* CKIN PIN
vclock pulse 0 pulse(0 {vdd} 0.2n 50p 50p {period/2-50p} {period})
xdriver ckin pulse vdd 0 sg13g2_buf_8
cpin ckin 0 80f

* OUTPUT BUFFER STAND-IN AND REPLICA INPUT
xoutbuf ckin ckout vdd 0 dsk_tbuf4
xreplica_input ckout replica_mid vdd 0 dsk_tbuf2

* TREE ON ITS OWN SUPPLY
xtree ckout leaf vddt 0 dsk_tree

.tran 2p {settle+2*period}

* DELAY AND EDGES
.meas tran insertion trig v(ckout) val={vdd/2} rise=3 targ v(leaf) val={vdd/2} rise=3
.meas tran leaf_rise trig v(leaf) val={0.2*vdd} rise=3 targ v(leaf) val={0.8*vdd} rise=3
.meas tran ckin_rise trig v(ckin) val={0.2*vdd} rise=3 targ v(ckin) val={0.8*vdd} rise=3
.meas tran leaf_fall trig v(leaf) val={0.8*vdd} fall=3 targ v(leaf) val={0.2*vdd} fall=3
.meas tran ckin_fall trig v(ckin) val={0.8*vdd} fall=3 targ v(ckin) val={0.2*vdd} fall=3
.meas tran tree_current avg i(vtree) from={settle} to={settle+period}

* FIGURES
.meas tran insertion_ps param='insertion*1e12'
.meas tran leaf_edge_ps param='leaf_rise*1e12'
.meas tran ckin_edge_ps param='ckin_rise*1e12'
.meas tran leaf_fall_ps param='leaf_fall*1e12'
.meas tran ckin_fall_ps param='ckin_fall*1e12'
.meas tran edge_diff_ps param='max(abs(leaf_rise-ckin_rise),abs(leaf_fall-ckin_fall))*1e12'
.meas tran tree_power_mw param='-tree_current*vdd*1e3'

.end
