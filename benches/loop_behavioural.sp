Deskew DLL behavioural loop with the control logic in d_cosim

* The line, PD, divider and TDC are XSPICE digital models, so this deck is a design aid only.
* Run from the project root after the cosim image is built, once for each value of fin.

.param fin=600e6
.param step=100p fstep={100p/11} rest=1250p hw={100p/11} delta=300p
.csparam fin={fin}

* SOURCES
vck ckin_a 0 pulse(0 1.2 1n 40p 40p {0.5/fin-40p} {1/fin})
vrst rst_a 0 pwl(0 0 20n 0 20.05n 1.2)
vone one_a 0 1.2
vzero zero_a 0 0
abridge_in [ckin_a rst_a one_a zero_a] [cki rst_n one zero] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* GATE MODELS
.model fast_and d_and rise_delay=1p fall_delay=1p
.model fast_or d_or rise_delay=1p fall_delay=1p
.model fast_inv d_inverter rise_delay=1p fall_delay=1p
.model step_or d_or rise_delay={step} fall_delay={step}
.model step_buf d_buffer rise_delay={step} fall_delay={step}
.model fine_buf d_buffer rise_delay={fstep} fall_delay={fstep}
.model rest_buf d_buffer rise_delay={rest} fall_delay={rest}
.model pd_fb_buf d_buffer rise_delay={delta} fall_delay={delta}
.model pd_early_buf d_buffer rise_delay={delta-hw} fall_delay={delta-hw}
.model pd_late_buf d_buffer rise_delay={delta+hw} fall_delay={delta+hw}
.model half_nand d_nand rise_delay={step/2} fall_delay={step/2}
.model run_buf d_buffer rise_delay={3*step} fall_delay={3*step}
.model latch d_dlatch data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model flop_one d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1
.model toggle d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model div4 d_fdiv div_factor=4 high_cycles=2 i_count=0 rise_delay=1p fall_delay=1p

* CONTROL LOGIC
* The first node of each list is the top bit of the vector.
adut [zero zero zero zero zero zero zero zero zero zero zero zero phase2_8 phase2_7 phase2_6 phase2_5 phase2_4 phase2_3 phase2_2 phase2_1 phase2_0 phase1_8 phase1_7 phase1_6 phase1_5 phase1_4 phase1_3 phase1_2 phase1_1 phase1_0 count2_3 count2_2 count2_1 count2_0 count1_3 count1_2 count1_1 count1_0 pd_late pd_early rst_n clk_logic]
+ [spare_109 spare_108 spare_107 spare_106 spare_105 spare_104 spare_103 spare_102 cal_error lost lock tdc_arm tag_reset handoff fine_next_15 fine_next_14 fine_next_13 fine_next_12 fine_next_11 fine_next_10 fine_next_9 fine_next_8 fine_next_7 fine_next_6 fine_next_5 fine_next_4 fine_next_3 fine_next_2 fine_next_1 fine_next_0 fine_code_15 fine_code_14 fine_code_13 fine_code_12 fine_code_11 fine_code_10 fine_code_9 fine_code_8 fine_code_7 fine_code_6 fine_code_5 fine_code_4 fine_code_3 fine_code_2 fine_code_1 fine_code_0 sel_63 sel_62 sel_61 sel_60 sel_59 sel_58 sel_57 sel_56 sel_55 sel_54 sel_53 sel_52 sel_51 sel_50 sel_49 sel_48 sel_47 sel_46 sel_45 sel_44 sel_43 sel_42 sel_41 sel_40 sel_39 sel_38 sel_37 sel_36 sel_35 sel_34 sel_33 sel_32 sel_31 sel_30 sel_29 sel_28 sel_27 sel_26 sel_25 sel_24 sel_23 sel_22 sel_21 sel_20 sel_19 sel_18 sel_17 sel_16 sel_15 sel_14 sel_13 sel_12 sel_11 sel_10 sel_9 sel_8 sel_7 sel_6 sel_5 sel_4 sel_3 sel_2 sel_1 sel_0] dut
.model dut d_cosim simulation="ivlng" sim_args=["build/rtl/dll_ctrl_cosim.vvp"] delay=1p

* DIVIDE BY 4
adiv cki clk_logic div4

* COARSE LINE
* Selects are latched while cki is low, and the entry at k gives k + 1 steps.
ainv_cki cki cki_low fast_inv
alatch_0 sel_0 cki_low null null selq_0 null latch
alatch_1 sel_1 cki_low null null selq_1 null latch
alatch_2 sel_2 cki_low null null selq_2 null latch
alatch_3 sel_3 cki_low null null selq_3 null latch
alatch_4 sel_4 cki_low null null selq_4 null latch
alatch_5 sel_5 cki_low null null selq_5 null latch
alatch_6 sel_6 cki_low null null selq_6 null latch
alatch_7 sel_7 cki_low null null selq_7 null latch
alatch_8 sel_8 cki_low null null selq_8 null latch
alatch_9 sel_9 cki_low null null selq_9 null latch
alatch_10 sel_10 cki_low null null selq_10 null latch
alatch_11 sel_11 cki_low null null selq_11 null latch
alatch_12 sel_12 cki_low null null selq_12 null latch
alatch_13 sel_13 cki_low null null selq_13 null latch
alatch_14 sel_14 cki_low null null selq_14 null latch
alatch_15 sel_15 cki_low null null selq_15 null latch
alatch_16 sel_16 cki_low null null selq_16 null latch
alatch_17 sel_17 cki_low null null selq_17 null latch
alatch_18 sel_18 cki_low null null selq_18 null latch
alatch_19 sel_19 cki_low null null selq_19 null latch
alatch_20 sel_20 cki_low null null selq_20 null latch
alatch_21 sel_21 cki_low null null selq_21 null latch
alatch_22 sel_22 cki_low null null selq_22 null latch
alatch_23 sel_23 cki_low null null selq_23 null latch
alatch_24 sel_24 cki_low null null selq_24 null latch
alatch_25 sel_25 cki_low null null selq_25 null latch
alatch_26 sel_26 cki_low null null selq_26 null latch
alatch_27 sel_27 cki_low null null selq_27 null latch
alatch_28 sel_28 cki_low null null selq_28 null latch
alatch_29 sel_29 cki_low null null selq_29 null latch
alatch_30 sel_30 cki_low null null selq_30 null latch
alatch_31 sel_31 cki_low null null selq_31 null latch
alatch_32 sel_32 cki_low null null selq_32 null latch
alatch_33 sel_33 cki_low null null selq_33 null latch
alatch_34 sel_34 cki_low null null selq_34 null latch
alatch_35 sel_35 cki_low null null selq_35 null latch
alatch_36 sel_36 cki_low null null selq_36 null latch
alatch_37 sel_37 cki_low null null selq_37 null latch
alatch_38 sel_38 cki_low null null selq_38 null latch
alatch_39 sel_39 cki_low null null selq_39 null latch
alatch_40 sel_40 cki_low null null selq_40 null latch
alatch_41 sel_41 cki_low null null selq_41 null latch
alatch_42 sel_42 cki_low null null selq_42 null latch
alatch_43 sel_43 cki_low null null selq_43 null latch
alatch_44 sel_44 cki_low null null selq_44 null latch
alatch_45 sel_45 cki_low null null selq_45 null latch
alatch_46 sel_46 cki_low null null selq_46 null latch
alatch_47 sel_47 cki_low null null selq_47 null latch
alatch_48 sel_48 cki_low null null selq_48 null latch
alatch_49 sel_49 cki_low null null selq_49 null latch
alatch_50 sel_50 cki_low null null selq_50 null latch
alatch_51 sel_51 cki_low null null selq_51 null latch
alatch_52 sel_52 cki_low null null selq_52 null latch
alatch_53 sel_53 cki_low null null selq_53 null latch
alatch_54 sel_54 cki_low null null selq_54 null latch
alatch_55 sel_55 cki_low null null selq_55 null latch
alatch_56 sel_56 cki_low null null selq_56 null latch
alatch_57 sel_57 cki_low null null selq_57 null latch
alatch_58 sel_58 cki_low null null selq_58 null latch
alatch_59 sel_59 cki_low null null selq_59 null latch
alatch_60 sel_60 cki_low null null selq_60 null latch
alatch_61 sel_61 cki_low null null selq_61 null latch
alatch_62 sel_62 cki_low null null selq_62 null latch
alatch_63 sel_63 cki_low null null selq_63 null latch
aentry_0 [cki selq_0] entry_0 fast_and
aentry_1 [cki selq_1] entry_1 fast_and
aentry_2 [cki selq_2] entry_2 fast_and
aentry_3 [cki selq_3] entry_3 fast_and
aentry_4 [cki selq_4] entry_4 fast_and
aentry_5 [cki selq_5] entry_5 fast_and
aentry_6 [cki selq_6] entry_6 fast_and
aentry_7 [cki selq_7] entry_7 fast_and
aentry_8 [cki selq_8] entry_8 fast_and
aentry_9 [cki selq_9] entry_9 fast_and
aentry_10 [cki selq_10] entry_10 fast_and
aentry_11 [cki selq_11] entry_11 fast_and
aentry_12 [cki selq_12] entry_12 fast_and
aentry_13 [cki selq_13] entry_13 fast_and
aentry_14 [cki selq_14] entry_14 fast_and
aentry_15 [cki selq_15] entry_15 fast_and
aentry_16 [cki selq_16] entry_16 fast_and
aentry_17 [cki selq_17] entry_17 fast_and
aentry_18 [cki selq_18] entry_18 fast_and
aentry_19 [cki selq_19] entry_19 fast_and
aentry_20 [cki selq_20] entry_20 fast_and
aentry_21 [cki selq_21] entry_21 fast_and
aentry_22 [cki selq_22] entry_22 fast_and
aentry_23 [cki selq_23] entry_23 fast_and
aentry_24 [cki selq_24] entry_24 fast_and
aentry_25 [cki selq_25] entry_25 fast_and
aentry_26 [cki selq_26] entry_26 fast_and
aentry_27 [cki selq_27] entry_27 fast_and
aentry_28 [cki selq_28] entry_28 fast_and
aentry_29 [cki selq_29] entry_29 fast_and
aentry_30 [cki selq_30] entry_30 fast_and
aentry_31 [cki selq_31] entry_31 fast_and
aentry_32 [cki selq_32] entry_32 fast_and
aentry_33 [cki selq_33] entry_33 fast_and
aentry_34 [cki selq_34] entry_34 fast_and
aentry_35 [cki selq_35] entry_35 fast_and
aentry_36 [cki selq_36] entry_36 fast_and
aentry_37 [cki selq_37] entry_37 fast_and
aentry_38 [cki selq_38] entry_38 fast_and
aentry_39 [cki selq_39] entry_39 fast_and
aentry_40 [cki selq_40] entry_40 fast_and
aentry_41 [cki selq_41] entry_41 fast_and
aentry_42 [cki selq_42] entry_42 fast_and
aentry_43 [cki selq_43] entry_43 fast_and
aentry_44 [cki selq_44] entry_44 fast_and
aentry_45 [cki selq_45] entry_45 fast_and
aentry_46 [cki selq_46] entry_46 fast_and
aentry_47 [cki selq_47] entry_47 fast_and
aentry_48 [cki selq_48] entry_48 fast_and
aentry_49 [cki selq_49] entry_49 fast_and
aentry_50 [cki selq_50] entry_50 fast_and
aentry_51 [cki selq_51] entry_51 fast_and
aentry_52 [cki selq_52] entry_52 fast_and
aentry_53 [cki selq_53] entry_53 fast_and
aentry_54 [cki selq_54] entry_54 fast_and
aentry_55 [cki selq_55] entry_55 fast_and
aentry_56 [cki selq_56] entry_56 fast_and
aentry_57 [cki selq_57] entry_57 fast_and
aentry_58 [cki selq_58] entry_58 fast_and
aentry_59 [cki selq_59] entry_59 fast_and
aentry_60 [cki selq_60] entry_60 fast_and
aentry_61 [cki selq_61] entry_61 fast_and
aentry_62 [cki selq_62] entry_62 fast_and
aentry_63 [cki selq_63] entry_63 fast_and
achain_0 [entry_0 stage_1] stage_0 step_or
achain_1 [entry_1 stage_2] stage_1 step_or
achain_2 [entry_2 stage_3] stage_2 step_or
achain_3 [entry_3 stage_4] stage_3 step_or
achain_4 [entry_4 stage_5] stage_4 step_or
achain_5 [entry_5 stage_6] stage_5 step_or
achain_6 [entry_6 stage_7] stage_6 step_or
achain_7 [entry_7 stage_8] stage_7 step_or
achain_8 [entry_8 stage_9] stage_8 step_or
achain_9 [entry_9 stage_10] stage_9 step_or
achain_10 [entry_10 stage_11] stage_10 step_or
achain_11 [entry_11 stage_12] stage_11 step_or
achain_12 [entry_12 stage_13] stage_12 step_or
achain_13 [entry_13 stage_14] stage_13 step_or
achain_14 [entry_14 stage_15] stage_14 step_or
achain_15 [entry_15 stage_16] stage_15 step_or
achain_16 [entry_16 stage_17] stage_16 step_or
achain_17 [entry_17 stage_18] stage_17 step_or
achain_18 [entry_18 stage_19] stage_18 step_or
achain_19 [entry_19 stage_20] stage_19 step_or
achain_20 [entry_20 stage_21] stage_20 step_or
achain_21 [entry_21 stage_22] stage_21 step_or
achain_22 [entry_22 stage_23] stage_22 step_or
achain_23 [entry_23 stage_24] stage_23 step_or
achain_24 [entry_24 stage_25] stage_24 step_or
achain_25 [entry_25 stage_26] stage_25 step_or
achain_26 [entry_26 stage_27] stage_26 step_or
achain_27 [entry_27 stage_28] stage_27 step_or
achain_28 [entry_28 stage_29] stage_28 step_or
achain_29 [entry_29 stage_30] stage_29 step_or
achain_30 [entry_30 stage_31] stage_30 step_or
achain_31 [entry_31 stage_32] stage_31 step_or
achain_32 [entry_32 stage_33] stage_32 step_or
achain_33 [entry_33 stage_34] stage_33 step_or
achain_34 [entry_34 stage_35] stage_34 step_or
achain_35 [entry_35 stage_36] stage_35 step_or
achain_36 [entry_36 stage_37] stage_36 step_or
achain_37 [entry_37 stage_38] stage_37 step_or
achain_38 [entry_38 stage_39] stage_38 step_or
achain_39 [entry_39 stage_40] stage_39 step_or
achain_40 [entry_40 stage_41] stage_40 step_or
achain_41 [entry_41 stage_42] stage_41 step_or
achain_42 [entry_42 stage_43] stage_42 step_or
achain_43 [entry_43 stage_44] stage_43 step_or
achain_44 [entry_44 stage_45] stage_44 step_or
achain_45 [entry_45 stage_46] stage_45 step_or
achain_46 [entry_46 stage_47] stage_46 step_or
achain_47 [entry_47 stage_48] stage_47 step_or
achain_48 [entry_48 stage_49] stage_48 step_or
achain_49 [entry_49 stage_50] stage_49 step_or
achain_50 [entry_50 stage_51] stage_50 step_or
achain_51 [entry_51 stage_52] stage_51 step_or
achain_52 [entry_52 stage_53] stage_52 step_or
achain_53 [entry_53 stage_54] stage_53 step_or
achain_54 [entry_54 stage_55] stage_54 step_or
achain_55 [entry_55 stage_56] stage_55 step_or
achain_56 [entry_56 stage_57] stage_56 step_or
achain_57 [entry_57 stage_58] stage_57 step_or
achain_58 [entry_58 stage_59] stage_58 step_or
achain_59 [entry_59 stage_60] stage_59 step_or
achain_60 [entry_60 stage_61] stage_60 step_or
achain_61 [entry_61 stage_62] stage_61 step_or
achain_62 [entry_62 stage_63] stage_62 step_or
achain_63 entry_63 stage_63 step_buf

* FINE SECTION
* Codes are latched while ckd is low. Each set bit adds one fine step.
ainv_ckd stage_0 ckd_low fast_inv

afine_latch_0 fine_next_0 ckd_low null null fq_0 null latch
afine_inv_0 fq_0 fqn_0 fast_inv
afine_buf_0 stage_0 slow_0 fine_buf
afine_slow_0 [slow_0 fq_0] pick_slow_0 fast_and
afine_fast_0 [stage_0 fqn_0] pick_fast_0 fast_and
afine_out_0 [pick_slow_0 pick_fast_0] fine_0 fast_or
afine_latch_1 fine_next_1 ckd_low null null fq_1 null latch
afine_inv_1 fq_1 fqn_1 fast_inv
afine_buf_1 fine_0 slow_1 fine_buf
afine_slow_1 [slow_1 fq_1] pick_slow_1 fast_and
afine_fast_1 [fine_0 fqn_1] pick_fast_1 fast_and
afine_out_1 [pick_slow_1 pick_fast_1] fine_1 fast_or
afine_latch_2 fine_next_2 ckd_low null null fq_2 null latch
afine_inv_2 fq_2 fqn_2 fast_inv
afine_buf_2 fine_1 slow_2 fine_buf
afine_slow_2 [slow_2 fq_2] pick_slow_2 fast_and
afine_fast_2 [fine_1 fqn_2] pick_fast_2 fast_and
afine_out_2 [pick_slow_2 pick_fast_2] fine_2 fast_or
afine_latch_3 fine_next_3 ckd_low null null fq_3 null latch
afine_inv_3 fq_3 fqn_3 fast_inv
afine_buf_3 fine_2 slow_3 fine_buf
afine_slow_3 [slow_3 fq_3] pick_slow_3 fast_and
afine_fast_3 [fine_2 fqn_3] pick_fast_3 fast_and
afine_out_3 [pick_slow_3 pick_fast_3] fine_3 fast_or
afine_latch_4 fine_next_4 ckd_low null null fq_4 null latch
afine_inv_4 fq_4 fqn_4 fast_inv
afine_buf_4 fine_3 slow_4 fine_buf
afine_slow_4 [slow_4 fq_4] pick_slow_4 fast_and
afine_fast_4 [fine_3 fqn_4] pick_fast_4 fast_and
afine_out_4 [pick_slow_4 pick_fast_4] fine_4 fast_or
afine_latch_5 fine_next_5 ckd_low null null fq_5 null latch
afine_inv_5 fq_5 fqn_5 fast_inv
afine_buf_5 fine_4 slow_5 fine_buf
afine_slow_5 [slow_5 fq_5] pick_slow_5 fast_and
afine_fast_5 [fine_4 fqn_5] pick_fast_5 fast_and
afine_out_5 [pick_slow_5 pick_fast_5] fine_5 fast_or
afine_latch_6 fine_next_6 ckd_low null null fq_6 null latch
afine_inv_6 fq_6 fqn_6 fast_inv
afine_buf_6 fine_5 slow_6 fine_buf
afine_slow_6 [slow_6 fq_6] pick_slow_6 fast_and
afine_fast_6 [fine_5 fqn_6] pick_fast_6 fast_and
afine_out_6 [pick_slow_6 pick_fast_6] fine_6 fast_or
afine_latch_7 fine_next_7 ckd_low null null fq_7 null latch
afine_inv_7 fq_7 fqn_7 fast_inv
afine_buf_7 fine_6 slow_7 fine_buf
afine_slow_7 [slow_7 fq_7] pick_slow_7 fast_and
afine_fast_7 [fine_6 fqn_7] pick_fast_7 fast_and
afine_out_7 [pick_slow_7 pick_fast_7] fine_7 fast_or
afine_latch_8 fine_next_8 ckd_low null null fq_8 null latch
afine_inv_8 fq_8 fqn_8 fast_inv
afine_buf_8 fine_7 slow_8 fine_buf
afine_slow_8 [slow_8 fq_8] pick_slow_8 fast_and
afine_fast_8 [fine_7 fqn_8] pick_fast_8 fast_and
afine_out_8 [pick_slow_8 pick_fast_8] fine_8 fast_or
afine_latch_9 fine_next_9 ckd_low null null fq_9 null latch
afine_inv_9 fq_9 fqn_9 fast_inv
afine_buf_9 fine_8 slow_9 fine_buf
afine_slow_9 [slow_9 fq_9] pick_slow_9 fast_and
afine_fast_9 [fine_8 fqn_9] pick_fast_9 fast_and
afine_out_9 [pick_slow_9 pick_fast_9] fine_9 fast_or
afine_latch_10 fine_next_10 ckd_low null null fq_10 null latch
afine_inv_10 fq_10 fqn_10 fast_inv
afine_buf_10 fine_9 slow_10 fine_buf
afine_slow_10 [slow_10 fq_10] pick_slow_10 fast_and
afine_fast_10 [fine_9 fqn_10] pick_fast_10 fast_and
afine_out_10 [pick_slow_10 pick_fast_10] fine_10 fast_or
afine_latch_11 fine_next_11 ckd_low null null fq_11 null latch
afine_inv_11 fq_11 fqn_11 fast_inv
afine_buf_11 fine_10 slow_11 fine_buf
afine_slow_11 [slow_11 fq_11] pick_slow_11 fast_and
afine_fast_11 [fine_10 fqn_11] pick_fast_11 fast_and
afine_out_11 [pick_slow_11 pick_fast_11] fine_11 fast_or
afine_latch_12 fine_next_12 ckd_low null null fq_12 null latch
afine_inv_12 fq_12 fqn_12 fast_inv
afine_buf_12 fine_11 slow_12 fine_buf
afine_slow_12 [slow_12 fq_12] pick_slow_12 fast_and
afine_fast_12 [fine_11 fqn_12] pick_fast_12 fast_and
afine_out_12 [pick_slow_12 pick_fast_12] fine_12 fast_or
afine_latch_13 fine_next_13 ckd_low null null fq_13 null latch
afine_inv_13 fq_13 fqn_13 fast_inv
afine_buf_13 fine_12 slow_13 fine_buf
afine_slow_13 [slow_13 fq_13] pick_slow_13 fast_and
afine_fast_13 [fine_12 fqn_13] pick_fast_13 fast_and
afine_out_13 [pick_slow_13 pick_fast_13] fine_13 fast_or
afine_latch_14 fine_next_14 ckd_low null null fq_14 null latch
afine_inv_14 fq_14 fqn_14 fast_inv
afine_buf_14 fine_13 slow_14 fine_buf
afine_slow_14 [slow_14 fq_14] pick_slow_14 fast_and
afine_fast_14 [fine_13 fqn_14] pick_fast_14 fast_and
afine_out_14 [pick_slow_14 pick_fast_14] fine_14 fast_or
afine_latch_15 fine_next_15 ckd_low null null fq_15 null latch
afine_inv_15 fq_15 fqn_15 fast_inv
afine_buf_15 fine_14 slow_15 fine_buf
afine_slow_15 [slow_15 fq_15] pick_slow_15 fast_and
afine_fast_15 [fine_14 fqn_15] pick_fast_15 fast_and
afine_out_15 [pick_slow_15 pick_fast_15] fine_15 fast_or

* OUTPUT BUFFER, TREE, REPLICA AND FEEDBACK BUFFER
arest fine_15 fb rest_buf

* WINDOW PD AND RETIME FLOPS
afb_delay fb fb_late pd_fb_buf
aref_early cki ref_early pd_early_buf
aref_late cki ref_late pd_late_buf
apd_early fb_late ref_early null null early_raw null flop
apd_late fb_late ref_late null null null late_raw flop_one
aretime_early early_raw clk_logic null null pd_early null flop
aretime_late late_raw clk_logic null null pd_late null flop

* TDC
* The ring starts on the first fb edge after arming. Snapshots are taken at the next two cki edges.
* Run reaches the gate three steps late, as through the TDC's start path, so that the logic's
* reset offset of +3 steps fits this ring as it fits the transistor one.
ainv_arm tdc_arm arm_low fast_inv
arun tdc_arm fb null arm_low run_flop null flop
arun_delay run_flop run run_buf
aring_gate [run ring_8] ring_0 half_nand
aring_1 ring_0 ring_1 step_buf
aring_2 ring_1 ring_2 step_buf
aring_3 ring_2 ring_3 step_buf
aring_4 ring_3 ring_4 step_buf
aring_5 ring_4 ring_5 step_buf
aring_6 ring_5 ring_6 step_buf
aring_7 ring_6 ring_7 step_buf
aring_8 ring_7 ring_8 step_buf
acount_0 one ring_8 null arm_low count_0 count_0n toggle
acount_1 one count_0n null arm_low count_1 count_1n toggle
acount_2 one count_1n null arm_low count_2 count_2n toggle
acount_3 one count_2n null arm_low count_3 count_3n toggle
afirst run cki null arm_low stop_1 null flop
asecond stop_1 cki null arm_low stop_2 null flop
asnap1_count_0 count_0 stop_1 null null count1_0 null flop
asnap1_count_1 count_1 stop_1 null null count1_1 null flop
asnap1_count_2 count_2 stop_1 null null count1_2 null flop
asnap1_count_3 count_3 stop_1 null null count1_3 null flop
asnap1_phase_0 ring_0 stop_1 null null phase1_0 null flop_one
asnap1_phase_1 ring_1 stop_1 null null phase1_1 null flop_one
asnap1_phase_2 ring_2 stop_1 null null phase1_2 null flop_one
asnap1_phase_3 ring_3 stop_1 null null phase1_3 null flop_one
asnap1_phase_4 ring_4 stop_1 null null phase1_4 null flop_one
asnap1_phase_5 ring_5 stop_1 null null phase1_5 null flop_one
asnap1_phase_6 ring_6 stop_1 null null phase1_6 null flop_one
asnap1_phase_7 ring_7 stop_1 null null phase1_7 null flop_one
asnap1_phase_8 ring_8 stop_1 null null phase1_8 null flop_one
asnap2_count_0 count_0 stop_2 null null count2_0 null flop
asnap2_count_1 count_1 stop_2 null null count2_1 null flop
asnap2_count_2 count_2 stop_2 null null count2_2 null flop
asnap2_count_3 count_3 stop_2 null null count2_3 null flop
asnap2_phase_0 ring_0 stop_2 null null phase2_0 null flop_one
asnap2_phase_1 ring_1 stop_2 null null phase2_1 null flop_one
asnap2_phase_2 ring_2 stop_2 null null phase2_2 null flop_one
asnap2_phase_3 ring_3 stop_2 null null phase2_3 null flop_one
asnap2_phase_4 ring_4 stop_2 null null phase2_4 null flop_one
asnap2_phase_5 ring_5 stop_2 null null phase2_5 null flop_one
asnap2_phase_6 ring_6 stop_2 null null phase2_6 null flop_one
asnap2_phase_7 ring_7 stop_2 null null phase2_7 null flop_one
asnap2_phase_8 ring_8 stop_2 null null phase2_8 null flop_one

* PROBES
aprobe [cki fb lock cal_error tdc_arm clk_logic] [ref_a fb_a lock_a error_a arm_a clk_a] probe
.model probe dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p

.control
set num_threads=1
tran 5p 700n 0 5p
meas tran lock_time when v(lock_a)=0.6 rise=1
meas tran cal_error_end find v(error_a) at=690n
meas tran ref_last when v(ref_a)=0.6 rise=last
meas tran fb_last when v(fb_a)=0.6 rise=last
let lock_cycles = floor((lock_time - 20n) * fin)
let phase_ps = (fb_last - ref_last) * 1e12
echo fin_hz $&fin
echo lock_cycles_from_reset $&lock_cycles
echo last_edge_difference_ps $&phase_ps
echo cal_error_at_end $&cal_error_end
.endc

.end
