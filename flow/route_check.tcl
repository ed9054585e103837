# ==========================================================================
# route_check.tcl  Antenna and unrouted nets of the routed self-test
# ==========================================================================

read_db $::env(ROUTE_ODB)
set block [ord::get_db_block]

# Antennas
set antenna_nets [check_antennas -report_file $::env(ROUTE_ANTENNA_REPORT)]

# A signal net with two or more pins and no wire is unrouted.
set unrouted_nets 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted_nets
    }
}

# Size, for the record only
set micron [$block getDbUnitsPerMicron]
foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
    puts [format "%s %.2f x %.2f um" $name \
        [expr {[$box dx] / double($micron)}] [expr {[$box dy] / double($micron)}]]
}
report_design_area
report_cell_usage

# Figures
puts "antenna violations $antenna_nets"
puts "unrouted nets $unrouted_nets"
