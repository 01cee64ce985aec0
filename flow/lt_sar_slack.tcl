# ============================================================================
# lt_sar_slack.tcl   routed lt_sar slack at the slow and fast corners
# ============================================================================
set out     build/flow
set results $out/work/results/sky130hd/lt_sar/base
set libs    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {slow ss_100C_1v60 fast ff_n40C_1v95}

proc fail {message} {
    puts stderr "lt_sar_slack: $message"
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
# Routed design
# ----------------------------------------------------------------------------
foreach file [list $results/6_final.v $results/6_final.spef flow/constraint.sdc] {
    if {![file exists $file]} {
        fail "missing $file"
    }
}

define_corners {*}[dict keys $corners]
dict for {corner lib_corner} $corners {
    set liberty $libs/sky130_fd_sc_hd__$lib_corner.lib
    if {![file exists $liberty]} {
        fail "missing $liberty"
    }
    read_liberty -corner $corner $liberty
}
read_verilog $results/6_final.v
link_design lt_sar

set ::clock_tree_built 1
read_sdc flow/constraint.sdc
read_spef $results/6_final.spef

# The cut-word flops capture done and the DAC registers on the SAMPLE edge
# that clears them, so the clear arcs are timed to give that race its hold
# check.
set sta_preset_clear_arcs_enabled 1

if {abs([sta::unit_scale time] / 1e-9 - 1) > 1e-6} {
    fail "report units are not ns"
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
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
sta::redirect_string_begin
check_setup -unconstrained_endpoints -no_clock
set unclocked [sta::redirect_string_end]
if {[string trim $unclocked] ne ""} {
    fail "unconstrained or unclocked:\n$unclocked"
}

proc worst_slack {corner delay} {
    set worst ""
    foreach path_end [find_timing_paths -corner $corner -path_delay $delay \
                          -group_path_count 1000 -endpoint_path_count 1] {
        set slack [get_property $path_end slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return [number $worst "$corner $delay slack"]
}

# ----------------------------------------------------------------------------
# Figures and reports
# ----------------------------------------------------------------------------
set figures [open $out/lt_sar_slack.txt.tmp w]
set fields {slew cap input_pins fanout}
sta::redirect_file_begin $out/lt_sar_slack.rpt
report_units
foreach corner [dict keys $corners] {
    puts "==== $corner ([dict get $corners $corner])"
    report_checks -corner $corner -path_delay max -fields $fields -digits 4 -format full_clock_expanded
    report_checks -corner $corner -path_delay min -fields $fields -digits 4 -format full_clock_expanded
    report_check_types -corner $corner -max_slew -max_capacitance -violators
}
sta::redirect_file_end

foreach corner [dict keys $corners] {
    puts $figures [format "setup_slack_%s_ns = %.4f" $corner [worst_slack $corner max]]
    puts $figures [format "hold_slack_%s_ns = %.4f"  $corner [worst_slack $corner min]]
}
close $figures
file rename -force $out/lt_sar_slack.txt.tmp $out/lt_sar_slack.txt
