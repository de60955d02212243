set build build/layout
source $build/captwin_core_map.tcl

# PITCHES AND WIDTHS (um)
set unit_x 6.7          ;# npn13G2 pSD edges abut
set unit_y 7.11
set wire 0.4            ;# straps on metal2 to metal4, and every via pad
set stub 0.3            ;# metal2 risers from resistor heads
set track 0.8
set bar_gap 0.36        ;# resistor poly gap, so that pSD edges abut
set tap 0.6             ;# psd width of a substrate ring
set clearance 1.0
set column_offset [dict create C1 -2.2 C2 -1.1 B 0 NE 1.1 E2 2.2]

# DRAWING
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y} {
    set half [expr {$::wire / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        pad via$level $x $y
    }
}

proc hwire {layer x1 x2 y} {
    set half [expr {$::wire / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width {}}} {
    if {$width eq {}} {set width $::wire}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $::wire / 2.0}] [expr {$x + $half}] [expr {max($y1, $y2) + $::wire / 2.0}]
}

# The contact rows stop short of the corners, where crossing cut grids would break the spacing rule.
proc ring {x1 y1 x2 y2} {
    set inset [expr {$::tap / 2.0}]
    foreach {layer width gap} {psd 0.6 0 m1 0.36 0 psc 0.16 0.5} {
        set half [expr {$width / 2.0}]
        set left [expr {$x1 + $inset}]
        set right [expr {$x2 - $inset}]
        set bottom [expr {$y1 + $inset}]
        set top [expr {$y2 - $inset}]
        foreach y [list $bottom $top] {
            rect $layer [expr {$left - $half + $gap}] [expr {$y - $half}] [expr {$right + $half - $gap}] [expr {$y + $half}]
        }
        foreach x [list $left $right] {
            rect $layer [expr {$x - $half}] [expr {$bottom - $half + $gap}] [expr {$x + $half}] [expr {$top + $half - $gap}]
        }
    }
}

proc place {cell x y name} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

# nearest unit to a resistor dummy, whose size the dummy takes
proc neighbour {keys slot} {
    for {set step 1} {$step < [llength $keys]} {incr step} {
        foreach place [list [expr {$slot - $step}] [expr {$slot + $step}]] {
            set key [lindex $keys $place]
            if {$place >= 0 && $key ni {- . ""}} {return $key}
        }
    }
    error "resistor row $keys has no unit"
}

# link:RA:3 and net:E2 run on the tracks link:RA and net:E2
proc track_of {label} {
    return [join [lrange [split $label :] 0 1] :]
}

proc name_for {string} {
    global counts
    dict incr counts $string
    return X${string}_[expr {[dict get $counts $string] - 1}]
}

# KIT CELLS
# The kit's npn13G2 is read as it stands, because Magic's own npn generator gives GDS that the deck refuses.
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load captwin_core
set counts [dict create]

proc resistor_cell {device w l} {
    global resistor_cells
    set size "$device $w $l"
    if {![dict exists $resistor_cells $size]} {
        box 0um 0um 0um 0um
        magic::gencell sg13g2::$device GENERATED w $w l $l nx 1 m 1 guard 0 bar 0
        dict set resistor_cells $size [instance list celldef GENERATED]
        select cell GENERATED
        delete
    }
    return [dict get $resistor_cells $size]
}
set resistor_cells [dict create]

# NETS
# Every net gets a metal4 stripe in the spine right of the core. Lower-case nets are inner nodes and get no label.
set nets {}
dict for {key entry} $transistor_keys {
    foreach net [lrange $entry 1 3] {
        if {$net ni $nets} {lappend nets $net}
    }
}
dict for {key entry} $resistor_keys {
    foreach net [lrange $entry 4 5] {
        if {$net ni $nets} {lappend nets $net}
    }
}

# HBT ARRAY
set array_height [llength $array_rows]
set array_width [llength [lindex $array_rows 0]]
set array_left [expr {-3.35 - $clearance - $tap}]
set array_right [expr {($array_width - 1) * $unit_x + 3.35 + $clearance + $tap}]
set array_top [expr {3.78 + $clearance + $tap}]
set array_bottom [expr {-($array_height - 1) * $unit_y - 3.33 - $clearance - $tap}]
ring $array_left $array_bottom $array_right $array_top

set column_nets [dict create]
set active_top -1e9
set row 0
foreach keys $array_rows {
    set column 0
    foreach key $keys {
        set x [expr {$column * $unit_x}]
        set y [expr {-$row * $unit_y}]
        if {$key eq "."} {
            incr column
            continue
        }
        lassign [dict get $transistor_keys $key] string collector base emitter

        if {$key eq "-"} {
            place npn13G2 $x $y [name_for QDUMMY]
            # DUMMY, terminals shorted and tied to the ring
            rect m1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.25}]
            if {$row == 0} {
                vwire m1 $x [expr {$y + 1.0}] [expr {$array_top - $tap / 2.0}]
            } elseif {$row == $array_height - 1} {
                vwire m1 $x [expr {$y - 1.0}] [expr {$array_bottom + $tap / 2.0}]
            } elseif {$column == 0} {
                hwire m1 [expr {$array_left + $tap / 2.0}] $x $y
            } elseif {$column == $array_width - 1} {
                hwire m1 $x [expr {$array_right - $tap / 2.0}] $y
            } else {
                error "dummy at array row $row column $column is not on the edge"
            }
        } else {
            set name [name_for $string]
            place npn13G2 $x $y $name
            set active_top [expr {max($active_top, $y + 2.0)}]
            # STRAPS to the column tracks on metal4
            rect m1 [expr {$x - 0.2}] [expr {$y + 1.01}] [expr {$x + 0.2}] [expr {$y + 2.0}]
            rect m1 [expr {$x - 0.2}] [expr {$y - 2.0}] [expr {$x + 0.2}] [expr {$y - 1.02}]
            stack $x [expr {$y + 1.8}] 1 3
            stack $x [expr {$y - 1.8}] 1 3
            pad via2 $x $y
            foreach {net level} [list $collector 1.8 $base -1.8 $emitter 0] {
                set column_x [expr {$x + [dict get $column_offset $net]}]
                hwire m3 $x $column_x [expr {$y + $level}]
                pad via3 $column_x [expr {$y + $level}]
                dict set column_nets $column $net 1
            }
        }
        incr column
    }
    incr row
}

# column tracks down to one metal3 bus a net under the array
set bus_nets {}
dict for {column used} $column_nets {
    foreach net [dict keys $used] {
        if {$net ni $bus_nets} {lappend bus_nets $net}
    }
}
set bus_y [dict create]
set level [expr {$array_bottom - $clearance - $wire / 2.0}]
foreach net $bus_nets {
    dict set bus_y $net $level
    set level [expr {$level - $track}]
}
set bus_left [dict create]
dict for {column used} $column_nets {
    foreach net [dict keys $used] {
        set x [expr {$column * $unit_x + [dict get $column_offset $net]}]
        vwire m4 $x $active_top [dict get $bus_y $net]
        pad via3 $x [dict get $bus_y $net]
        if {![dict exists $bus_left $net] || $x < [dict get $bus_left $net]} {
            dict set bus_left $net $x
        }
    }
}

# RESISTOR ROWS
# Units of a string are chained left to right, each link on the opposite head from the one before,
# so the links of one string on one side never overlap and one metal3 track a string and side serves.
set cursor [expr {$level - $clearance}]
set block_top $cursor
set block_left 1e9
set block_right -1e9
set row_plans {}
foreach keys $resistor_rows {
    set units {}
    foreach key $keys {
        if {$key ni {- .}} {lappend units [dict get $resistor_keys $key]}
    }
    lassign [lindex $units 0] string device w
    set pitch [expr {$w + $bar_gap}]
    set l_max 0
    foreach unit $units {
        set l_max [expr {max($l_max, [lindex $unit 3])}]
    }

    # chain each string
    set slots [dict create]
    set slot 0
    foreach key $keys {
        if {$key ni {- .}} {dict lappend slots $key $slot}
        incr slot
    }
    set joins {}
    dict for {key places} $slots {
        lassign [dict get $resistor_keys $key] string device w l first last
        set count [llength $places]
        lappend joins [list net:$first top [lindex $places 0]]
        for {set k 0} {$k < $count - 1} {incr k} {
            set side [expr {$k % 2 ? "top" : "bottom"}]
            lappend joins [list link:$string:$k $side [lindex $places $k] [lindex $places [expr {$k + 1}]]]
        }
        set out [expr {($count - 1) % 2 ? "top" : "bottom"}]
        lappend joins [list net:$last $out [lindex $places end]]
    }

    # one track a string and side, nets outside the links
    set tracks [dict create top {} bottom {}]
    foreach kind {link net} {
        foreach join $joins {
            lassign $join label side
            if {[string match $kind:* $label] && [track_of $label] ni [dict get $tracks $side]} {
                dict lappend tracks $side [track_of $label]
            }
        }
    }
    set top_height [expr {$l_max / 2.0 + 1.2 + ([llength [dict get $tracks top]] - 1) * $track + $wire / 2.0}]
    set bottom_height [expr {$l_max / 2.0 + 1.2 + ([llength [dict get $tracks bottom]] - 1) * $track + $wire / 2.0}]
    set centre [expr {$cursor - $top_height}]
    set cursor [expr {$centre - $bottom_height - $clearance}]
    lappend row_plans [list $keys $pitch $centre $joins $tracks $l_max]
    set block_left [expr {min($block_left, -$w / 2.0 - 0.2)}]
    set block_right [expr {max($block_right, ([llength $keys] - 1) * $pitch + $w / 2.0 + 0.2)}]
}
set block_bottom [expr {$cursor + $clearance}]
set ring_left [expr {$block_left - $clearance - $tap}]
set ring_right [expr {$block_right + $clearance + $tap}]
set ring_top [expr {$block_top + $clearance + $tap}]
set ring_bottom [expr {$block_bottom - $clearance - $tap}]
ring $ring_left $ring_bottom $ring_right $ring_top

# SPINE
set spine_x [expr {max($array_right, $ring_right) + 2 * $clearance}]
set stripe [dict create]
set index 0
foreach net $nets {
    dict set stripe $net [expr {$spine_x + $index * $track}]
    incr index
}
dict for {net y} $bus_y {
    hwire m3 [dict get $bus_left $net] [dict get $stripe $net] $y
    pad via3 [dict get $stripe $net] $y
}

foreach plan $row_plans {
    lassign $plan keys pitch centre joins tracks l_max
    set unit_length [dict create]
    set slot 0
    foreach key $keys {
        set x [expr {$slot * $pitch}]
        if {$key eq "."} {
            incr slot
            continue
        }
        set unit [dict get $resistor_keys [expr {$key eq "-" ? [neighbour $keys $slot] : $key}]]
        lassign $unit string device w l
        if {$key eq "-"} {
            place [resistor_cell $device $w $l] $x $centre [name_for RDUMMY]
            # DUMMY, both heads on the ring
            if {$slot == 0} {
                set ring_x [expr {$ring_left + $tap / 2.0}]
            } elseif {$slot == [llength $keys] - 1} {
                set ring_x [expr {$ring_right - $tap / 2.0}]
            } else {
                error "resistor dummy at slot $slot is not at a row end"
            }
            foreach sign {1 -1} {
                rect m1 $x [expr {$centre + $sign * ($l / 2.0 + 0.095)}] $ring_x [expr {$centre + $sign * ($l / 2.0 + 0.385)}]
                pad m2 $x [expr {$centre + $sign * ($l / 2.0 + 0.24)}]
            }
        } else {
            place [resistor_cell $device $w $l] $x $centre [name_for $string]
        }
        dict set unit_length $slot $l
        incr slot
    }

    foreach join $joins {
        set places [lassign $join label side]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set y [expr {$centre + $sign * ($l_max / 2.0 + 1.2 + [lsearch [dict get $tracks $side] [track_of $label]] * $track)}]
        foreach slot $places {
            set x [expr {$slot * $pitch}]
            set head [expr {$centre + $sign * ([dict get $unit_length $slot] / 2.0 + 0.24)}]
            vwire m2 $x $head $y $stub
            pad via2 $x $y
        }
        if {[string match link:* $label]} {
            hwire m3 [expr {[lindex $places 0] * $pitch}] [expr {[lindex $places 1] * $pitch}] $y
        } else {
            set net [lindex [split $label :] 1]
            hwire m3 [expr {[lindex $places 0] * $pitch}] [dict get $stripe $net] $y
            pad via3 [dict get $stripe $net] $y
        }
    }
}

# substrate rings to VSS, along their bottom sides
foreach {right bottom} [list $array_right $array_bottom $ring_right $ring_bottom] {
    set y [expr {$bottom + $tap / 2.0}]
    rect m1 [expr {$right - $tap}] [expr {$y - 0.18}] [expr {[dict get $stripe VSS] + $wire / 2.0}] [expr {$y + 0.18}]
    stack [dict get $stripe VSS] $y 1 4
}

foreach net $nets {
    set x [dict get $stripe $net]
    vwire m4 $x $array_top $ring_bottom
    if {[string toupper $net] eq $net} {
        pad m4 $x $array_top
        label $net c metal4
        port make
    }
}

# OUTPUT
select top cell
gds write $build/captwin_core_magic.gds
quit -noprompt
