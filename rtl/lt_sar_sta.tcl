# ============================================================================
# lt_sar_sta.tcl   OpenSTA timing of the routed lt_sar at one corner
# ============================================================================
set corner  $::env(SAR_CORNER)
set out     build/rtl
set routed  build/flow/work/results/sky130hd/lt_sar/base
set netlist $routed/6_final.v
set spef    $routed/6_final.spef
set corners {tt_025C_1v80 ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95}

# The period only anchors the reports, every figure is taken from the edge.
set period  10.0

proc fail {message} {
    puts stderr "lt_sar_sta: $message"
    exit 1
}

proc number {value what} {
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
        || [string match -nocase *nan* $value]} {
        fail "no figure for $what (got '$value')"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Corner and design
# ----------------------------------------------------------------------------
if {![string is integer -strict $corner] || $corner < 0 || $corner > 3} {
    fail "SAR_CORNER must be 0 to 3, got '$corner'"
}
set lib_corner [lindex $corners $corner]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$lib_corner.lib
foreach file [list $liberty $netlist $spef] {
    if {![file exists $file]} {
        fail "missing $file"
    }
}

read_liberty $liberty
read_verilog $netlist
link_design lt_sar
read_spef $spef

# Every driver must carry parasitics, except the tree's dummy loads, whose
# outputs drive nothing
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set unannotated [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers} $unannotated]} {
    fail "no parasitic annotation report"
}
foreach line [split $unannotated "\n"] {
    if {[regexp {^\s+(\S+/\S+)$} $line -> name]} {
        set net [[get_pins $name] net]
        if {$net ne "NULL" && ([llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
                               || [llength [get_ports -quiet -of_objects $net]])} {
            fail "driver $name has loads and no parasitics"
        }
    }
}

# Every figure below is read in ns and pF
if {abs([sta::unit_scale time] / 1e-9 - 1) > 1e-6 || abs([sta::unit_scale capacitance] / 1e-12 - 1) > 1e-6} {
    fail "report units are not ns and pF"
}

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
# Both clocks are propagated from their ports through the routed tree, so
# every delay below counts from the valid pin of the block.
create_clock -name valid  -period $period [get_ports valid]
create_clock -name sample -period 100.0   [get_ports sample]
set_clock_groups -asynchronous -group valid -group sample
set_propagated_clock [all_clocks]

# Every input comes from a buf_2, valid from a clkbuf_8 that drives the
# register clocks, and every output drives a buf_1
set buffer_pin [get_lib_pins */sky130_fd_sc_hd__buf_1/A]
set load [number [get_property $buffer_pin capacitance] "buf_1 input capacitance"]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports valid]
set_load $load [all_outputs]

set_input_delay  0 -clock valid [get_ports {dec dec_b}]
set_output_delay 0 -clock valid [all_outputs]
set_false_path -from [get_ports rst_n]

# C9 is set only by the SAMPLE clear and can only fall on a valid edge.
set_false_path -from [get_clocks valid] -rise_to [get_ports {dac_p[9] dac_n[9]}]

# The cut-word flops capture done and the DAC registers on the SAMPLE edge
# that clears them. Timing through the clear arcs gives that race a hold check.
set sta_preset_clear_arcs_enabled 1

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
proc worst_arrival {ports} {
    set worst ""
    foreach path_end [find_timing_paths -from [get_clocks valid] -to $ports \
                          -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
        set arrival [get_property [lindex [get_property $path_end points] end] arrival]
        if {$worst eq "" || $arrival > $worst} {
            set worst $arrival
        }
    }
    return $worst
}

proc worst_slack {from delay} {
    set worst ""
    foreach path_end [find_timing_paths -from $from -path_delay $delay \
                          -group_path_count 1000 -endpoint_path_count 1] {
        set slack [get_property $path_end slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

set outputs  [get_ports {dac_p[*] dac_n[*] done dout[*] late step}]
set dac_ends [get_ports {dac_p[*] dac_n[*] step}]
if {[llength $outputs] != 33 || [llength $dac_ends] != 21} {
    fail "expected 33 outputs and 21 DAC and step outputs, found [llength $outputs] and [llength $dac_ends]"
}

set delay     [number [worst_arrival $outputs]  "valid to outputs"]
set dac_delay [number [worst_arrival $dac_ends] "valid to DAC outputs"]

proc worst_transition {ports} {
    set worst ""
    foreach port $ports {
        foreach property {slew_max_rise slew_max_fall} {
            set slew [number [get_property $port $property] "[get_full_name $port] $property"]
            if {$worst eq "" || $slew > $worst} {
                set worst $slew
            }
        }
    }
    return $worst
}

set transition     [worst_transition $outputs]
set dac_transition [worst_transition $dac_ends]

# With dec at the valid edge, setup slack is the period less the time that
# dec needs, and hold slack is minus the time it must stay.
set setup_slack [number [worst_slack [get_ports {dec dec_b}] max] "dec setup slack"]
set hold_slack  [number [worst_slack [get_ports {dec dec_b}] min] "dec hold slack"]
set dec_setup   [expr {$period - $setup_slack}]
set dec_hold    [expr {-$hold_slack}]

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
set fields {slew cap input_pins fanout}
sta::redirect_file_begin $out/sta_$corner.rpt
puts "lt_sar routed ([file tail $netlist], [file tail $spef]) at $lib_corner, outputs loaded with $load pF"
report_units
report_checks -from [get_clocks valid] -to $outputs -path_delay max \
    -fields $fields -digits 4 -format full_clock_expanded
report_checks -from [get_clocks valid] -to $outputs -path_delay max \
    -group_path_count 100 -endpoint_path_count 1 -format end -digits 4
report_checks -from [get_ports {dec dec_b}] -path_delay max -fields $fields -digits 4 \
    -format full_clock_expanded
report_checks -from [get_ports {dec dec_b}] -path_delay min -fields $fields -digits 4 \
    -format full_clock_expanded
report_checks -to [get_clocks sample] -path_delay min -fields $fields -digits 4 \
    -format full_clock_expanded
report_checks -to [get_clocks sample] -through [get_pins {*/RESET_B */SET_B}] \
    -path_delay min -fields $fields -digits 4 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators
sta::redirect_file_end

set figures [open $out/sta_$corner.param w]
puts $figures [format "* %s" $lib_corner]
puts $figures [format ".param sar_delay_%d     = %.4e" $corner [expr {$delay      * 1e-9}]]
puts $figures [format ".param sar_dac_delay_%d = %.4e" $corner [expr {$dac_delay  * 1e-9}]]
puts $figures [format ".param sar_trans_%d     = %.4e" $corner [expr {$transition * 1e-9}]]
puts $figures [format ".param sar_dac_trans_%d = %.4e" $corner [expr {$dac_transition * 1e-9}]]
puts $figures [format ".param dec_setup_%d     = %.4e" $corner [expr {$dec_setup  * 1e-9}]]
puts $figures [format ".param dec_hold_%d      = %.4e" $corner [expr {$dec_hold   * 1e-9}]]
close $figures
