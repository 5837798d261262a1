# ----------------------------------------------------------------------------
# paths.tcl: OpenSTA timing of one mapped design
# ----------------------------------------------------------------------------
#
# OpenSTA passes no arguments to a script, so the parameters come from the
# environment (twigs.sta sets them). By hand:
#   sta -no_init -no_splash -exit sta/paths.tcl
#
# Each report section lies between two marker lines that begin with twigs-paths
# and hold key value pairs, which twigs.sta checks against what it parsed.

proc parameter {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "paths.tcl: environment variable $name is not set; expected it from twigs.sta"
    }
    return $::env($name)
}

set liberty    [parameter TWIGS_LIBERTY]
set netlist    [parameter TWIGS_NETLIST]
set top        [parameter TWIGS_TOP]
set transition [parameter TWIGS_TRANSITION]
set load_rise  [parameter TWIGS_LOAD_RISE]
set load_fall  [parameter TWIGS_LOAD_FALL]
set count      [parameter TWIGS_PATHS]
set sdf        [parameter TWIGS_SDF]

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

read_liberty $liberty
read_verilog $netlist

# A cell missing from the library must stop the run, not become a black box.
if {![link_design -no_black_boxes $top]} {
    error "paths.tcl: $netlist does not link as $top on $liberty"
}

# ports
# No wire load is set, so a net carries only the pin loads on it.
set_input_transition $transition [all_inputs]
set_load -rise -pin_load $load_rise [all_outputs]
set_load -fall -pin_load $load_fall [all_outputs]

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

# Seven digits keep four significant figures of a load in pf. At five, the
# rounding of a load alone can move a table reading by 8e-5 ns.
proc report_paths {section} {
    global top transition count
    puts "twigs-paths begin section $section design $top transition $transition paths $count"
    report_checks -unconstrained -group_path_count $count -endpoint_path_count $count \
        -fields {slew cap input_pins fanout} -digits 7
    set found [llength [find_timing_paths -unconstrained -group_path_count $count \
                            -endpoint_path_count $count]]
    puts "twigs-paths end section $section found $found"
}

report_paths timing

# ----------------------------------------------------------------------------
# SDF read-back
# ----------------------------------------------------------------------------

write_sdf -digits 5 -no_timestamp $sdf
read_sdf $sdf

puts "twigs-paths begin section annotation"
report_annotated_delay
puts "twigs-paths end section annotation"

report_paths readback
