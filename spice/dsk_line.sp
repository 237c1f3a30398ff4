.subckt dsk_line cki ckib sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 ckd VDD VSS

* BROADCAST WIRES
* wire estimate, 320 um of Metal2 along the 64 entries at 0.2 fF/um
cwcki cki VSS 64f
cwckib ckib VSS 64f

* STAGES
* Each chain node gets 1 fF, a wire estimate for a 5 um stage pitch.
* The far end is tied low, which is the idle level of every chain node.
x63 cki ckib sel63 VSS c63 VDD VSS dsk_stage
xtap63 c63 VDD VSS dsk_path_tap
cw63 c63 VSS 1f
x62 cki ckib sel62 c63 c62 VDD VSS dsk_stage
xtap62 c62 VDD VSS dsk_path_tap
cw62 c62 VSS 1f
x61 cki ckib sel61 c62 c61 VDD VSS dsk_stage
xtap61 c61 VDD VSS dsk_path_tap
cw61 c61 VSS 1f
x60 cki ckib sel60 c61 c60 VDD VSS dsk_stage
xtap60 c60 VDD VSS dsk_path_tap
cw60 c60 VSS 1f
x59 cki ckib sel59 c60 c59 VDD VSS dsk_stage
xtap59 c59 VDD VSS dsk_path_tap
cw59 c59 VSS 1f
x58 cki ckib sel58 c59 c58 VDD VSS dsk_stage
xtap58 c58 VDD VSS dsk_path_tap
cw58 c58 VSS 1f
x57 cki ckib sel57 c58 c57 VDD VSS dsk_stage
xtap57 c57 VDD VSS dsk_path_tap
cw57 c57 VSS 1f
x56 cki ckib sel56 c57 c56 VDD VSS dsk_stage
xtap56 c56 VDD VSS dsk_path_tap
cw56 c56 VSS 1f
x55 cki ckib sel55 c56 c55 VDD VSS dsk_stage
xtap55 c55 VDD VSS dsk_path_tap
cw55 c55 VSS 1f
x54 cki ckib sel54 c55 c54 VDD VSS dsk_stage
xtap54 c54 VDD VSS dsk_path_tap
cw54 c54 VSS 1f
x53 cki ckib sel53 c54 c53 VDD VSS dsk_stage
xtap53 c53 VDD VSS dsk_path_tap
cw53 c53 VSS 1f
x52 cki ckib sel52 c53 c52 VDD VSS dsk_stage
xtap52 c52 VDD VSS dsk_path_tap
cw52 c52 VSS 1f
x51 cki ckib sel51 c52 c51 VDD VSS dsk_stage
xtap51 c51 VDD VSS dsk_path_tap
cw51 c51 VSS 1f
x50 cki ckib sel50 c51 c50 VDD VSS dsk_stage
xtap50 c50 VDD VSS dsk_path_tap
cw50 c50 VSS 1f
x49 cki ckib sel49 c50 c49 VDD VSS dsk_stage
xtap49 c49 VDD VSS dsk_path_tap
cw49 c49 VSS 1f
x48 cki ckib sel48 c49 c48 VDD VSS dsk_stage
xtap48 c48 VDD VSS dsk_path_tap
cw48 c48 VSS 1f
x47 cki ckib sel47 c48 c47 VDD VSS dsk_stage
xtap47 c47 VDD VSS dsk_path_tap
cw47 c47 VSS 1f
x46 cki ckib sel46 c47 c46 VDD VSS dsk_stage
xtap46 c46 VDD VSS dsk_path_tap
cw46 c46 VSS 1f
x45 cki ckib sel45 c46 c45 VDD VSS dsk_stage
xtap45 c45 VDD VSS dsk_path_tap
cw45 c45 VSS 1f
x44 cki ckib sel44 c45 c44 VDD VSS dsk_stage
xtap44 c44 VDD VSS dsk_path_tap
cw44 c44 VSS 1f
x43 cki ckib sel43 c44 c43 VDD VSS dsk_stage
xtap43 c43 VDD VSS dsk_path_tap
cw43 c43 VSS 1f
x42 cki ckib sel42 c43 c42 VDD VSS dsk_stage
xtap42 c42 VDD VSS dsk_path_tap
cw42 c42 VSS 1f
x41 cki ckib sel41 c42 c41 VDD VSS dsk_stage
xtap41 c41 VDD VSS dsk_path_tap
cw41 c41 VSS 1f
x40 cki ckib sel40 c41 c40 VDD VSS dsk_stage
xtap40 c40 VDD VSS dsk_path_tap
cw40 c40 VSS 1f
x39 cki ckib sel39 c40 c39 VDD VSS dsk_stage
xtap39 c39 VDD VSS dsk_path_tap
cw39 c39 VSS 1f
x38 cki ckib sel38 c39 c38 VDD VSS dsk_stage
xtap38 c38 VDD VSS dsk_path_tap
cw38 c38 VSS 1f
x37 cki ckib sel37 c38 c37 VDD VSS dsk_stage
xtap37 c37 VDD VSS dsk_path_tap
cw37 c37 VSS 1f
x36 cki ckib sel36 c37 c36 VDD VSS dsk_stage
xtap36 c36 VDD VSS dsk_path_tap
cw36 c36 VSS 1f
x35 cki ckib sel35 c36 c35 VDD VSS dsk_stage
xtap35 c35 VDD VSS dsk_path_tap
cw35 c35 VSS 1f
x34 cki ckib sel34 c35 c34 VDD VSS dsk_stage
xtap34 c34 VDD VSS dsk_path_tap
cw34 c34 VSS 1f
x33 cki ckib sel33 c34 c33 VDD VSS dsk_stage
xtap33 c33 VDD VSS dsk_path_tap
cw33 c33 VSS 1f
x32 cki ckib sel32 c33 c32 VDD VSS dsk_stage
xtap32 c32 VDD VSS dsk_path_tap
cw32 c32 VSS 1f
x31 cki ckib sel31 c32 c31 VDD VSS dsk_stage
xtap31 c31 VDD VSS dsk_path_tap
cw31 c31 VSS 1f
x30 cki ckib sel30 c31 c30 VDD VSS dsk_stage
xtap30 c30 VDD VSS dsk_path_tap
cw30 c30 VSS 1f
x29 cki ckib sel29 c30 c29 VDD VSS dsk_stage
xtap29 c29 VDD VSS dsk_path_tap
cw29 c29 VSS 1f
x28 cki ckib sel28 c29 c28 VDD VSS dsk_stage
xtap28 c28 VDD VSS dsk_path_tap
cw28 c28 VSS 1f
x27 cki ckib sel27 c28 c27 VDD VSS dsk_stage
xtap27 c27 VDD VSS dsk_path_tap
cw27 c27 VSS 1f
x26 cki ckib sel26 c27 c26 VDD VSS dsk_stage
xtap26 c26 VDD VSS dsk_path_tap
cw26 c26 VSS 1f
x25 cki ckib sel25 c26 c25 VDD VSS dsk_stage
xtap25 c25 VDD VSS dsk_path_tap
cw25 c25 VSS 1f
x24 cki ckib sel24 c25 c24 VDD VSS dsk_stage
xtap24 c24 VDD VSS dsk_path_tap
cw24 c24 VSS 1f
x23 cki ckib sel23 c24 c23 VDD VSS dsk_stage
xtap23 c23 VDD VSS dsk_path_tap
cw23 c23 VSS 1f
x22 cki ckib sel22 c23 c22 VDD VSS dsk_stage
xtap22 c22 VDD VSS dsk_path_tap
cw22 c22 VSS 1f
x21 cki ckib sel21 c22 c21 VDD VSS dsk_stage
xtap21 c21 VDD VSS dsk_path_tap
cw21 c21 VSS 1f
x20 cki ckib sel20 c21 c20 VDD VSS dsk_stage
xtap20 c20 VDD VSS dsk_path_tap
cw20 c20 VSS 1f
x19 cki ckib sel19 c20 c19 VDD VSS dsk_stage
xtap19 c19 VDD VSS dsk_path_tap
cw19 c19 VSS 1f
x18 cki ckib sel18 c19 c18 VDD VSS dsk_stage
xtap18 c18 VDD VSS dsk_path_tap
cw18 c18 VSS 1f
x17 cki ckib sel17 c18 c17 VDD VSS dsk_stage
xtap17 c17 VDD VSS dsk_path_tap
cw17 c17 VSS 1f
x16 cki ckib sel16 c17 c16 VDD VSS dsk_stage
xtap16 c16 VDD VSS dsk_path_tap
cw16 c16 VSS 1f
x15 cki ckib sel15 c16 c15 VDD VSS dsk_stage
xtap15 c15 VDD VSS dsk_path_tap
cw15 c15 VSS 1f
x14 cki ckib sel14 c15 c14 VDD VSS dsk_stage
xtap14 c14 VDD VSS dsk_path_tap
cw14 c14 VSS 1f
x13 cki ckib sel13 c14 c13 VDD VSS dsk_stage
xtap13 c13 VDD VSS dsk_path_tap
cw13 c13 VSS 1f
x12 cki ckib sel12 c13 c12 VDD VSS dsk_stage
xtap12 c12 VDD VSS dsk_path_tap
cw12 c12 VSS 1f
x11 cki ckib sel11 c12 c11 VDD VSS dsk_stage
xtap11 c11 VDD VSS dsk_path_tap
cw11 c11 VSS 1f
x10 cki ckib sel10 c11 c10 VDD VSS dsk_stage
xtap10 c10 VDD VSS dsk_path_tap
cw10 c10 VSS 1f
x9 cki ckib sel9 c10 c9 VDD VSS dsk_stage
xtap9 c9 VDD VSS dsk_path_tap
cw9 c9 VSS 1f
x8 cki ckib sel8 c9 c8 VDD VSS dsk_stage
xtap8 c8 VDD VSS dsk_path_tap
cw8 c8 VSS 1f
x7 cki ckib sel7 c8 c7 VDD VSS dsk_stage
xtap7 c7 VDD VSS dsk_path_tap
cw7 c7 VSS 1f
x6 cki ckib sel6 c7 c6 VDD VSS dsk_stage
xtap6 c6 VDD VSS dsk_path_tap
cw6 c6 VSS 1f
x5 cki ckib sel5 c6 c5 VDD VSS dsk_stage
xtap5 c5 VDD VSS dsk_path_tap
cw5 c5 VSS 1f
x4 cki ckib sel4 c5 c4 VDD VSS dsk_stage
xtap4 c4 VDD VSS dsk_path_tap
cw4 c4 VSS 1f
x3 cki ckib sel3 c4 c3 VDD VSS dsk_stage
xtap3 c3 VDD VSS dsk_path_tap
cw3 c3 VSS 1f
x2 cki ckib sel2 c3 c2 VDD VSS dsk_stage
xtap2 c2 VDD VSS dsk_path_tap
cw2 c2 VSS 1f
x1 cki ckib sel1 c2 c1 VDD VSS dsk_stage
xtap1 c1 VDD VSS dsk_path_tap
cw1 c1 VSS 1f
x0 cki ckib sel0 c1 ckd VDD VSS dsk_stage
xtap0 ckd VDD VSS dsk_path_tap
cw0 ckd VSS 1f
.ends
