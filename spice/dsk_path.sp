.include dsk_line.sp
.include dsk_handoff.sp

.subckt dsk_path ckin sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 next0 next1 next2 next3 next4 next5 next6 next7 next8 next9 next10 next11 next12 next13 next14 next15 handoff tagreset cki ckout VDD VSS
xin ckin cki ckib VDD VSS dsk_inbuf
xline cki ckib sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 ckd VDD VSS dsk_line
xhandoff cki ckib ckd handoff tagreset tag VDD VSS dsk_handoff
xfine ckd tag fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 next0 next1 next2 next3 next4 next5 next6 next7 next8 next9 next10 next11 next12 next13 next14 next15 fout VDD VSS dsk_fine
xout fout ckout VDD VSS dsk_outbuf

* wire estimates, 20 um from the line end to the fine section and tag FIFO, 10 um to outbuf
cwckd ckd VSS 4f
cwtag tag VSS 4f
cwfout fout VSS 2f
.ends
