# ==========================================================================
# column_pair.tcl  two drawn columns abutted at the array's pitch
# ==========================================================================
# Run from the output folder of column.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc column_pair.tcl
# Writes column_pair.gds. Lengths are in um.

units microns

proc um {value} {return [format %.3fum [expr {round($value * 200.0) / 200.0}]]}

# --------------------------------------------------------------------------
# Column and its port labels
# --------------------------------------------------------------------------
# The wordlines, the tie line and the periphery's n-well run from edge to
# edge of the column, so its bounding box is its pitch.

load column -quiet
select top cell
lassign [box values] left_edge - right_edge -
set pitch [expr {$right_edge - $left_edge}]

set file [open column.mag]
set text [read $file]
close $file
set unit 0.01
if {[regexp {magscale (\d+) (\d+)} $text -> a b]} {set unit [expr {0.01 * $a / $b}]}
set ports {}
foreach line [split $text \n] {
    if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> layer x y name]} {
        lappend ports [list $name $layer [expr {$x * $unit}] [expr {$y * $unit}]]
    }
}
if {[llength $ports] == 0} {error "column.mag holds no port label"}

# --------------------------------------------------------------------------
# Pair
# --------------------------------------------------------------------------
# Columns 0 and 1 of the array, side by side and turned alike. Wordlines,
# pre_b and the tie line run through both and are labelled once. Each
# column keeps its own header, tie gate and select lines. The data lines
# and rails are labelled in both columns, as the level above joins them.

file delete -force column_pair.mag
load column_pair -quiet
foreach index {0 1} {
    set x [expr {$index * $pitch}]
    box values [um $x] 0um [um $x] 0um
    getcell column child 0 0 parent [um $x] 0um
    foreach port $ports {
        lassign $port name layer px py
        switch -regexp -- $name {
            {^(wl\d+|pre_b|tie)$}      {if {$index > 0} continue}
            {^(hdr_b|tie_b|sel|sel_b)$} {append name $index}
            {^(dl|dlb)$}                {append name 0}
        }
        set px [expr {$px + $x}]
        box values [um [expr {$px - 0.07}]] [um [expr {$py - 0.07}]] [um [expr {$px + 0.07}]] [um [expr {$py + 0.07}]]
        paint $layer
        box values [um $px] [um $py] [um $px] [um $py]
        label $name c $layer
    }
}
save column_pair
puts "PAIR [format %.3f [expr {2 * $pitch}]] um wide, pitch [format %.3f $pitch] um"

select top cell
drc check
drc catchup
puts "DRC [drc list count total]"
gds write column_pair.gds
quit -noprompt
