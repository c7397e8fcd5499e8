current_design sasqlo_seq

# CLOCK
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]

# Once the tree is built (ORFS after CTS, and the flow bench), the clock made above is propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVE AND LOAD
# The outputs drive the analog enables or the SoC, so they carry a load and no output delay.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# pd and rst_n form one asynchronous clear. Its release is not timed to clk_ref, because
# the sequence waits until run_sync has carried the release through two flops.
set_false_path -from [get_ports {pd rst_n}]

# amp_ok comes from the detector's comparator and enters through the two-flop amp_sync.
set_false_path -from [get_ports amp_ok]
