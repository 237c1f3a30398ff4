.include dsk_pd.sp
.include dsk_retime.sp

* DLL CORE ON ITS OWN SUPPLY
* The supply port is VCORE, not VDD. On an instance line of about 100 nodes ngspice turns a node named
* like a parameter (vdd) into {vdd} and leaves it floating, which unpowered the whole delay path.
.subckt dsk_core ckin sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29
+ sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45
+ sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61
+ sel62 sel63 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12
+ fine13 fine14 fine15 next0 next1 next2 next3 next4 next5 next6 next7 next8 next9 next10 next11
+ next12 next13 next14 next15 handoff tagreset arm clk_logic early late cnt1_0 cnt1_1 cnt1_2 cnt1_3
+ cnt2_0 cnt2_1 cnt2_2 cnt2_3 ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph1_8 ph2_0 ph2_1
+ ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 ph2_8 ckout VCORE VSS

* REFERENCE AND DELAY PATH
xrefbuf ckin ref VCORE VSS dsk_refbuf
xpath ckin sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 next0 next1 next2 next3 next4 next5 next6 next7 next8 next9 next10 next11 next12 next13
+ next14 next15 handoff tagreset cki ckout VCORE VSS dsk_path

* REPLICA TREE AND ITS BUFFER
xreplica ckout replica_leaf VCORE VSS dsk_tree
xfbbuf replica_leaf fb VCORE VSS dsk_refbuf

* DETECTOR, RETIMING AND LOGIC CLOCK
xpd ref fb pd_early pd_late VCORE VSS dsk_pd
xretime clk_logic pd_early pd_late early late VCORE VSS dsk_retime
xdivider ref clk_logic VCORE VSS dsk_div4
* fb carries a copy of the divider's input gate so that refbuf and fbbuf see equal loads
xfbdummy fb fb_dummy VCORE VSS dsk_clock_inv

* START-UP TDC
xtdc arm fb ref cnt1_0 cnt1_1 cnt1_2 cnt1_3 cnt2_0 cnt2_1 cnt2_2 cnt2_3 ph1_0 ph1_1 ph1_2 ph1_3
+ ph1_4 ph1_5 ph1_6 ph1_7 ph1_8 ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 ph2_7 ph2_8 VCORE VSS dsk_tdc
.ends
