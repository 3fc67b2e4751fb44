# The filter's trim array, drawn from the block's netlist
#
# Every unit and switch is a kit generator cell. The units lie in rows
# centred on one vertical line, and each bit's rows above the middle row
# are mirrored below it, so that every bit whose units are even in number
# has its centroid at the array's centre. The middle row holds the fixed
# units and the single unit of the least bit. A bit is one chain of units
# in series that snakes through its rows, right to left and then left to
# right, and each turn runs on an m3 track in a channel beside the rows;
# its last row ends in its switch, whose gate rises to an m3 trim line.
# Every row ends in a dummy unit on vss at either side, and a row with a
# switch in a switch-sized dummy after it. Every gate of a row sits on one
# m1 line that meets the m2 nbias spine at the left; the sources of the
# fixed units and of the switches drop to m2 lines, and a tap strip under
# every row carries the dummies, all to the m2 vss spine at the right. The
# caller's draw.tcl gives paint_rect, layer_box, tap_strip and on_grid, and
# its rules give contact_width and contact_end.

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
    variable tap_drop 2.25
    variable tap_width 0.34
    variable line_gap 1.0
    # The botc dummy's diffusion lies this far above the topc unit's, so it
    # is placed this much lower to keep the row's diffusion on one line
    variable dummy_drop 0.31
    # Top of a dummy's m1 tie plate and of a terminal's via, above the row's origin
    variable plate_top 0.3
    variable terminal_y -0.155
    # A switch's drain via lies this far left of the drain's middle
    variable via_shift 0.12
}

# Draw a kit nfet and read its bounding box, gate, diffusion strips and gate contact metal
proc trim::device_cell {w l {contact top}} {
    variable cells
    set key [list $w $l $contact]
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set top [expr {$contact eq "top"}]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}]]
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

# The rows of the array from the top down, from chains' result
#
# A bit with an even count of units fills rows of at most most units in its
# upper half, outermost first, and the mirror rows below the middle row in
# the reverse order of size, so that each row and its mirror hold as many.
# Its chain runs through its upper rows from the top and then through its
# lower rows from the middle out. The middle row holds the fixed units with
# the single unit of the least bit among them. Each row gives its units by
# netlist name, its bit ("" for the middle row), its place in the bit's
# chain and the chain's count of rows, and its switch where the chain ends.
proc trim::plan {found most} {
    if {$most < 1} {
        error "a row must hold at least one unit, not $most"
    }
    set upper_rows {}
    set lower_rows [dict create]
    set singles {}
    set bits [dict get $found bits]
    foreach bit $bits index [lsearch -all $bits *] {
        lassign $bit units switch
        set n [llength $units]
        if {$n == 1} {
            lappend singles [list $index [lindex $units 0] $switch]
            continue
        }
        if {$n % 2} {
            error "bit $index has $n units, an odd count that no mirrored placement holds"
        }
        set half [expr {$n / 2}]
        set count [expr {($half + $most - 1) / $most}]
        set sizes {}
        for {set r 0} {$r < $count} {incr r} {
            lappend sizes [expr {$half / $count + ($r < $half % $count ? 1 : 0)}]
        }
        set first 0
        foreach size $sizes r [lsearch -all $sizes *] {
            lappend upper_rows [dict create units [lrange $units $first [expr {$first + $size - 1}]] \
                bit $index order $r count [expr {2 * $count}] switch $switch]
            incr first $size
        }
        foreach size [lreverse $sizes] r [lsearch -all $sizes *] {
            dict set lower_rows $index [expr {$count + $r}] [dict create \
                units [lrange $units $first [expr {$first + $size - 1}]] \
                bit $index order [expr {$count + $r}] count [expr {2 * $count}] switch $switch]
            incr first $size
        }
    }
    if {[llength $singles] > 1} {
        error "bits [join [lmap single $singles {lindex $single 0}] { and }] have one unit each, and the middle row holds one"
    }

    # The middle row: the fixed units around the single unit
    set fixed {}
    for {set k 1} {$k <= [dict get $found fixed]} {incr k} {
        lappend fixed XMF_$k
    }
    set left [expr {([llength $fixed] + 1) / 2}]
    set middle [dict create units [lrange $fixed 0 [expr {$left - 1}]] bit "" order 0 count 1 switch "" single ""]
    if {[llength $singles]} {
        lassign [lindex $singles 0] index name switch
        dict set middle units [concat [dict get $middle units] [list $name] [lrange $fixed $left end]]
        dict set middle single $name
        dict set middle switch $switch
        dict set middle single_bit $index
    } else {
        dict set middle units [concat [dict get $middle units] [lrange $fixed $left end]]
    }
    if {![llength [dict get $middle units]]} {
        error "the middle row has no unit"
    }

    # Mirror the upper rows below the middle row
    set rows $upper_rows
    lappend rows $middle
    foreach row [lreverse $upper_rows] {
        set bit [dict get $row bit]
        lappend rows [dict get $lower_rows $bit [expr {[dict get $row count] - 1 - [dict get $row order]}]]
    }
    return $rows
}

# The instance name of a unit in row r: trimR_DEVICE_UNIT
proc trim::unit_name {row name} {
    if {![regexp {^(.+)_([0-9]+)$} $name -> device unit]} {
        set device $name
        set unit 1
    }
    return trim${row}_${device}_$unit
}

# A via stack from m1 to m3, centred on a point
proc trim::stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

# Draw the array with its top row's origin at y_top, its rows centred on centre_x
#
# x_left is the left edge of the channel, right of the nbias spine at
# spine_x, and most the most units a row holds. The result holds the nbias
# spine's x and the span of rows it must reach, the vss spine's x and its
# bottom, the trim lines by bit as {x y_bottom}, and the array's edges.
proc trim::draw {devices x_left y_top spine_x most centre_x} {
    variable unit_gap
    variable row_pitch
    variable pad
    variable gate_rise
    variable vss_drop
    variable tap_drop
    variable tap_width
    variable line_gap
    variable dummy_drop
    variable plate_top
    variable terminal_y
    variable via_shift
    set found [chains $devices]
    set rows [plan $found $most]
    set unit [device_cell {*}[dict get $found unit]]
    set dummy [device_cell {*}[dict get $found unit] bottom]
    set switch [device_cell {*}[dict get $found switch]]
    set switch_dummy [device_cell {*}[dict get $found switch] bottom]
    lassign [dict get $unit bbox] ux0 uy0 ux1 uy1
    set unit_width [expr {$ux1 - $ux0}]
    lassign [dict get $switch bbox] sx0 sy0 sx1 sy1
    set switch_width [expr {$sx1 - $sx0}]

    # Place every row, centred, with a dummy at each end, and its switch after it
    set y $y_top
    set placed {}
    foreach row $rows number [lsearch -all $rows *] {
        set r [expr {$number + 1}]
        set units [dict get $row units]
        set slots [expr {[llength $units] + 2}]
        set width [expr {$slots * $unit_width + ($slots - 1) * $unit_gap}]
        set x [on_grid [expr {$centre_x - $width / 2.0}]]
        dict set row left $x
        dict set row dummies [list [place $dummy trim${r}_dummy_left $x [expr {$y - $dummy_drop}]]]
        set shapes {}
        foreach name $units {
            set x [expr {$x + $unit_width + $unit_gap}]
            lappend shapes [place $unit [unit_name $r $name] $x $y]
        }
        set x [expr {$x + $unit_width + $unit_gap}]
        dict lappend row dummies [place $dummy trim${r}_dummy_right $x [expr {$y - $dummy_drop}]]
        set x [expr {$x + $unit_width}]
        if {[dict get $row switch] ne "" && ([dict get $row bit] eq "" || [dict get $row order] == [dict get $row count] - 1)} {
            set x [expr {$x + $unit_gap}]
            dict set row switch_shapes [place $switch [unit_name $r [dict get $row switch]] $x $y]
            set x [expr {$x + $switch_width + $unit_gap}]
            dict lappend row dummies [place $switch_dummy trim${r}_dummy_switch $x [expr {$y - $dummy_drop}]]
            set x [expr {$x + $switch_width}]
        }
        dict set row right $x
        dict set row shapes $shapes
        dict set row y $y
        dict set row number $r
        lappend placed $row
        set y [expr {$y - $row_pitch}]
    }
    set last_y [dict get [lindex $placed end] y]
    set bottom [expr {$last_y - $tap_drop - $tap_width / 2.0 - $pad}]

    # Each turn of a chain: the row it leaves, the row it enters and its side
    set turns {}
    foreach row $placed index [lsearch -all $placed *] {
        if {[dict get $row bit] eq "" || [dict get $row order] == [dict get $row count] - 1} {
            continue
        }
        foreach next [lrange $placed [expr {$index + 1}] end] {
            if {[dict get $next bit] eq [dict get $row bit] && [dict get $next order] == [dict get $row order] + 1} {
                break
            }
        }
        set side [expr {[dict get $row order] % 2 == 0 ? "left" : "right"}]
        lappend turns [dict create from [dict get $row number] to [dict get $next number] side $side]
    }

    # Tracks: left turns right of x_left, right turns, then the trim lines and the vss spine
    set rows_left [tcl::mathfunc::min {*}[lmap row $placed {dict get $row left}]]
    set rows_right [tcl::mathfunc::max {*}[lmap row $placed {dict get $row right}]]
    set left_count 0
    set right_count 0
    foreach turn $turns index [lsearch -all $turns *] {
        if {[dict get $turn side] eq "left"} {
            lset turns $index [dict replace $turn x [on_grid [expr {$rows_left - $line_gap * ($left_count + 1)}]]]
            incr left_count
        } else {
            lset turns $index [dict replace $turn x [on_grid [expr {$rows_right + $line_gap * ($right_count + 1)}]]]
            incr right_count
        }
    }
    if {$rows_left - $line_gap * ($left_count + 1) < $x_left} {
        error "the trim array's $left_count left tracks do not fit between x = $x_left and its rows at $rows_left um"
    }
    set trim_x [dict create]
    set x [expr {$rows_right + $line_gap * ($right_count + 1)}]
    foreach bit [dict get $found bits] index [lsearch -all [dict get $found bits] *] {
        dict set trim_x $index [on_grid $x]
        set x [expr {$x + $line_gap}]
    }
    set vss_x [on_grid $x]

    # Where each row meets its turns, by row number: {x side} of the track
    set meets [dict create]
    foreach turn $turns {
        dict set meets [dict get $turn from] out [dict get $turn x]
        dict set meets [dict get $turn to] in [dict get $turn x]
    }

    set trims [dict create]
    set terminals [dict create]
    foreach row $placed {
        set r [dict get $row number]
        set shapes [dict get $row shapes]
        set y [dict get $row y]
        set term_y [expr {$y + $terminal_y}]
        set low [expr {$y - $vss_drop}]
        lassign [dict get [lindex $shapes 0] g] gx0 gy0 gx1 gy1
        set gate_y [expr {($gy0 + $gy1) / 2.0}]
        set gate_right [lindex [dict get [lindex $shapes end] g] 2]

        # The row's chain ends: in and out terminals, and the diode ties
        set sources {}
        set tied {}
        if {[dict get $row bit] eq ""} {
            foreach shape $shapes name [dict get $row units] {
                if {$name eq [dict get $row single]} {
                    lappend tied [dict get $shape d]
                    dict set row out [dict get $shape s]
                } else {
                    lappend tied [dict get $shape d]
                    lappend sources [dict get $shape s]
                }
            }
        } else {
            foreach one [lrange $shapes 0 end-1] two [lrange $shapes 1 end] {
                bridge [dict get $one s] [dict get $two d]
            }
            if {[dict get $row order] % 2 == 0} {
                set in [dict get [lindex $shapes end] s]
                dict set row out [dict get [lindex $shapes 0] d]
            } else {
                set in [dict get [lindex $shapes 0] d]
                dict set row out [dict get [lindex $shapes end] s]
            }
            if {[dict get $row order] == 0} {
                lappend tied $in
            } else {
                set ix [expr {([lindex $in 0] + [lindex $in 2]) / 2.0}]
                via via1 $ix $term_y
                set track [dict get $meets $r in]
                wire m2 [list $ix $term_y $track $term_y]
                via via2 $track $term_y
                dict set terminals $r in [list $track $term_y]
            }
        }

        # One gate line along the row, out to a pad on the nbias spine
        foreach strip $tied {
            set gate_right [expr {max($gate_right, [lindex $strip 2])}]
        }
        paint_rect m1 $spine_x $gy0 $gate_right $gy1
        via via1 $spine_x $gate_y
        foreach strip $tied {
            lassign $strip dx0 dy0 dx1 dy1
            paint_rect m1 $dx0 $dy0 $dx1 $gy1
        }

        # The out terminal: to the switch, or onto its turn's track
        if {[dict exists $row out]} {
            set out [dict get $row out]
            set ox [expr {([lindex $out 0] + [lindex $out 2]) / 2.0}]
            via via1 $ox $term_y
            if {[dict exists $row switch_shapes]} {
                set switch_shapes [dict get $row switch_shapes]
                lassign [dict get $switch_shapes d] wx0 wy0 wx1 wy1
                # The via sits off the drain's middle, away from the source's drop
                set wx [expr {($wx0 + $wx1) / 2.0 - $via_shift}]
                wire m2 [list $ox $term_y $wx $term_y]
                via via1 $wx $term_y
                lappend sources [dict get $switch_shapes s]

                # The switch's gate rises to an m3 trim line that runs down past the array
                lassign [dict get $switch_shapes g] gx0 wy0 gx1 wy1
                set gx [expr {($gx0 + $gx1) / 2.0}]
                set rise [expr {$y + $gate_rise}]
                paint_rect m1 [expr {$gx - $pad / 2.0}] $wy0 [expr {$gx + $pad / 2.0}] $rise
                via via1 $gx $rise
                set bit [expr {[dict get $row bit] eq "" ? [dict get $row single_bit] : [dict get $row bit]}]
                set line [dict get $trim_x $bit]
                wire m2 [list $gx $rise $line $rise]
                via via2 $line $rise
                dict set trims $bit [list $line $rise]
            } else {
                set track [dict get $meets $r out]
                wire m2 [list $ox $term_y $track $term_y]
                via via2 $track $term_y
                dict set terminals $r out [list $track $term_y]
            }
        }

        # Sources of the fixed units and the switch down to vss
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

        # A tap strip on vss under the row, joined to the spine on m2, and every dummy tied to it
        set tap_y [expr {$y - $tap_drop}]
        set tap_left [dict get $row left]
        set tap_right [dict get $row right]
        tap_strip psd psc $tap_left [expr {$tap_y - $tap_width / 2.0}] $tap_right [expr {$tap_y + $tap_width / 2.0}]
        via via1 [expr {$tap_right - $pad}] $tap_y
        wire m2 [list [expr {$tap_right - $pad}] $tap_y $vss_x $tap_y]
        foreach shape [dict get $row dummies] {
            paint_rect m1 [lindex [dict get $shape d] 0] $tap_y [lindex [dict get $shape s] 2] [expr {$y + $plate_top}]
        }
    }

    # Each turn runs on m3 along its track
    foreach turn $turns {
        lassign [dict get $terminals [dict get $turn from] out] x y0
        lassign [dict get $terminals [dict get $turn to] in] x1 y1
        if {$x != $x1} {
            error "the turn from row [dict get $turn from] to row [dict get $turn to] leaves on x = $x and arrives on x = $x1"
        }
        wire m3 [list $x $y0 $x $y1]
    }

    # The trim lines run down on m3 past the array, the spines on m2
    set line_bottom [expr {$bottom - $line_gap}]
    dict for {index point} $trims {
        lassign $point x y
        wire m3 [list $x $y $x $line_bottom]
        dict set trims $index [list $x $line_bottom]
    }
    if {[dict size $trims] != [llength [dict get $found bits]]} {
        error "the array drew [dict size $trims] trim lines for [llength [dict get $found bits]] bits"
    }
    set first_gate [dict get [lindex [dict get [lindex $placed 0] shapes] 0] g]
    set last_gate [dict get [lindex [dict get [lindex $placed end] shapes] 0] g]
    set spine_top [expr {([lindex $first_gate 1] + [lindex $first_gate 3]) / 2.0}]
    set spine_bottom [expr {([lindex $last_gate 1] + [lindex $last_gate 3]) / 2.0}]
    wire m2 [list $spine_x $spine_top $spine_x $spine_bottom]
    set vss_top [expr {$y_top - $vss_drop}]
    wire m2 [list $vss_x $vss_top $vss_x $line_bottom]
    return [dict create spine_x $spine_x spine_top $spine_top vss_x $vss_x vss_bottom $line_bottom \
        trims [dict create {*}[lsort -stride 2 -integer [dict get $trims]]] bottom $line_bottom right $vss_x \
        left $rows_left rows [llength $placed]]
}
