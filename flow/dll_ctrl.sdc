# BLOCK FIGURES
# Block runs of the model bench in the CI run of 8dc781e (spec/model/CORNER/blocks/blocks.json), in ns:
# CKIN to clk_logic at the divider output, CKIN to cki at the select latches, and the select latch's
# setup and hold against the cki rise. The retime flops' clock-to-output into the logic's input
# buffer, rise and fall, comes from benches/retime_output.sp at tt, ss and ff on the schematic.
set dll_corners {
  slow    {logic_clock 0.269 pin_to_cki 0.353 setup 0.341 hold -0.130 retime_min 0.298 retime_max 0.372}
  typical {logic_clock 0.194 pin_to_cki 0.246 setup 0.232 hold -0.085 retime_min 0.210 retime_max 0.262}
  fast    {logic_clock 0.139 pin_to_cki 0.178 setup 0.173 hold -0.058 retime_min 0.152 retime_max 0.186}
}

# A session with one Liberty corner names it in DLL_CORNER and takes that corner's figures. The flow
# holds both corners in one session, and takes each window edge from the corner where it is tighter.
if {[info exists ::env(DLL_CORNER)] && $::env(DLL_CORNER) ne ""} {
  set dll_figures [dict get $dll_corners $::env(DLL_CORNER)]
  set dll_retime_min [dict get $dll_figures retime_min]
} else {
  set dll_figures [dict get $dll_corners slow]
  set dll_fast [dict get $dll_corners fast]
  # Hold edge of the fast corner's window, moved onto the slow corner's clock latencies
  dict set dll_figures hold [expr {
    [dict get $dll_fast pin_to_cki] - [dict get $dll_fast logic_clock] + [dict get $dll_fast hold]
    - [dict get $dll_figures pin_to_cki] + [dict get $dll_figures logic_clock]}]
  set dll_retime_min [dict get $dll_fast retime_min]
}

# CLOCKS
# Both periods are cut to four decimals, 150.006 and 600.02 MHz, because the flow writes its SDC with
# four and the two must keep their ratio of 4 exactly.
create_clock -name clk_logic -period 6.6664 [get_ports clk_logic]
set_clock_latency -source [dict get $dll_figures logic_clock] [get_clocks clk_logic]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_logic]
}

# cki at 600 MHz, the fastest input, rising with every CKIN rise; clk_logic rises with every fourth.
create_clock -name cki -period 1.6666
set_clock_latency -source [dict get $dll_figures pin_to_cki] [get_clocks cki]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LINE CODES
# Every code bit must reach its latch inside one cki latch window, after the cki rise that follows
# clk_logic by the latch's hold and before the next one by its setup. The fine latches are clocked
# by ckd, whose phase follows the coarse code, so no fixed window exists for them; the fine codes
# keep the select window, which pairs them with coarse_sel and handoff at every cki rise.
set line_outputs [get_ports {coarse_sel[*] fine_code[*] fine_next[*] handoff tag_reset}]
set_output_delay -clock cki -max [dict get $dll_figures setup] $line_outputs
set_output_delay -clock cki -min [expr {-[dict get $dll_figures hold]}] $line_outputs
# Up to 350 um of Metal2 at 0.2 fF/um along the line, and the latch inputs (estimate)
set_load 0.070 $line_outputs

# RETIMED DETECTOR
# The retime flops run on clk_logic at the divider output, ahead of this block's clock tree.
set_input_delay -clock clk_logic -max [dict get $dll_figures retime_max] [get_ports {pd_early pd_late}]
set_input_delay -clock clk_logic -min $dll_retime_min [get_ports {pd_early pd_late}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {pd_early pd_late}]

# HOST PORT, RESET AND TDC
# These count from the mean clock arrival at the registers, since the host's register port runs on
# the same clk_logic.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_logic]
set host_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_write}]
set tdc_inputs [get_ports {tdc_count1[*] tdc_count2[*] tdc_phase1[*] tdc_phase2[*]}]
set_input_delay {*}$outside -max 2.0 $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs
set_input_delay {*}$outside -max 3.333 $tdc_inputs
set_input_delay {*}$outside -min 0.0 $tdc_inputs
# The snapshots settle about one logic cycle after tdc_arm rises and stay frozen until it falls. The
# decode register that the last pass cycle reads takes them at the third clock edge of the pass, so
# they get two cycles.
set_multicycle_path -setup 2 -from $tdc_inputs
set_multicycle_path -hold 1 -from $tdc_inputs
set_driving_cell -lib_cell sg13g2_buf_2 [concat $host_inputs $tdc_inputs]

set status_outputs [get_ports {tdc_arm lock lost cal_error reg_rdata[*]}]
set_output_delay {*}$outside -max 2.0 $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs
set_load 0.010 $status_outputs
