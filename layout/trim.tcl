# The filter's trim array, drawn from the block's netlist
#
# Every unit and switch is a kit generator cell. A row holds one chain of
# units in series from left to right, and the longest bit folds onto a
# second row through an m2 return. Every gate sits on one m1 line along
# its row, which meets the m2 nbias spine at the left; a chain that starts
# at nbias ties its first unit's drain to that line. Each bit ends in its
# switch, whose gate rises to an m3 trim line, and each switch source, each
# fixed unit's source and each tap strip between the rows reach the m2 vss
# spine at the right. The caller's draw.tcl gives paint_rect, layer_box,
# tap_strip and on_grid, and its rules give contact_width and contact_end.

namespace eval trim {
    # Spacings in um
    variable unit_gap 0.6
    variable row_pitch 4.5
    variable pad 0.3
    variable wire 0.3
    variable via1_size 0.26
    variable via2_size 0.28
    variable via_margin 0.06
    variable gate_rise 1.15
    variable vss_drop 1.3
    variable return_drop 1.4
    variable tap_drop 2.25
    variable tap_width 0.34
    variable line_gap 1.0
}

# Draw a kit nfet and read its bounding box, gate, diffusion strips and gate contact metal
proc trim::device_cell {w l} {
    variable cells
    set key [list $w $l]
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
    load $name
    select top cell
    set bbox [lmap value [box values] {magic::i2u $value}]
    lassign $bbox cx0 cy0 cx1 cy1
    set gate [layer_box nfet {*}$bbox]
    lassign $gate gx0 gy0 gx1 gy1
    set contact [layer_box pc {*}$bbox]
    lassign $contact px0 py0 px1 py1
    set cells($key) [dict create name $name bbox $bbox gate $gate \
        d [layer_box m1 $cx0 $gy0 $gx0 $gy1] s [layer_box m1 $gx1 $gy0 $cx1 $gy1] \
        g [layer_box m1 [expr {$px0 - 0.1}] [expr {$py0 - 0.05}] [expr {$px1 + 0.1}] [expr {$py1 + 0.05}]]]
    load $::top_cell
    box values 0 0 0 0
    return $cells($key)
}

# Move a rectangle by dx and dy
proc trim::moved {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

# Place one device cell with its left edge at x and its origin at y, and return its shapes
proc trim::place {cell name x y} {
    lassign [dict get $cell bbox] x0 y0 x1 y1
    set dx [on_grid [expr {$x - $x0}]]
    set dy [on_grid $y]
    box values ${dx}um ${dy}um ${dx}um ${dy}um
    getcell [dict get $cell name] child 0 0
    identify $name
    set placed [dict create]
    foreach key {bbox gate d s g} {
        dict set placed $key [moved [dict get $cell $key] $dx $dy]
    }
    return $placed
}

# A via1 or a via2 with its pads, centred on a point
proc trim::via {kind x y} {
    variable via1_size
    variable via2_size
    variable via_margin
    lassign [expr {$kind eq "via1" ? [list m1 m2 $via1_size] : [list m2 m3 $via2_size]}] below above size
    set half [expr {$size / 2.0}]
    set pad [expr {$half + $via_margin}]
    paint_rect $below [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_rect $above [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A metal wire of the given layer along straight segments between points
proc trim::wire {layer points} {
    variable wire
    set half [expr {$wire / 2.0}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} {
            break
        }
        paint_rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# Join two diffusion strips side by side on m1, low enough to stay clear of the gate line
proc trim::bridge {left right} {
    lassign $left x0 y0
    lassign $right -> -> x1 y1
    paint_rect m1 $x0 $y0 $x1 $y1
}

# The array's chains from the netlist's devices: the fixed units and each bit
#
# A bit is its units in series from nbias, in order, and its switch. The
# result holds fixed (a count), bits (a list of {units switch} in bit order)
# and the sizes of the unit and the switch.
proc trim::chains {devices} {
    if {![dict exists $devices XMF]} {
        error "the netlist has no fixed units XMF"
    }
    set fixed [dict get $devices XMF]
    foreach {pin net} {d nbias g nbias s vss} {
        if {[dict get $fixed pins $pin] ne $net} {
            error "XMF has its $pin on [dict get $fixed pins $pin], the layout expects $net"
        }
    }
    set unit [list [dict get $fixed w] [dict get $fixed l]]
    set bits {}
    set switch ""
    for {set k 0} {[dict exists $devices XMS$k]} {incr k} {
        set units {}
        set node nbias
        for {set j 1} {[dict exists $devices XMB${k}_$j]} {incr j} {
            set device [dict get $devices XMB${k}_$j]
            if {[dict get $device pins d] ne $node || [dict get $device pins g] ne "nbias"
                    || [list [dict get $device w] [dict get $device l]] ne $unit || [dict get $device m] != 1} {
                error "XMB${k}_$j does not continue bit $k's chain of units from $node"
            }
            lappend units XMB${k}_$j
            set node [dict get $device pins s]
        }
        set device [dict get $devices XMS$k]
        if {![llength $units] || [dict get $device pins d] ne $node || [dict get $device pins s] ne "vss"
                || [dict get $device pins g] ne "trim$k"} {
            error "the switch XMS$k does not close bit $k's chain on $node"
        }
        if {$switch eq ""} {
            set switch [list [dict get $device w] [dict get $device l]]
        }
        lappend bits [list $units XMS$k]
    }
    set drawn [expr {1 + [llength [lsort -unique [concat {*}[lmap bit $bits {concat [lindex $bit 0] [lindex $bit 1]}]]]]}]
    if {$drawn != [dict size $devices]} {
        error "the netlist has [dict size $devices] transistors, the trim array draws $drawn"
    }
    return [dict create fixed [dict get $fixed m] bits $bits unit $unit switch $switch]
}

# Draw the array with its top row's origin at y_top and its first unit at x_left
#
# most is the most units a row holds. The result holds the nbias
# spine's x and the span of rows it must reach, the vss spine's x and span,
# the trim lines by bit as {x y_bottom}, and the array's bottom edge.
proc trim::draw {devices x_left y_top spine_x most} {
    variable unit_gap
    variable row_pitch
    variable pad
    variable gate_rise
    variable vss_drop
    variable return_drop
    variable tap_drop
    variable tap_width
    variable line_gap
    set found [chains $devices]
    set unit [device_cell {*}[dict get $found unit]]
    set switch [device_cell {*}[dict get $found switch]]
    lassign [dict get $unit bbox] ux0 uy0 ux1 uy1
    set unit_width [expr {$ux1 - $ux0}]

    # Rows, longest bit first: each a list of unit names, whether it starts at
    # nbias, and the switch that ends it or vss for the fixed units
    set rows {}
    foreach bit [dict get $found bits] index [lsearch -all [dict get $found bits] *] {
        lassign $bit units name
        set parts {}
        for {set first 0} {$first < [llength $units]} {incr first $most} {
            lappend parts [lrange $units $first [expr {$first + $most - 1}]]
        }
        foreach part $parts number [lsearch -all $parts *] {
            lappend rows [dict create units $part starts [expr {$number == 0}] \
                ends [expr {$number == [llength $parts] - 1 ? $name : ""}] bit $index]
        }
    }
    set names {}
    for {set k 1} {$k <= [dict get $found fixed]} {incr k} {
        lappend names XMF_$k
    }
    lappend rows [dict create units $names starts 1 ends vss bit ""]

    # Place every row and join its units
    set right 0.0
    set y $y_top
    set placed {}
    foreach row $rows {
        set x $x_left
        set shapes {}
        foreach name [dict get $row units] {
            lappend shapes [place $unit $name $x $y]
            set x [expr {$x + $unit_width + $unit_gap}]
        }
        if {[dict get $row ends] ni {"" vss}} {
            lassign [dict get $switch bbox] sx0 sy0 sx1 sy1
            dict set row switch_shapes [place $switch [dict get $row ends] $x $y]
            set x [expr {$x + $sx1 - $sx0}]
        }
        set right [expr {max($right, $x)}]
        dict set row shapes $shapes
        dict set row y $y
        lappend placed $row
        set y [expr {$y - $row_pitch}]
    }
    # The array ends under the last row's drop to vss
    set bottom [expr {$y + $row_pitch - $vss_drop - $pad}]

    # Columns right of the rows: a trim line a bit, then the vss spine
    set trim_x [dict create]
    set x [expr {$right + $line_gap}]
    foreach bit [dict get $found bits] index [lsearch -all [dict get $found bits] *] {
        dict set trim_x $index [on_grid $x]
        set x [expr {$x + $line_gap}]
    }
    set vss_x [on_grid $x]
    set trims [dict create]
    set previous_end ""
    foreach row $placed {
        set shapes [dict get $row shapes]
        set y [dict get $row y]
        lassign [dict get [lindex $shapes 0] g] gx0 gy0 gx1 gy1
        set gate_y [expr {($gy0 + $gy1) / 2.0}]

        # Series chains: every unit's source to the next one's drain
        if {[dict get $row ends] ne "vss"} {
            foreach one [lrange $shapes 0 end-1] two [lrange $shapes 1 end] {
                bridge [dict get $one s] [dict get $two d]
            }
        }

        # One gate line along the row, out to a pad on the nbias spine
        set last_g [dict get [lindex $shapes end] g]
        paint_rect m1 $spine_x $gy0 [lindex $last_g 2] $gy1
        via via1 $spine_x $gate_y

        # Diode ties: the chain's first drain, or every fixed unit's, up to the gate line
        set tied [expr {[dict get $row ends] eq "vss" ? $shapes : [dict get $row starts] ? [lrange $shapes 0 0] : {}}]
        foreach shape $tied {
            lassign [dict get $shape d] dx0 dy0 dx1 dy1
            paint_rect m1 $dx0 $dy0 $dx1 $gy1
        }

        # A fold: the last row's end returns on m2 to this row's first drain
        if {!([dict get $row starts])} {
            lassign $previous_end ex ey
            lassign [dict get [lindex $shapes 0] d] dx0 dy0 dx1 dy1
            set fx [expr {($dx0 + $dx1) / 2.0}]
            set fy [expr {($dy0 + $dy1) / 2.0}]
            set return_y [expr {$ey - $return_drop}]
            via via1 $ex $ey
            via via1 $fx $fy
            wire m2 [list $ex $ey $ex $return_y $fx $return_y $fx $fy]
        }
        lassign [dict get [lindex $shapes end] s] sx0 sy0 sx1 sy1
        set previous_end [list [expr {($sx0 + $sx1) / 2.0}] [expr {($sy0 + $sy1) / 2.0}]]

        # The end of the row: its switch, or the fixed units' sources, down to vss
        set sources {}
        if {[dict get $row ends] eq "vss"} {
            set sources [lmap shape $shapes {dict get $shape s}]
        } elseif {[dict get $row ends] ne ""} {
            set switch_shapes [dict get $row switch_shapes]
            bridge [dict get [lindex $shapes end] s] [dict get $switch_shapes d]
            set sources [list [dict get $switch_shapes s]]

            # The switch's gate rises to an m3 trim line that runs down past the array
            lassign [dict get $switch_shapes g] wx0 wy0 wx1 wy1
            set wx [expr {($wx0 + $wx1) / 2.0}]
            set rise [expr {$y + $gate_rise}]
            paint_rect m1 [expr {$wx - $pad / 2.0}] $wy0 [expr {$wx + $pad / 2.0}] $rise
            via via1 $wx $rise
            set line [dict get $trim_x [dict get $row bit]]
            wire m2 [list $wx $rise $line $rise]
            via via2 $line $rise
            dict set trims [dict get $row bit] [list $line $rise]
        }
        set low [expr {$y - $vss_drop}]
        foreach source $sources {
            lassign $source sx0 sy0 sx1 sy1
            set sx [expr {($sx0 + $sx1) / 2.0}]
            paint_rect m1 [expr {$sx - $pad / 2.0}] $low [expr {$sx + $pad / 2.0}] $sy1
            via via1 $sx $low
        }
        if {[llength $sources]} {
            set first [lindex $sources 0]
            wire m2 [list [expr {([lindex $first 0] + [lindex $first 2]) / 2.0}] $low $vss_x $low]
            via via1 $vss_x $low
        }

        # A tap strip on vss under every row but the last, joined to the spine on m2
        if {$row ne [lindex $placed end]} {
            set tap_y [expr {$y - $tap_drop}]
            set tap_right [expr {$right - $unit_gap}]
            tap_strip psd psc $x_left [expr {$tap_y - $tap_width / 2.0}] $tap_right [expr {$tap_y + $tap_width / 2.0}]
            via via1 [expr {$tap_right - $pad}] $tap_y
            wire m2 [list [expr {$tap_right - $pad}] $tap_y $vss_x $tap_y]
        }
    }

    # The trim lines run down on m3 past the array, the vss spine on m2
    set line_bottom [expr {$bottom - $line_gap}]
    dict for {index point} $trims {
        lassign $point x y
        wire m3 [list $x $y $x $line_bottom]
        dict set trims $index [list $x $line_bottom]
    }
    set top_y [dict get [lindex $placed 0] y]
    set first_gate [dict get [lindex [dict get [lindex $placed 0] shapes] 0] g]
    set last_gate [dict get [lindex [dict get [lindex $placed end] shapes] 0] g]
    set spine_top [expr {([lindex $first_gate 1] + [lindex $first_gate 3]) / 2.0}]
    set spine_bottom [expr {([lindex $last_gate 1] + [lindex $last_gate 3]) / 2.0}]
    wire m2 [list $spine_x $spine_top $spine_x $spine_bottom]
    set vss_top [expr {$top_y - $vss_drop}]
    set vss_bottom [expr {[dict get [lindex $placed end] y] - $vss_drop}]
    wire m2 [list $vss_x $vss_top $vss_x $line_bottom]
    return [dict create spine_x $spine_x spine_top $spine_top vss_x $vss_x vss_bottom $line_bottom \
        trims $trims bottom $line_bottom right $vss_x]
}
