set build build/layout
source $build/captwin_core_map.tcl

# PITCHES AND WIDTHS (um)
set unit_x 6.7          ;# npn13G2 pSD edges abut
set unit_y 7.11
set bar_gap 0.36        ;# resistor poly gap, so that pSD edges abut
set tap 0.6             ;# psd width of a substrate ring
set clearance 1.0
set gap 0.3             ;# between wide wires of one layer
set enclosure 0.05      ;# metal around every via array
set column_offset [dict create C1 -2.2 C2 -1.1 B 0 NE 1.1 E2 2.2]
set column_wire 0.72    ;# metal4 column tracks, two cuts wide
set bus_wire 1.0        ;# metal3 buses under the array
set hop_wire 1.0        ;# metal2 tracks between units that are not neighbours
set net_wire 1.6        ;# metal2 tracks of the string ends
set stripe_wire 0.72    ;# metal4 spine stripes
set emitter_stripe 2.0  ;# spine stripes of the two emitter nets
set head_reach 0.9      ;# metal1 bridges reach this far beyond a resistor's poly end
set track_start 0.74    ;# first track edge beyond a resistor's poly end

# DRAWING
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Magic fills the area with as many cuts as the rules allow; the inset keeps the metal's enclosure.
proc cuts {layer x1 y1 x2 y2} {
    set inset $::enclosure
    rect $layer [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
        [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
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

proc name_for {string} {
    global counts
    dict incr counts $string
    return X${string}_[expr {[dict get $counts $string] - 1}]
}

proc opposite {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

proc sign_of {side} {
    return [expr {$side eq "top" ? 1 : -1}]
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
# Lower-case nets are inner nodes and get no pin.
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

# Each place where a net leaves the array or a resistor row: {layer y width x_from}
set places [dict create]

# HBT ARRAY
set array_height [llength $array_rows]
set array_width [llength [lindex $array_rows 0]]
set array_left [expr {-3.35 - $clearance - $tap}]
set array_right [expr {($array_width - 1) * $unit_x + 3.35 + $clearance + $tap}]
set array_top [expr {3.78 + $clearance + $tap}]
set array_bottom [expr {-($array_height - 1) * $unit_y - 3.33 - $clearance - $tap}]
ring $array_left $array_bottom $array_right $array_top

# Every unit gets the same three metal3 bars, reaching under every track of its column,
# and every column carries the same five tracks, so every unit sees the same metal.
set half_pad 0.925      ;# the npn13G2's terminal metal
set active_top -1e9
set active_columns {}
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
                vwire m1 $x [expr {$y + 1.0}] [expr {$array_top - $tap / 2.0}] 0.4
            } elseif {$row == $array_height - 1} {
                vwire m1 $x [expr {$y - 1.0}] [expr {$array_bottom + $tap / 2.0}] 0.4
            } elseif {$column == 0} {
                hwire m1 [expr {$array_left + $tap / 2.0}] $x $y 0.4
            } elseif {$column == $array_width - 1} {
                hwire m1 $x [expr {$array_right - $tap / 2.0}] $y 0.4
            } else {
                error "dummy at array row $row column $column is not on the edge"
            }
        } else {
            set name [name_for $string]
            place npn13G2 $x $y $name
            set active_top [expr {max($active_top, $y + 2.3)}]
            if {$column ni $active_columns} {lappend active_columns $column}
            set reach [expr {2.2 + $column_wire / 2.0}]

            # STRAPS, collector and base up from metal1, emitter from the cell's own metal2
            foreach sign {1 -1} {
                set near [expr {$y + $sign * 1.3}]
                set far [expr {$y + $sign * 2.3}]
                rect m1 [expr {$x - $half_pad}] [expr {$y + $sign * 1.02}] [expr {$x + $half_pad}] $far
                rect m2 [expr {$x - $half_pad}] $near [expr {$x + $half_pad}] $far
            }
            rect m3 [expr {$x - $reach}] [expr {$y + 1.3}] [expr {$x + $half_pad}] [expr {$y + 2.3}]
            rect m3 [expr {$x - $half_pad}] [expr {$y - 2.3}] [expr {$x + $half_pad}] [expr {$y - 1.3}]
            rect m3 [expr {$x - $half_pad}] [expr {$y - 0.785}] [expr {$x + $reach}] [expr {$y + 0.77}]
            foreach sign {1 -1} {
                set near [expr {$y + $sign * 1.3}]
                set far [expr {$y + $sign * 2.3}]
                cuts via1 [expr {$x - $half_pad}] $near [expr {$x + $half_pad}] $far
                cuts via2 [expr {$x - $half_pad}] $near [expr {$x + $half_pad}] $far
            }
            cuts via2 [expr {$x - $half_pad}] [expr {$y - 0.785}] [expr {$x + $half_pad}] [expr {$y + 0.77}]
            foreach {net low high} [list $collector 1.3 2.3 $base -2.3 -1.3 $emitter -0.785 0.77] {
                set track_x [expr {$x + [dict get $column_offset $net]}]
                cuts via3 [expr {$track_x - $column_wire / 2.0}] [expr {$y + $low}] \
                    [expr {$track_x + $column_wire / 2.0}] [expr {$y + $high}]
            }
        }
        incr column
    }
    incr row
}

# column tracks down to one metal3 bus a net under the array
set bus_y [dict create]
set level [expr {$array_bottom - $clearance - $bus_wire / 2.0}]
foreach net [dict keys $column_offset] {
    dict set bus_y $net $level
    set level [expr {$level - $bus_wire - $gap}]
}
set bus_left 1e9
foreach column $active_columns {
    dict for {net offset} $column_offset {
        set x [expr {$column * $unit_x + $offset}]
        set y [dict get $bus_y $net]
        vwire m4 $x [expr {$y - $bus_wire / 2.0}] $active_top $column_wire
        cuts via3 [expr {$x - $column_wire / 2.0}] [expr {$y - $bus_wire / 2.0}] \
            [expr {$x + $column_wire / 2.0}] [expr {$y + $bus_wire / 2.0}]
        set bus_left [expr {min($bus_left, $x - $column_wire / 2.0)}]
    }
}
dict for {net y} $bus_y {
    dict lappend places $net [list m3 $y $bus_wire $bus_left]
}

# RESISTOR ROWS
# A string is chained from the end nearer a head already drawn on its first net, and enters on that
# head's side when it lies in the same row, so the strings of a trim row follow one another. Each
# unit is left by the head opposite to the one it was entered by. Neighbouring units of a string
# are joined in metal1 at their heads, and units further apart by a metal2 track, one a string and side.
set heads [dict create] ;# net -> list of {row slot x side}
set row_plans {}
set row_index 0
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

    set slots [dict create]
    set slot 0
    foreach key $keys {
        if {$key ni {- .}} {dict lappend slots $key $slot}
        incr slot
    }

    set joins {}
    foreach key [dict keys $resistor_keys] {
        if {![dict exists $slots $key]} continue
        set places_of [dict get $slots $key]
        lassign [dict get $resistor_keys $key] string device w l first last
        set start_side top
        if {[dict exists $heads $first]} {
            set start_x [expr {[lindex $places_of 0] * $pitch}]
            set end_x [expr {[lindex $places_of end] * $pitch}]
            set nearest {}
            foreach head [dict get $heads $first] {
                set head_x [lindex $head 2]
                set distance [expr {min(abs($head_x - $start_x), abs($head_x - $end_x))}]
                if {$nearest eq {} || $distance < [lindex $nearest 0]} {
                    set nearest [list $distance $head]
                }
            }
            lassign [lindex $nearest 1] head_row head_slot head_x head_side
            if {abs($head_x - $end_x) < abs($head_x - $start_x)} {
                set places_of [lreverse $places_of]
            }
            if {$head_row == $row_index} {
                set start_side $head_side
            }
        }

        set side $start_side
        lappend joins [list net $first $side [lindex $places_of 0]]
        dict lappend heads $first [list $row_index [lindex $places_of 0] [expr {[lindex $places_of 0] * $pitch}] $side]
        for {set k 0} {$k < [llength $places_of] - 1} {incr k} {
            set side [opposite $side]
            lappend joins [list link $string $side [lindex $places_of $k] [lindex $places_of [expr {$k + 1}]]]
        }
        set side [opposite $side]
        lappend joins [list net $last $side [lindex $places_of end]]
        dict lappend heads $last [list $row_index [lindex $places_of end] [expr {[lindex $places_of end] * $pitch}] $side]
    }

    lappend row_plans [dict create keys $keys pitch $pitch w $w l_max $l_max joins $joins]
    incr row_index
}

# A net head on top of a row that faces a head of the same net at the bottom of the row above
# is joined to it by a straight metal1 strap, and the track of the row above serves both.
set straps {}
for {set index 1} {$index < [llength $row_plans]} {incr index} {
    set above [lindex $row_plans [expr {$index - 1}]]
    set below [lindex $row_plans $index]
    if {[dict get $above w] != [dict get $below w]} continue
    set kept {}
    foreach join [dict get $below joins] {
        lassign $join kind net side slot
        set strapped 0
        if {$kind eq "net" && $side eq "top"} {
            foreach other [dict get $above joins] {
                lassign $other other_kind other_net other_side other_slot
                if {$other_kind eq "net" && $other_net eq $net && $other_side eq "bottom" && $other_slot == $slot} {
                    lappend straps [list [expr {$index - 1}] $other_slot $index $slot]
                    set strapped 1
                }
            }
        }
        if {!$strapped} {lappend kept $join}
    }
    dict set below joins $kept
    lset row_plans $index $below
}

# tracks of each side: hops nearest the row, then one track a net
set cursor [expr {$level + $gap + $bus_wire / 2.0 - 2 * $clearance - $tap}]
set block_top $cursor
set block_left 1e9
set block_right -1e9
set placed_plans {}
foreach plan $row_plans {
    set pitch [dict get $plan pitch]
    set tracks [dict create top {} bottom {}]
    foreach kind {link net} {
        foreach join [dict get $plan joins] {
            set rest [lassign $join join_kind name side]
            if {$join_kind ne $kind} continue
            if {$kind eq "link" && abs([lindex $rest 0] - [lindex $rest 1]) == 1} continue
            set label $kind:$name
            if {$label ni [dict get $tracks $side]} {
                dict lappend tracks $side $label
            }
        }
    }

    set track_y [dict create]
    set reach [dict create]
    foreach side {top bottom} {
        set edge [expr {[dict get $plan l_max] / 2.0 + $track_start}]
        foreach label [dict get $tracks $side] {
            set width [expr {[string match net:* $label] ? $net_wire : $hop_wire}]
            dict set track_y $side $label [expr {$edge + $width / 2.0}]
            set edge [expr {$edge + $width + $gap}]
        }
        dict set reach $side [expr {max([dict get $plan l_max] / 2.0 + $head_reach, $edge - $gap)}]
    }
    set centre [expr {$cursor - [dict get $reach top]}]
    set cursor [expr {$centre - [dict get $reach bottom] - $clearance}]
    dict set plan centre $centre
    dict set plan tracks $tracks
    dict set plan track_y $track_y
    lappend placed_plans $plan

    set w [dict get $plan w]
    set block_left [expr {min($block_left, -$w / 2.0 - 0.2)}]
    set block_right [expr {max($block_right, ([llength [dict get $plan keys]] - 1) * $pitch + $w / 2.0 + 0.2)}]
}
set block_bottom [expr {$cursor + $clearance}]
set ring_left [expr {$block_left - $clearance - $tap}]
set ring_right [expr {$block_right + $clearance + $tap}]
set ring_top [expr {$block_top + $clearance + $tap}]
set ring_bottom [expr {$block_bottom - $clearance - $tap}]
ring $ring_left $ring_bottom $ring_right $ring_top

# net tracks of the rows, in order from the top
foreach plan $placed_plans {
    dict for {side labels} [dict get $plan tracks] {
        foreach label $labels {
            if {![string match net:* $label]} continue
            set net [lindex [split $label :] 1]
            set y [expr {[dict get $plan centre] + [sign_of $side] * [dict get $plan track_y $side $label]}]
            set left 1e9
            foreach join [dict get $plan joins] {
                lassign $join kind name join_side slot
                if {$kind eq "net" && $name eq $net && $join_side eq $side} {
                    set left [expr {min($left, $slot * [dict get $plan pitch] - [dict get $plan w] / 2.0)}]
                }
            }
            dict lappend places $net [list m2 $y $net_wire $left]
        }
    }
}

# the two substrate rings, joined below
dict lappend places VSS {ring {} {} {}} {ring {} {} {}}

# SPINE
# A net that leaves more than one place gets a metal4 stripe right of the core. Every pin sits at the
# right edge, on its net's first track in the resistor rows or else on its array bus, so the pins of
# the trim segments and the mode switches lie beside the rows they serve. VSS has its pin on the
# strap of the block's ring.
set spine_x [expr {max($array_right, $ring_right) + 2 * $clearance}]
set stripe [dict create]
set stripe_width [dict create]
set x $spine_x
foreach net $nets {
    if {![dict exists $places $net] || [llength [dict get $places $net]] < 2} continue
    set width [expr {$net in {NE E2} ? $emitter_stripe : $stripe_wire}]
    dict set stripe $net [expr {$x + $width / 2.0}]
    dict set stripe_width $net $width
    set x [expr {$x + $width + 2 * $gap}]
}
set edge [expr {$x + $clearance}]

dict for {net where} $places {
    set layers [lmap place $where {lindex $place 0}]
    set pin [lsearch $layers m2]
    if {$pin < 0} {set pin [lsearch $layers m3]}
    if {[string toupper $net] ne $net} {set pin -1}

    set ys {}
    set index 0
    foreach place $where {
        lassign $place layer y width left
        if {$layer eq "ring"} {
            incr index
            continue
        }
        set low [expr {$y - $width / 2.0}]
        set high [expr {$y + $width / 2.0}]
        lappend ys $low $high
        set right [expr {$index == $pin ? $edge : [dict get $stripe $net] + [dict get $stripe_width $net] / 2.0}]
        rect $layer $left $low $right $high
        if {[dict exists $stripe $net]} {
            set stripe_x [dict get $stripe $net]
            set half [expr {[dict get $stripe_width $net] / 2.0}]
            rect m3 [expr {$stripe_x - $half}] $low [expr {$stripe_x + $half}] $high
            if {$layer eq "m2"} {
                cuts via2 [expr {$stripe_x - $half}] $low [expr {$stripe_x + $half}] $high
            }
            cuts via3 [expr {$stripe_x - $half}] $low [expr {$stripe_x + $half}] $high
        }
        if {$index == $pin} {
            box [um [expr {$edge - 0.5}]] [um $low] [um $edge] [um $high]
            label $net c [expr {$layer eq "m2" ? "metal2" : "metal3"}]
            port make
        }
        incr index
    }
    if {[dict exists $stripe $net]} {
        dict set stripe_span $net $ys
    }
}

# substrate rings to VSS, along their bottom sides; the block ring's strap goes on to the VSS pin
foreach {right bottom} [list $array_right $array_bottom $ring_right $ring_bottom] {
    set y [expr {$bottom + $tap / 2.0}]
    set stripe_x [dict get $stripe VSS]
    set half [expr {[dict get $stripe_width VSS] / 2.0}]
    rect m1 [expr {$right - $tap}] [expr {$y - 0.5}] [expr {$stripe_x + $half}] [expr {$y + 0.5}]
    rect m2 [expr {$stripe_x - $half}] [expr {$y - 0.5}] [expr {$stripe_x + $half}] [expr {$y + 0.5}]
    if {$bottom == $ring_bottom} {
        rect m2 $stripe_x [expr {$y - 0.5}] $edge [expr {$y + 0.5}]
        box [um [expr {$edge - 0.5}]] [um [expr {$y - 0.5}]] [um $edge] [um [expr {$y + 0.5}]]
        label VSS c metal2
        port make
    }
    rect m3 [expr {$stripe_x - $half}] [expr {$y - 0.5}] [expr {$stripe_x + $half}] [expr {$y + 0.5}]
    foreach layer {via1 via2 via3} {
        cuts $layer [expr {$stripe_x - $half}] [expr {$y - 0.5}] [expr {$stripe_x + $half}] [expr {$y + 0.5}]
    }
    dict lappend stripe_span VSS [expr {$y - 0.5}] [expr {$y + 0.5}]
}

dict for {net ys} $stripe_span {
    vwire m4 [dict get $stripe $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] [dict get $stripe_width $net]
}

# UNITS AND STRAPS OF THE ROWS
set row_index 0
foreach plan $placed_plans {
    set keys [dict get $plan keys]
    set pitch [dict get $plan pitch]
    set centre [dict get $plan centre]
    set w [dict get $plan w]
    set half [expr {($w - 0.04) / 2.0}]  ;# a head's metal1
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
            }
        } else {
            place [resistor_cell $device $w $l] $x $centre [name_for $string]
        }
        # the cell's metal2 on a narrow head is under the minimum area
        if {$w < 1} {
            foreach sign {1 -1} {
                set y [expr {$centre + $sign * ($l / 2.0 + 0.24)}]
                rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        }
        dict set unit_length $slot $l
        incr slot
    }

    # head of a slot on a side, from its poly end outwards
    set head_y [dict create]
    dict for {slot l} $unit_length {
        foreach side {top bottom} {
            dict set head_y $slot $side [expr {$centre + [sign_of $side] * ($l / 2.0 + 0.095)}]
        }
    }

    foreach join [dict get $plan joins] {
        set rest [lassign $join kind name side]
        set sign [sign_of $side]
        if {$kind eq "link" && abs([lindex $rest 0] - [lindex $rest 1]) == 1} {
            # NEIGHBOURS, joined in metal1
            lassign [lsort -integer $rest] left right
            set inner [expr {min([dict get $head_y $left $side] * $sign, [dict get $head_y $right $side] * $sign) * $sign}]
            set outer [expr {$centre + $sign * ([dict get $plan l_max] / 2.0 + $head_reach)}]
            rect m1 [expr {$left * $pitch - $half}] $inner [expr {$right * $pitch + $half}] $outer
            continue
        }

        set label $kind:$name
        set y [expr {$centre + $sign * [dict get $plan track_y $side $label]}]
        set width [expr {$kind eq "net" ? $net_wire : $hop_wire}]
        if {$kind eq "link"} {
            lassign [lsort -integer $rest] left right
            hwire m2 [expr {$left * $pitch - $half}] [expr {$right * $pitch + $half}] $y $width
        }
        foreach slot $rest {
            set x [expr {$slot * $pitch}]
            rect m1 [expr {$x - $half}] [dict get $head_y $slot $side] [expr {$x + $half}] [expr {$y + $sign * $width / 2.0}]
            cuts via1 [expr {$x - $half}] [expr {$y - $width / 2.0}] [expr {$x + $half}] [expr {$y + $width / 2.0}]
        }
    }

    # neighbouring heads of one net share their metal1
    foreach join [dict get $plan joins] {
        lassign $join kind net side slot
        if {$kind ne "net"} continue
        foreach other [dict get $plan joins] {
            lassign $other other_kind other_net other_side other_slot
            if {$other_kind eq "net" && $other_net eq $net && $other_side eq $side && $other_slot == $slot + 1} {
                set sign [sign_of $side]
                set outer [expr {$centre + $sign * ([dict get $plan l_max] / 2.0 + $head_reach)}]
                rect m1 [expr {$slot * $pitch - $half}] [dict get $head_y $slot $side] [expr {$other_slot * $pitch + $half}] $outer
            }
        }
    }
    dict set head_level $row_index $head_y
    incr row_index
}

foreach strap $straps {
    lassign $strap above_row above_slot below_row below_slot
    set plan [lindex $placed_plans $below_row]
    set x [expr {$below_slot * [dict get $plan pitch]}]
    set half [expr {([dict get $plan w] - 0.04) / 2.0}]
    vwire m1 $x [dict get $head_level $above_row $above_slot bottom] [dict get $head_level $below_row $below_slot top] [expr {2 * $half}]
}

# OUTPUT
select top cell
gds write $build/captwin_core_magic.gds
quit -noprompt
