# symdiff_ota layout

set cell_name symdiff_ota
set netlist_path cells/symdiff_ota/symdiff_ota.spice
set gds_path build/gds/symdiff_ota.gds

# Remove the old GDS first, so that a failed run leaves none for make to find
file delete -force $gds_path

source layout/netlist.tcl
source layout/draw.tcl

# Device roles, by instance name
set roles [dict create \
    input_a XM1 input_b XM2 diffusor_c XM3 diffusor_d XM4 \
    tails {XM5 XM6} loads {XM7 XM8}]

# Trunks on each side of the rows, innermost first
set trunks [dict create left {s1 d1 inp} right {s2 out inn}]

# Layers of each device class
set kinds [dict create \
    nmos {gate nfet tap psd tap_contact psc} \
    pmos {gate pfet tap nsd tap_contact nsc}]

# Spacings and widths, in um
set rules [dict create \
    device_gap 0.6 \
    row_gap 0.8 \
    tap_gap 0.4 \
    tap_width 0.34 \
    channel_margin 0.4 \
    track_pitch 0.7 \
    track_width 0.34 \
    stub_width 0.34 \
    via1_size 0.26 \
    via1_pad 0.32 \
    via2_size 0.28 \
    via2_end 0.05 \
    trunk_gap 0.8 \
    trunk_pitch 0.7 \
    ring_width 0.34 \
    contact_width 0.17 \
    contact_end 0.12 \
    ring_gap 0.6 \
    well_gap 1.2 \
    well_surround 0.3]

# Draw one unit device with the kit generator and find its pins
proc unit_cell {model class w l facing} {
    global unit_cells top_cell kinds
    set key [list $model $w $l $facing]
    if {[dict exists $unit_cells $key]} {
        return [dict get $unit_cells $key]
    }
    if {[info commands sky130::${model}_draw] eq ""} {
        error "the kit has no generator for $model"
    }

    # Put the gate contact on the side that faces the channel
    set top [expr {$facing eq "up"}]
    set name [magic::gencell_makecell sky130::$model \
        w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}]]

    # Read the gate, its contact and both diffusion strips off the drawn cell
    load $name
    select top cell
    set bbox [lmap value [box values] {magic::i2u $value}]
    lassign $bbox cx0 cy0 cx1 cy1
    set gate [layer_box [dict get $kinds $class gate] {*}$bbox]
    lassign $gate gx0 gy0 gx1 gy1
    set gate_contact [layer_box pc {*}$bbox]
    set drain [layer_box m1 $cx0 $gy0 $gx0 $gy1]
    set source [layer_box m1 $gx1 $gy0 $cx1 $gy1]
    load $top_cell
    box values 0 0 0 0

    set pins [dict create d $drain g $gate_contact s $source]
    set unit [dict create name $name bbox $bbox gate $gate pins $pins]
    dict set unit_cells $key $unit
    return $unit
}

# Expand devices into a row of unit slots with a dummy at each end
proc unit_row {devices names facing tag} {
    set slots {}
    foreach name $names {
        set device [dict get $devices $name]
        for {set unit 1} {$unit <= [dict get $device m]} {incr unit} {
            lappend slots [dict create name ${tag}_${name}_$unit device $name \
                model [dict get $device model] class [dict get $device class] \
                w [dict get $device w] l [dict get $device l] nets [dict get $device pins]]
        }
    }

    # Size each dummy like its neighbour
    set dummies {}
    foreach end {0 end} side {left right} {
        set neighbour [lindex $slots $end]
        dict set neighbour name ${tag}_dummy_$side
        dict set neighbour device ""
        dict set neighbour nets {}
        lappend dummies $neighbour
    }
    return [dict create facing $facing \
        slots [list [lindex $dummies 0] {*}$slots [lindex $dummies 1]]]
}

# Shift a rectangle by dx and dy
proc shift {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Place a row of unit devices from its bottom edge, centred on x = 0
proc place_row {row bottom} {
    global rules
    set facing [dict get $row facing]
    set gap [dict get $rules device_gap]

    # Measure the row, with every gate edge that faces the channel on one line
    set width [expr {-$gap}]
    set front 0.0
    set back 0.0
    set units {}
    foreach slot [dict get $row slots] {
        set unit [unit_cell [dict get $slot model] [dict get $slot class] \
            [dict get $slot w] [dict get $slot l] $facing]
        lassign [dict get $unit bbox] x0 y0 x1 y1
        lassign [dict get $unit gate] gx0 gy0 gx1 gy1
        set width [expr {$width + $x1 - $x0 + $gap}]
        if {$facing eq "up"} {
            set front [expr {max($front, $y1 - $gy1)}]
            set back [expr {max($back, $gy1 - $y0)}]
        } else {
            set front [expr {max($front, $gy0 - $y0)}]
            set back [expr {max($back, $y1 - $gy0)}]
        }
        lappend units $unit
    }
    if {$facing eq "up"} {
        set edge [expr {$bottom + $back}]
        set top [expr {$edge + $front}]
        dict set row channel_edge $top
    } else {
        set edge [expr {$bottom + $front}]
        set top [expr {$edge + $back}]
        dict set row channel_edge $bottom
    }

    # Place each unit and carry its shapes into cell coordinates
    set x [expr {-$width / 2.0}]
    set placed {}
    set gate_y0 $top
    set gate_y1 $bottom
    foreach slot [dict get $row slots] unit $units {
        lassign [dict get $unit bbox] x0 y0 x1 y1
        lassign [dict get $unit gate] gx0 gy0 gx1 gy1
        set dx [on_grid [expr {$x - $x0}]]
        set dy [on_grid [expr {$facing eq "up" ? $edge - $gy1 : $edge - $gy0}]]
        box values ${dx}um ${dy}um ${dx}um ${dy}um
        getcell [dict get $unit name] child 0 0
        identify [dict get $slot name]

        dict for {pin rect} [dict get $unit pins] {
            dict set slot pins $pin [shift $rect $dx $dy]
        }
        dict set slot box [shift [dict get $unit bbox] $dx $dy]
        set gate_y0 [expr {min($gate_y0, $gy0 + $dy)}]
        set gate_y1 [expr {max($gate_y1, $gy1 + $dy)}]
        lappend placed $slot
        set x [expr {$x + $x1 - $x0 + $gap}]
    }

    dict set row slots $placed
    dict set row x1 [expr {$width / 2.0}]
    dict set row top $top
    dict set row gate_y0 $gate_y0
    dict set row gate_y1 $gate_y1
    return $row
}

# List the nets a row brings to its channel, drains first so that the tail drain wires stay short
proc row_nets {row} {
    set nets {}
    foreach pin {d s g} {
        foreach slot [lrange [dict get $row slots] 1 end-1] {
            set net [dict get $slot nets $pin]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Depth of a channel that holds a number of tracks
proc channel_depth {count} {
    global rules
    return [expr {2 * [dict get $rules channel_margin] + [dict get $rules track_width] \
        + ($count - 1) * [dict get $rules track_pitch]}]
}

# Give each net of a channel a track, the first one next to the row
proc channel_tracks {nets edge facing} {
    global rules
    set sign [expr {$facing eq "up" ? 1 : -1}]
    set offset [expr {[dict get $rules channel_margin] + [dict get $rules track_width] / 2.0}]
    set tracks [dict create]
    foreach net $nets {
        dict set tracks $net [on_grid [expr {$edge + $sign * $offset}]]
        set offset [expr {$offset + [dict get $rules track_pitch]}]
    }
    set far [expr {$edge + $sign * [channel_depth [llength $nets]]}]
    return [dict create facing $facing tracks $tracks far $far]
}

# Draw a via1 with its metal pads
proc via1 {x y} {
    global rules
    set half [expr {[dict get $rules via1_size] / 2.0}]
    set pad [expr {[dict get $rules via1_pad] / 2.0}]
    paint_rect m1 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    paint_rect m2 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    paint_rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a via2 with its metal pads
proc via2 {x y} {
    global rules
    set half [expr {[dict get $rules via2_size] / 2.0}]
    set wire [expr {[dict get $rules stub_width] / 2.0}]
    set end [expr {$half + [dict get $rules via2_end]}]
    set track [expr {[dict get $rules track_width] / 2.0}]
    paint_rect m2 [expr {$x - $wire}] [expr {$y - $end}] [expr {$x + $wire}] [expr {$y + $end}]
    paint_rect m3 [expr {$x - $track}] [expr {$y - $track}] [expr {$x + $track}] [expr {$y + $track}]
    paint_rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Join one device pin to its track with a via1, an m2 stub and a via2
proc stub {slot pin channel} {
    global rules
    set net [dict get $slot nets $pin]
    set track [dict get $channel tracks $net]
    lassign [dict get $slot pins $pin] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set pad [expr {[dict get $rules via1_pad] / 2.0}]

    # Land on the gate contact, or on the channel end of a diffusion strip
    if {$pin eq "g"} {
        set y [expr {($y0 + $y1) / 2.0}]
    } elseif {[dict get $channel facing] eq "up"} {
        set y [expr {$y1 - $pad}]
    } else {
        set y [expr {$y0 + $pad}]
    }
    via1 $x $y

    set wire [expr {[dict get $rules stub_width] / 2.0}]
    paint_rect m2 [expr {$x - $wire}] [expr {min($y, $track)}] \
        [expr {$x + $wire}] [expr {max($y, $track)}]
    via2 $x $track
}

# Wire the drain of every unit of one tail to its track
proc tail_wire {row device channel} {
    foreach slot [dict get $row slots] {
        if {[dict get $slot device] eq $device} {
            stub $slot d $channel
        }
    }
}

# Draw one m3 track across the given x positions and return its span
proc track {y xs} {
    global rules
    set half [expr {[dict get $rules track_width] / 2.0}]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    paint_rect m3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    return [list $x0 $x1 $y]
}

# Draw an m2 trunk through every track of one net
proc trunk {net x channels} {
    global rules
    set ys {}
    foreach channel $channels {
        if {[dict exists $channel tracks $net]} {
            set y [dict get $channel tracks $net]
            lappend ys $y
            via2 $x $y
        }
    }
    set wire [expr {[dict get $rules stub_width] / 2.0}]
    set end [expr {[dict get $rules via2_size] / 2.0 + [dict get $rules via2_end]}]
    paint_rect m2 [expr {$x - $wire}] [expr {[tcl::mathfunc::min {*}$ys] - $end}] \
        [expr {$x + $wire}] [expr {[tcl::mathfunc::max {*}$ys] + $end}]
    return $ys
}

# Draw a closed tap ring around an inner box and return its outer box
proc guard_ring {inner tap contact} {
    global rules
    lassign $inner x0 y0 x1 y1
    set width [dict get $rules ring_width]
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]

    # Bottom and top run the full width, the sides fit between them
    tap_strip $tap $contact $ox0 $oy0 $ox1 $y0
    tap_strip $tap $contact $ox0 $y1 $ox1 $oy1
    tap_strip $tap $contact $ox0 $y0 $x0 $y1
    tap_strip $tap $contact $x1 $y0 $ox1 $y1
    return [list $ox0 $oy0 $ox1 $oy1]
}

# Short a dummy on m1, tap the body beside it and run both out to the ring
proc tie_dummy {row slot ring_x} {
    global rules kinds
    set class [dict get $slot class]
    set x0 [lindex [dict get $slot pins d] 0]
    set x1 [lindex [dict get $slot pins s] 2]
    set y0 [expr {min([dict get $row gate_y0], [lindex [dict get $slot pins g] 1])}]
    set y1 [expr {max([dict get $row gate_y1], [lindex [dict get $slot pins g] 3])}]
    set bx0 [lindex [dict get $slot box] 0]
    set bx1 [lindex [dict get $slot box] 2]

    # Tap strip between the dummy and the ring, as tall as the row
    set gap [dict get $rules tap_gap]
    set width [dict get $rules tap_width]
    if {$ring_x < $x0} {
        set tap_x1 [expr {$bx0 - $gap}]
        set tap_x0 [expr {$tap_x1 - $width}]
    } else {
        set tap_x0 [expr {$bx1 + $gap}]
        set tap_x1 [expr {$tap_x0 + $width}]
    }
    tap_strip [dict get $kinds $class tap] [dict get $kinds $class tap_contact] \
        $tap_x0 [dict get $row gate_y0] $tap_x1 [dict get $row gate_y1]

    # One m1 plate over the dummy pins, out to the ring
    paint_rect m1 [expr {min($x0, $ring_x)}] $y0 [expr {max($x1, $ring_x)}] $y1
}

# Drop a track onto a ring side with stacked vias
proc tie_track {x y} {
    via2 $x $y
    via1 $x $y
}

# Read the netlist
puts "layout: reading $netlist_path"
set netlist [netlist::read_cell $netlist_path $cell_name]
set devices [dict get $netlist devices]
set ports [dict get $netlist ports]
dict for {name device} $devices {
    if {[dict get $device nf] != 1} {
        error "$name has nf=[dict get $device nf], but the layout draws single-finger units"
    }
}

# Split both pairs over the two rows of the common-centroid array
set input_a [dict get $roles input_a]
set input_b [dict get $roles input_b]
set diffusor_c [dict get $roles diffusor_c]
set diffusor_d [dict get $roles diffusor_d]
set halves $devices
foreach {first second what} [list $input_a $input_b inputs $diffusor_c $diffusor_d diffusors] {
    set units [dict get $devices $first m]
    if {$units % 2 != 0 || [dict get $devices $second m] != $units} {
        error "$what $first and $second need an equal and even unit count"
    }
    dict set halves $first m [expr {$units / 2}]
    dict set halves $second m [expr {$units / 2}]
}

# Make every row a list of unit slots
set tails [dict get $roles tails]
set row_tails [unit_row $devices $tails down tail]
set row_lower [unit_row $halves [list $input_b $diffusor_d $diffusor_c $input_a] up lower]
set row_upper [unit_row $halves [list $input_a $diffusor_c $diffusor_d $input_b] up upper]
set row_loads [unit_row $devices [dict get $roles loads] down load]
set nets_tails [row_nets $row_tails]
set nets_loads [row_nets $row_loads]
set bulk_n [dict get $devices [lindex $tails 0] pins b]
set bulk_p [dict get $devices [lindex [dict get $roles loads] 0] pins b]

# Open the top cell
units internal
snap internal
set unit_cells [dict create]
set top_cell $cell_name
cellname create $top_cell
load $top_cell
box values 0 0 0 0

# Place the NMOS rows and their channels, bottom to top
puts "layout: placing the NMOS rows"
set y [channel_depth [llength $nets_tails]]
set row_tails [place_row $row_tails $y]
set channel_tails [channel_tracks $nets_tails $y down]
set row_lower [place_row $row_lower [expr {[dict get $row_tails top] + [dict get $rules row_gap]}]]
set channel_lower [channel_tracks [row_nets $row_lower] [dict get $row_lower top] up]
set row_upper [place_row $row_upper [dict get $channel_lower far]]
set channel_upper [channel_tracks [row_nets $row_upper] [dict get $row_upper top] up]
set nmos_top [dict get $channel_upper far]

# Place the PMOS row above the NMOS ring
puts "layout: placing the PMOS row"
set ring_width [dict get $rules ring_width]
set ring_gap [dict get $rules ring_gap]
set well_bottom [expr {$nmos_top + 2 * ($ring_gap + $ring_width) + [dict get $rules well_gap]}]
set y [expr {$well_bottom + $ring_gap + [channel_depth [llength $nets_loads]]}]
set row_loads [place_row $row_loads $y]
set channel_loads [channel_tracks $nets_loads $y down]

# Find the nets that need a trunk between channels
set rows [list $row_tails $row_lower $row_upper $row_loads]
set channels [list $channel_tails $channel_lower $channel_upper $channel_loads]
set uses [dict create]
foreach channel $channels {
    foreach net [dict keys [dict get $channel tracks]] {
        dict incr uses $net
    }
}
dict for {net count} $uses {
    if {$count > 1 && $net ni [list $bulk_n $bulk_p] \
            && $net ni [concat {*}[dict values $trunks]]} {
        error "net $net runs between channels but has no trunk"
    }
}

# Set the trunks beside the widest row
set half_width 0.0
foreach row $rows {
    set half_width [expr {max($half_width, [dict get $row x1])}]
}
set trunk_x [dict create]
set outermost $half_width
foreach side {left right} sign {-1 1} {
    set offset [expr {$half_width + [dict get $rules trunk_gap]}]
    foreach net [dict get $trunks $side] {
        if {[dict exists $uses $net]} {
            dict set trunk_x $net [on_grid [expr {$sign * $offset}]]
            set outermost [expr {max($outermost, $offset)}]
            set offset [expr {$offset + [dict get $rules trunk_pitch]}]
        }
    }
}
set inner_x [expr {$outermost + [dict get $rules stub_width] / 2.0 + $ring_gap}]
set ring_x [expr {$inner_x + $ring_width / 2.0}]

# Draw both guard rings and the n-well
puts "layout: drawing the guard rings"
set p_ring [guard_ring [list -$inner_x -$ring_gap $inner_x [expr {$nmos_top + $ring_gap}]] psd psc]
set n_ring [guard_ring [list -$inner_x $well_bottom $inner_x \
    [expr {[dict get $row_loads top] + $ring_gap}]] nsd nsc]
set surround [dict get $rules well_surround]
lassign $n_ring x0 y0 x1 y1
paint_rect nwell [expr {$x0 - $surround}] [expr {$y0 - $surround}] \
    [expr {$x1 + $surround}] [expr {$y1 + $surround}]

# Tie the dummies at both row ends to their ring
foreach row $rows {
    tie_dummy $row [lindex [dict get $row slots] 0] -$inner_x
    tie_dummy $row [lindex [dict get $row slots] end] $inner_x
}

# Stub every device pin to its track; the tail drains follow on their own
puts "layout: routing"
foreach row $rows channel $channels {
    foreach slot [lrange [dict get $row slots] 1 end-1] {
        foreach pin {d g s} {
            if {$pin eq "d" && [dict get $slot device] in $tails} continue
            stub $slot $pin $channel
        }
    }
}

# Wire each tail drain to its source node
tail_wire $row_tails [lindex $tails 0] $channel_tails
tail_wire $row_tails [lindex $tails 1] $channel_tails

# Draw the tracks out to their pins, trunks and ring ties
set spans [dict create]
foreach row $rows channel $channels {
    set reach [dict create]
    foreach slot [lrange [dict get $row slots] 1 end-1] {
        dict for {pin rect} [dict get $slot pins] {
            set x [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
            dict lappend reach [dict get $slot nets $pin] $x
        }
    }
    dict for {net y} [dict get $channel tracks] {
        if {[dict exists $trunk_x $net]} {
            dict lappend reach $net [dict get $trunk_x $net]
        }
        if {$net in [list $bulk_n $bulk_p]} {
            dict lappend reach $net -$ring_x
            tie_track -$ring_x $y
        }
        dict lappend spans $net [track $y [dict get $reach $net]]
    }
}

# Join the channels with the trunks
set trunk_y [dict create]
dict for {net x} $trunk_x {
    dict set trunk_y $net [trunk $net $x $channels]
}

# Label every port on metal: supplies on their rings, signals on a trunk or track
puts "layout: labelling the ports"
set index 0
set half [expr {[dict get $rules stub_width] / 2.0}]
foreach port $ports {
    incr index
    if {$port eq $bulk_n} {
        lassign $p_ring x0 y0
        label_port $port $index m1 -$half $y0 $half [expr {$y0 + $ring_width}]
    } elseif {$port eq $bulk_p} {
        lassign $n_ring x0 y0 x1 y1
        label_port $port $index m1 -$half [expr {$y1 - $ring_width}] $half $y1
    } elseif {[dict exists $trunk_x $port]} {
        set x [dict get $trunk_x $port]
        set y [tcl::mathfunc::max {*}[dict get $trunk_y $port]]
        label_port $port $index m2 [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    } elseif {[dict exists $spans $port]} {
        lassign [lindex [dict get $spans $port] 0] x0 x1 y
        set x [expr {($x0 + $x1) / 2.0}]
        label_port $port $index m3 [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    } else {
        error "port $port has no metal to carry its label"
    }
}

# Write the GDS
select top cell
lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
puts [format "layout: bounding box %.2f um by %.2f um, %.1f um2" \
    [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "layout: wrote $gds_path"
quit -noprompt
