# ==========================================================================
# corner_timing.tcl  Slack of the routed self-test at one corner
# ==========================================================================

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# Constraints
set ::clock_tree_built 1
source $::env(TIMING_SDC)

# The SDC's set_load is timed wrongly until the SPEF is read again.
read_spef $::env(TIMING_SPEF)

# The derates are set here as well, so that the figures never depend on
# the SDC keeping them.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# An unclocked register or an unconstrained port would leave its paths out
# of the worst slack, so any finding of check_setup stops the run.
with_output_to_variable setup_findings { check_setup -verbose }
if {[string trim $setup_findings] ne ""} {
    puts $setup_findings
    puts "check_setup found unconstrained timing"
    exit 1
}

# Paths
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -violators

# Ports, for the record
proc port_slack {side direction ports} {
    set path [lindex [find_timing_paths -path_delay $side -$direction $ports -sort_by_slack] 0]
    return [format "%.4f" [get_property $path slack]]
}

foreach {name direction ports} {
    "macro q"          from {q[*]}
    "macro ce we a d"  to   {ce we a[*] d[*]}
    "host rst_n start" from {rst_n start}
    "host results"     to   {done fail fail_address[*] fail_bits[*]}
} {
    set ports [get_ports $ports]
    puts [format "port slack %-18s setup %9s  hold %9s" $name \
        [port_slack max $direction $ports] [port_slack min $direction $ports]]
}

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
