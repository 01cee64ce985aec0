# ============================================================================
# constraint.sdc   lt_sar timing for the flow and its sign-off
# ============================================================================
current_design lt_sar

# ----------------------------------------------------------------------------
# Figures from the transistor runs
# ----------------------------------------------------------------------------
# conv16 at ff_cold, commit cf6462c: shortest valid period at the controller
# clock (vck), and shortest lead of dec or dec_b over that clock
set bit_cycle 2.36
set dec_lead  0.53

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name valid  -period $bit_cycle [get_ports valid]
create_clock -name sample -period 100.0      [get_ports sample]

# A cut conversion ends at a SAMPLE rise that has no phase relation to the
# bit cycle. The race that matters there is timed through the clear arcs.
set_clock_groups -asynchronous -group valid -group sample

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports valid]
set_load 0.0018 [all_outputs]

# dec settles dec_lead ahead of the next valid edge and holds until the
# comparator decides again, which is dec_lead ahead of the edge after it
set_input_delay [expr {$bit_cycle - $dec_lead}] -clock valid [get_ports {dec dec_b}]

# Every output must settle within the bit cycle, done above all, because a
# late done lets the delay cell start an eleventh decision
set_output_delay 0 -clock valid [all_outputs]

# dout and late load on the tenth decision, after which valid makes no edge
# until the first decision of the next conversion, a SAMPLE high time (20 ns
# at 12.5 MS/s) later. They are given five bit cycles to settle.
set_multicycle_path -setup 5 -to [get_ports {dout[*] late}]
set_multicycle_path -hold  4 -to [get_ports {dout[*] late}]

# rst_n is held low from power-up until the supplies settle
set_false_path -from [get_ports rst_n]

# C9 is set only by the SAMPLE clear and can only fall on a valid edge
set_false_path -from [get_clocks valid] -rise_to [get_ports {dac_p[9] dac_n[9]}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
