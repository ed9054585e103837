# ==========================================================================
# column.tcl  NUNAS column drawn from the kit's device generators
# ==========================================================================
# Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc column.tcl
# Writes column.gds and one .mag for each cell. Lengths are in um.

# --------------------------------------------------------------------------
# Device sizes
# --------------------------------------------------------------------------

set access_w     0.42
set access_l     0.18
set pulldown_w   1.00  ;# each finger
set pulldown_l   0.18
set pulldown_nf  3
set pullup_w     0.42
set pullup_l     0.30
set diode_w      0.42
set diode_l      1.00
set switch_w     2.50  ;# each finger
set switch_l     0.15
set switch_nf    2
set pre_w        0.42
set pre_l        0.15
set equal_w      0.42
set equal_l      0.15
set tie_w        2.00  ;# each finger
set tie_l        0.15
set tie_nf       2
set cap_w        3.00
set cap_l        1.20
set muxn_w       0.84
set muxn_l       0.15
set muxp_w       0.84
set muxp_l       0.15

set rows         16
set cell_height  2.50

# --------------------------------------------------------------------------
# Drawing helpers
# --------------------------------------------------------------------------

proc grid {value} {return [expr {round($value * 200.0) / 200.0}]}

proc um {value} {return [format %.3fum [grid $value]]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a square around a point
proc square {layer x y half {yhalf ""}} {
    if {$yhalf eq ""} {set yhalf $half}
    rect $layer [expr {$x - $half}] [expr {$y - $yhalf}] [expr {$x + $half}] [expr {$y + $yhalf}]
}

# a cell with its origin at (x, y), or a device with the middle of its
# diffusion there; a device turns by 0, 90 (clockwise) or 180 degrees
proc place {cell x y {orient 0}} {
    global middle
    if {[info exists middle($cell)]} {
        lassign $middle($cell) mx my
        switch -- $orient {
            90      {set dx $my;  set dy [expr {-$mx}]}
            180     {set dx [expr {-$mx}]; set dy [expr {-$my}]}
            default {set dx $mx;  set dy $my}
        }
        set x [expr {$x - $dx}]
        set y [expr {$y - $dy}]
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc label_at {text layer x y} {
    square $layer $x $y 0.07
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# contacts, pads and diffusion of a drawn device, read back from its .mag
proc shape {name} {
    set file [open $name.mag]
    set text [read $file]
    close $file
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> a b]} {set unit [expr {0.01 * $a / $b}]}
    set contacts {}
    set pads {}
    set diff {1e9 1e9 -1e9 -1e9}
    set well {1e9 1e9 -1e9 -1e9}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\w+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        lassign [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]] x1 y1 x2 y2
        set centre [list [grid [expr {($x1 + $x2) / 2}]] [grid [expr {($y1 + $y2) / 2}]]]
        if {[regexp {^[np]diffc$} $layer]} {lappend contacts $centre}
        if {$layer eq "polycont"} {lappend pads $centre}
        if {[regexp {^([np]diffc?|[np]mos\w*)$} $layer]} {
            lassign $diff a b c d
            set diff [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
        if {$layer eq "nwell"} {
            lassign $well a b c d
            set well [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    # relative to the middle of the diffusion
    lassign $diff a b c d
    set mx [grid [expr {($a + $c) / 2}]]
    set my [grid [expr {($b + $d) / 2}]]
    set moved {}
    foreach list [list $contacts $pads] {
        set points {}
        foreach point $list {lappend points [list [expr {[lindex $point 0] - $mx}] [expr {[lindex $point 1] - $my}]]}
        lappend moved [lsort -real -index 0 $points]
    }
    return [dict create contacts [lindex $moved 0] pads [lindex $moved 1] \
        diff [list [expr {$a - $mx}] [expr {$b - $my}] [expr {$c - $mx}] [expr {$d - $my}]] middle [list $mx $my] \
        well_bottom [expr {[lindex $well 1] - $my}]]
}

# One device in a cell of its own. Gate contacts in one row are joined by
# a bar of poly, li and metal 1.
proc device {name kind params} {
    file delete -force $name.mag
    load $name -quiet
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] {guard 0} $params]
    save $name
    global middle
    set found [shape $name]
    set middle($name) [dict get $found middle]
    lassign $middle($name) mx my
    set pads [dict get $found pads]
    if {[llength $pads] > 1 && [lindex $pads 0 1] == [lindex $pads end 1]} {
        set x1 [expr {[lindex $pads 0 0] + $mx}]
        set x2 [expr {[lindex $pads end 0] + $mx}]
        set y [expr {[lindex $pads 0 1] + $my}]
        rect poly    [expr {$x1 - 0.165}] [expr {$y - 0.165}] [expr {$x2 + 0.165}] [expr {$y + 0.165}]
        rect locali  [expr {$x1 - 0.165}] [expr {$y - 0.085}] [expr {$x2 + 0.165}] [expr {$y + 0.085}]
        rect metal1  [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x2 + 0.145}] [expr {$y + 0.115}]
    }
    save $name
    return $found
}

proc cx {device index} {return [lindex [dict get $device contacts] $index 0]}
proc pad {device} {return [lindex [dict get $device pads] 0]}
proc diff {device index} {return [lindex [dict get $device diff] $index]}

# stacks from li to metal 2, the metal run out along y or along x
proc via1 {x y {run y}} {
    if {$run eq "x"} {set along 0.16; set across 0.13} else {set along 0.13; set across 0.16}
    square metal1 $x $y $along $across
    square via1   $x $y 0.13
    square metal2 $x $y $along $across
}

proc via2 {x y} {
    square metal2 $x $y 0.185 0.14
    square via2   $x $y 0.14
    square metal3 $x $y 0.165
}

proc tap {kind x y} {
    if {$kind eq "p"} {set diffusion psd; set contact psc} else {set diffusion nsd; set contact nsc}
    square $diffusion $x $y 0.205 0.145
    square $contact   $x $y 0.085
    square locali     $x $y 0.085 0.165
    square mcon       $x $y 0.085
    via1 $x $y
}

# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set hvt  sky130_fd_pr__pfet_01v8_hvt

# The generator alternates the gate contacts of fingers shorter than
# 0.26 um between top and bottom. min_allc 0 keeps them on one side, where
# device joins them, so that a single wire reaches every finger.

set access   [device nunas_access   $nfet [list w $access_w l $access_l topc 0 botc 1]]
set pulldown [device nunas_pulldown $nfet [list w $pulldown_w l $pulldown_l nf $pulldown_nf topc 0 botc 1 min_allc 0]]
set pullup   [device nunas_pullup   $pfet [list w $pullup_w l $pullup_l topc 0 botc 1]]
set diode    [device nunas_diode    $hvt  [list w $diode_w l $diode_l topc 0 botc 1]]
set switch   [device nunas_switch   $hvt  [list w $switch_w l $switch_l nf $switch_nf topc 0 botc 1 min_allc 0]]
set pre      [device nunas_pre      $pfet [list w $pre_w l $pre_l nf 2 topc 1 botc 0 min_allc 0]]
set equal    [device nunas_equal    $pfet [list w $equal_w l $equal_l topc 0 botc 0]]
set tie      [device nunas_tie      $pfet [list w $tie_w l $tie_l nf $tie_nf topc 1 botc 0 min_allc 0]]
set cap      [device nunas_cap      $nfet [list w $cap_w l $cap_l topc 1 botc 1]]
set muxp     [device nunas_muxp     $hvt  [list w $muxp_w l $muxp_l topc 1 botc 0]]
set muxn     [device nunas_muxn     $nfet [list w $muxn_w l $muxn_l topc 1 botc 0]]

# --------------------------------------------------------------------------
# Cell floor plan
# --------------------------------------------------------------------------
# The left half holds bl, its access device, pull-down fingers and pull-up.
# The right half is the same drawing turned by 180 degrees about the
# centre, so both bitlines and both storage nodes see the same wiring. The
# two pull-ups share their vcell contact on the centre line.

set half_height [expr {$cell_height / 2.0}]
set x_vdd    [cx $switch end]
set x_pullup [grid [expr {-[cx $pullup end]}]]
set well     [grid [expr {-($x_pullup + [diff $pullup 0]) + 0.18}]]
set x_pulldown [grid [expr {-($well + 0.34) - [diff $pulldown 2]}]]
set x_access [grid [expr {$x_pulldown + [diff $pulldown 0] - 0.27 - [diff $access 2]}]]
set x_bl     [grid [expr {$x_access + [cx $access 0]}]]
set x_stub   [grid [expr {$x_bl - 0.5}]]
set half_width [grid [expr {-$x_stub + 0.385}]]
set y_node   [expr {-[lindex [pad $pulldown] 1]}]

set vss_contacts {}
for {set n 1} {$n < [llength [dict get $pulldown contacts]]} {incr n 2} {
    lappend vss_contacts [expr {$x_pulldown + [cx $pulldown $n]}]
}
set x_vss1 [expr {[lindex $vss_contacts 0] - 0.13}]
set x_vss2 [expr {[lindex $vss_contacts end] + 0.13}]
set x_vss  [grid [expr {($x_vss1 + $x_vss2) / 2}]]

# one half of the cell; sign -1 draws the other half
proc half {sign} {
    global access pulldown pullup x_access x_pulldown x_pullup x_bl x_stub
    global y_node vss_contacts x_vss1 x_vss2 x_vss x_vdd half_height
    set orient [expr {$sign > 0 ? 0 : 180}]
    place nunas_access   [expr {$sign * $x_access}]   0 $orient
    place nunas_pulldown [expr {$sign * $x_pulldown}] 0 $orient
    place nunas_pullup   [expr {$sign * $x_pullup}]   0 $orient

    # storage node: drains up to the wire through the other half's gates
    set drains [list [expr {$x_access + [cx $access 1]}] [expr {$x_pullup + [cx $pullup 0]}]]
    for {set n 0} {$n < [llength [dict get $pulldown contacts]]} {incr n 2} {
        lappend drains [expr {$x_pulldown + [cx $pulldown $n]}]
    }
    foreach x $drains {
        rect metal1 [expr {$sign * ($x - 0.115)}] 0 [expr {$sign * ($x + 0.115)}] [expr {$sign * ($y_node + 0.115)}]
    }
    set far [expr {-($x_pulldown + [lindex [dict get $pulldown pads] 0 0]) + 0.145}]
    rect metal1 [expr {$sign * ([lindex $drains 0] - 0.115)}] [expr {$sign * ($y_node - 0.115)}] \
                [expr {$sign * $far}] [expr {$sign * ($y_node + 0.115)}]
    lassign [pad $pullup] px py
    set gate [expr {-($x_pullup + $px)}]
    rect metal1 [expr {$sign * ($gate - 0.145)}] [expr {$sign * -$py}] [expr {$sign * ($gate + 0.145)}] [expr {$sign * $y_node}]

    # ground
    foreach x $vss_contacts {via1 [expr {$sign * $x}] 0}
    rect metal2 [expr {$sign * $x_vss1}] [expr {-$half_height}] [expr {$sign * $x_vss2}] $half_height

    # bitline
    via1 [expr {$sign * $x_bl}] 0
    rect metal2 [expr {$sign * ($x_bl - 0.13)}] [expr {-$half_height}] [expr {$sign * ($x_bl + 0.13)}] $half_height

    # wordline: access gate out past the bitline and up to metal 3
    lassign [pad $access] px py
    set gx [expr {$x_access + $px}]
    rect metal1 [expr {$sign * ($gx + 0.145)}] [expr {$sign * ($py - 0.115)}] [expr {$sign * $x_stub}] [expr {$sign * ($py + 0.115)}]
    via1 [expr {$sign * $x_stub}] [expr {$sign * $py}]
    rect metal2 [expr {$sign * ($x_stub - 0.185)}] [expr {$sign * ($py - 0.16)}] [expr {$sign * ($x_stub + 0.185)}] [expr {$sign * 0.14}]
    via2 [expr {$sign * $x_stub}] 0

    # taps on both edges, shared with the mirrored neighbours
    foreach y [list [expr {-$half_height}] $half_height] {
        tap p [expr {$sign * $x_vss}] $y
        tap n [expr {-$sign * $x_vdd}] $y
    }
    rect metal2 [expr {-$sign * ($x_vdd - 0.13)}] [expr {-$half_height}] [expr {-$sign * ($x_vdd + 0.13)}] $half_height
}

# --------------------------------------------------------------------------
# Bitcell
# --------------------------------------------------------------------------

file delete -force nunas_bitcell.mag
load nunas_bitcell -quiet
half 1
half -1
via1 0 0
rect metal2 -0.13 [expr {-$half_height}] 0.13 $half_height
rect nwell [expr {-$well}] [expr {-$half_height - 0.345}] $well [expr {$half_height + 0.345}]
rect metal3 [expr {-$half_width}] -0.2 $half_width 0.2
save nunas_bitcell

# --------------------------------------------------------------------------
# Column
# --------------------------------------------------------------------------

file delete -force column.mag
load column -quiet
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {($r + 0.5) * $cell_height}]
    place nunas_bitcell 0 $y [expr {$r % 2 ? "v" : 0}]
    label_at wl$r metal3 [expr {-$half_width + 0.3}] $y
}
set top [expr {$rows * $cell_height}]

# periphery rows, downwards from the first cell
set well_top -0.5
set y_equal [grid [expr {$well_top - 0.23 - [diff $equal 3]}]]
set y_pre_b [grid [expr {$y_equal + [diff $equal 1] - 0.415}]]
set y_pre   [grid [expr {$y_pre_b - [lindex [pad $pre] 1]}]]
# The tie is turned a quarter, like the capacitor, so its two 2 um
# fingers add 0.1 um of height. Upright, they made the column 1.4 um
# taller. Its contact rows run across the column under tie_b.
set y_tie_b [grid [expr {$y_pre + [diff $pre 1] - 0.255}]]
set y_tie   [grid [expr {$y_tie_b - 0.385 - [cx $tie end]}]]
set y_switch [grid [expr {$y_tie - [diff $tie 2] - 0.27 - [diff $switch 3]}]]
set y_hdr_b [expr {$y_switch + [lindex [pad $switch] 1]}]
set y_diode [grid [expr {$y_hdr_b - 0.55 - [diff $diode 3]}]]
set y_diode_gate [expr {$y_diode + [lindex [pad $diode] 1]}]
set y_sel_b [grid [expr {$y_diode_gate - 0.43}]]
set y_muxp  [grid [expr {$y_sel_b - [lindex [pad $muxp] 1]}]]
set well_bottom [grid [expr {$y_muxp + [dict get $muxp well_bottom]}]]
# sel clears the poly of the mux PMOS and keeps the mux NMOS out of the well
set y_sel   [grid [expr {min($y_muxp + [diff $muxp 1] - 0.505,
                             $well_bottom - 0.34 - [diff $muxn 3] + [lindex [pad $muxn] 1])}]]
set y_muxn  [expr {$y_sel - [lindex [pad $muxn] 1]}]
# The capacitor is turned a quarter, so its contact rows run across the
# column under sel.
set y_cap   [grid [expr {min($y_sel - 0.385 - [cx $cap end], $well_bottom - 0.34 - [diff $cap 2])}]]
set bottom  [grid [expr {$y_cap - [diff $cap 2] - 0.2}]]

# precharge and equaliser
place nunas_equal 0 $y_equal
place nunas_pre   0 $y_pre
rect poly [expr {-$equal_l / 2}] $y_pre_b [expr {$equal_l / 2}] [expr {$y_equal + [diff $equal 1]}]
foreach sign {-1 1} {
    foreach {y x} [list $y_equal [cx $equal end] $y_pre [cx $pre end]] {
        rect metal1 [expr {$sign * ($x - 0.115)}] [expr {$y - 0.115}] [expr {-$sign * $x_bl}] [expr {$y + 0.115}]
        via1 [expr {-$sign * $x_bl}] $y
    }
}
via1 0 $y_pre

# tie: drain row on the vcell rail, source rows up to the tie line
# The sources join on metal 2 between the right vdd and vss rails, the
# only gap near the centre wide enough for the via landings. The
# diffusion starts 0.4 um left of the vcell rail, clear of the n-well tap
# in the left gap.
set x_tie_source [grid [expr {($x_vdd + 0.13 - $x_vss2) / 2}]]
set x_tie [grid [expr {-0.4 - [diff $tie 1]}]]
set tie_row [cx $tie end]
place nunas_tie $x_tie $y_tie 90
via1 0 $y_tie
foreach y [list [expr {$y_tie - $tie_row}] [expr {$y_tie + $tie_row}]] {
    via1 $x_tie_source $y x
}
rect metal2 [expr {$x_tie_source - 0.13}] [expr {$y_tie - $tie_row}] [expr {$x_tie_source + 0.13}] [expr {$y_tie + $tie_row}]
via2 $x_tie_source $y_tie
set x_tie_gate [expr {$x_tie + [lindex [pad $tie] 1]}]
rect metal1 [expr {$x_tie_gate - 0.115}] $y_tie [expr {$x_tie_gate + 0.115}] $y_tie_b
tap n [expr {-$x_tie_source}] $y_tie
rect metal2 [expr {-$x_tie_source}] [expr {$y_tie - 0.13}] [expr {-$x_vdd}] [expr {$y_tie + 0.13}]

# header: switch to vdd, diode beside it
place nunas_switch 0 $y_switch
via1 0 $y_switch
set reach [expr {[diff $switch 3] - 0.19}]
foreach sign {-1 1} {
    square metal1 [expr {$sign * $x_vdd}] $y_switch 0.13 [expr {$reach + 0.03}]
    square via1   [expr {$sign * $x_vdd}] $y_switch 0.13 $reach
    square metal2 [expr {$sign * $x_vdd}] $y_switch 0.13 [expr {$reach + 0.03}]
}
# The diode's source sits under the vdd rail and its drain is wired back
# to the vcell rail, so its length can change without moving either rail.
set x_diode [grid [expr {-$x_vdd - [cx $diode 0]}]]
place nunas_diode $x_diode $y_diode
via1 [expr {-$x_vdd}] $y_diode
set x_drain [expr {$x_diode + [cx $diode end]}]
rect metal1 [expr {min(0, $x_drain - 0.115)}] [expr {$y_diode - 0.16}] [expr {max(0, $x_drain + 0.115)}] [expr {$y_diode + 0.16}]
via1 0 $y_diode
set x_gate [expr {$x_diode + [lindex [pad $diode] 0]}]
rect metal1 $x_gate [expr {$y_diode_gate - 0.115}] [expr {$x_drain + 0.115}] [expr {$y_diode_gate + 0.115}]
rect metal1 [expr {$x_drain - 0.115}] $y_diode_gate [expr {$x_drain + 0.115}] $y_diode

# rail capacitor: gate on the vcell rail, both contact rows on the vss rails
place nunas_cap 0 $y_cap 90
set x_cap_pad [expr {abs([lindex [pad $cap] 1])}]
rect metal1 [expr {-$x_cap_pad}] [expr {$y_cap - 0.115}] $x_cap_pad [expr {$y_cap + 0.115}]
via1 0 $y_cap
set x_cap_vss [grid [expr {$x_cap_pad - 0.415}]]
foreach sign {-1 1} {
    foreach y [list [expr {$y_cap - [cx $cap end]}] [expr {$y_cap + [cx $cap end]}]] {
        via1 [expr {$sign * $x_cap_vss}] $y x
    }
}

# mux legs, substrate taps between them and the capacitor
set x_mux [grid [expr {$x_bl - [cx $muxp 0]}]]
set x_dl  [expr {$x_mux + [cx $muxp end]}]
set x_ptap [grid [expr {($x_cap_pad + 0.165 - $x_mux - [diff $muxn 2]) / 2}]]
foreach sign {-1 1} {
    place nunas_muxp [expr {$sign * $x_mux}] $y_muxp
    place nunas_muxn [expr {$sign * $x_mux}] $y_muxn
    foreach y [list $y_muxp $y_muxn] {
        via1 [expr {$sign * $x_bl}] $y
        via1 [expr {$sign * $x_dl}] $y
    }
    rect metal2 [expr {$sign * ($x_dl - 0.13)}] $bottom [expr {$sign * ($x_dl + 0.13)}] [expr {$y_muxp + 0.16}]
    tap n [expr {$sign * $x_vdd}] $y_muxp
    tap p [expr {$sign * $x_ptap}] $y_muxn
    rect metal2 [expr {-$sign * $x_vss}] [expr {$y_muxn - 0.16}] [expr {$sign * $x_ptap}] [expr {$y_muxn + 0.16}]
}
# vdd rails joined, which no other metal of the column does
rect metal1 [expr {-$x_vdd}] [expr {$y_muxp - 0.115}] $x_vdd [expr {$y_muxp + 0.115}]

# control lines
# pre_b and the tie line are common to the array and run into the
# neighbours, the tie line on metal 3 over the tie row. Each column has a
# header, tie and select of its own, so those lines stop short of the
# edges by half the metal 1 spacing.
rect metal1 [expr {-$half_width}] [expr {$y_pre_b - 0.115}] $half_width [expr {$y_pre_b + 0.115}]
rect metal3 [expr {-$half_width}] [expr {$y_tie - 0.2}] $half_width [expr {$y_tie + 0.2}]
set own_end [expr {$half_width - 0.07}]
foreach y [list $y_tie_b $y_hdr_b $y_sel_b $y_sel] {
    rect metal1 [expr {-$own_end}] [expr {$y - 0.115}] $own_end [expr {$y + 0.115}]
}

# rails through the periphery
foreach sign {-1 1} {
    rect metal2 [expr {$sign * ($x_bl - 0.13)}] [expr {$y_muxn - 0.16}] [expr {$sign * ($x_bl + 0.13)}] 0
    rect metal2 [expr {$sign * $x_vss1}] $bottom [expr {$sign * $x_vss2}] 0
    rect metal2 [expr {$sign * ($x_vdd - 0.13)}] [expr {$y_muxp - 0.16}] [expr {$sign * ($x_vdd + 0.13)}] 0
}
rect metal2 -0.13 [expr {$y_cap - 0.16}] 0.13 0
rect nwell [expr {-$half_width}] $well_bottom $half_width $well_top
rect nwell [expr {-$well}] $well_top $well 0

# ports
label_at pre_b metal1 [expr {-$half_width + 0.3}] $y_pre_b
label_at tie_b metal1 [expr {-$half_width + 0.3}] $y_tie_b
label_at tie   metal3 [expr {-$half_width + 0.3}] $y_tie
label_at hdr_b metal1 [expr {-$half_width + 0.3}] $y_hdr_b
label_at sel_b metal1 [expr {-$half_width + 0.3}] $y_sel_b
label_at sel   metal1 [expr {-$half_width + 0.3}] $y_sel
label_at dl    metal2 $x_dl [expr {$bottom + 0.2}]
label_at dlb   metal2 [expr {-$x_dl}] [expr {$bottom + 0.2}]
label_at vss   metal2 [expr {-$x_vss}] [expr {$bottom + 0.2}]
label_at vdd   metal2 [expr {-$x_vdd}] [expr {$y_muxp + 0.5}]

save column
puts "CELL [format %.3f [expr {2 * $half_width}]] x [format %.3f $cell_height] um"
puts "COLUMN [format %.3f [expr {2 * $half_width}]] x [format %.3f [expr {$top - $bottom}]] um"

select top cell
drc check
drc catchup
puts "DRC [drc list count total]"
gds write column.gds
quit -noprompt
