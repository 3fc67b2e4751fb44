# gmc_lowpass layout

set cell_name gmc_lowpass
set netlist_path cells/gmc_lowpass/gmc_lowpass.spice
set ota_name symdiff_ota
set ota_netlist_path cells/symdiff_ota/symdiff_ota.spice
set ota_gds_path build/gds/symdiff_ota.gds
set gds_path build/gds/gmc_lowpass.gds

# Remove the old GDS first, so that a failed run leaves none for make to find
file delete -force $gds_path

source layout/netlist.tcl
source layout/draw.tcl
source layout/trim.tcl

# Spacings and widths, in um
set rules [dict create \
    array_rows 6 \
    unit_gap 1.0 \
    plate_strap 2.0 \
    bus_width 2.0 \
    bus_gap 0.6 \
    wire_width 0.6 \
    via1_size 0.26 \
    via2_size 0.28 \
    via3_size 0.32 \
    via_pad 0.5 \
    via3_shift 0.1 \
    supply_width 1.6 \
    bias_width 0.5 \
    bias_gap 1.0 \
    finger_width 1.0 \
    finger_gap 2.0 \
    finger_pitch 12.0 \
    sheet_margin 0.6 \
    side_margin 4.0 \
    loop_gap 2.0 \
    drop_offset 10.0 \
    loop_height 2.0 \
    ring_gap 1.5 \
    ring_width 0.5 \
    contact_width 0.17 \
    contact_end 0.12 \
    trim_gap 3.0 \
    trim_row 6]

# Paint a square of one layer centred on a point
proc paint_square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw an m4 wire through a list of points, square ends so that corners close
proc wire {points} {
    global rules
    set half [expr {[dict get $rules wire_width] / 2.0}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} break
        paint_rect m4 [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# Drop a via3 onto m3 below, with its m4 pad
proc via3 {x y} {
    global rules
    paint_square m4 $x $y [expr {[dict get $rules via3_size] + 0.1}]
    paint_square via3 $x $y [dict get $rules via3_size]
}

# Stack a via3 and a via2 from m4 down to m2
proc via_m4_m2 {x y} {
    global rules
    set pad [dict get $rules via_pad]
    paint_square m3 $x $y $pad
    paint_square m2 $x $y $pad
    paint_square via2 $x $y [dict get $rules via2_size]
    via3 $x $y
}

# Stack a via1 and a via2 from m1 up to m3
proc via_m1_m3 {x y} {
    global rules
    set pad [dict get $rules via_pad]
    foreach layer {m1 m2 m3} {
        paint_square $layer $x $y $pad
    }
    paint_square via1 $x $y [dict get $rules via1_size]
    paint_square via2 $x $y [dict get $rules via2_size]
}

# Read the filter and the cell's port order
puts "layout: reading $netlist_path"
set netlist [netlist::read_block $netlist_path $cell_name]
set ports [dict get $netlist ports]
set instances [dict get $netlist instances]
set capacitors [dict get $netlist capacitors]
set devices [dict get $netlist devices]
set ota_ports [dict get [netlist::read_cell $ota_netlist_path $ota_name] ports]

# Name each instance's nets by the cell's ports
set pins [dict create]
dict for {name instance} $instances {
    if {[dict get $instance cell] ne $ota_name} {
        error "instance $name is a [dict get $instance cell], but only $ota_name is drawn"
    }
    if {[llength [dict get $instance nets]] != [llength $ota_ports]} {
        error "instance $name has [llength [dict get $instance nets]] nets, $ota_name has [llength $ota_ports] ports"
    }
    foreach port $ota_ports net [dict get $instance nets] {
        dict set pins $name $port $net
    }
}
if {[dict size $instances] != 2} {
    error "the filter has [dict size $instances] instances of $ota_name, the layout draws 2"
}
lassign [dict keys $instances] first second

# Group the capacitor units by the net of their top plate
set banks [dict create]
set unit {}
dict for {name capacitor} $capacitors {
    set size [list [dict get $capacitor model] [dict get $capacitor w] [dict get $capacitor l]]
    if {$unit eq ""} {
        set unit $size
    } elseif {$size ne $unit} {
        error "$name is $size, but the array is drawn of one unit $unit"
    }
    if {[dict get $capacitor pins c1] ne [dict get $pins $first vss]} {
        error "$name has its bottom plate on [dict get $capacitor pins c1], not on vss"
    }
    for {set copy 0} {$copy < [dict get $capacitor m]} {incr copy} {
        dict lappend banks [dict get $capacitor pins c0] $name
    }
}
lassign $unit unit_model unit_w unit_l

# Check the topology that the routing below assumes
set net_vdd [dict get $pins $first vdd]
set net_vss [dict get $pins $first vss]
set net_bias [dict get $pins $first nbias]
set net_in [dict get $pins $first inp]
set net_mid [dict get $pins $first out]
set net_out [dict get $pins $second out]
foreach {port net} [list vdd $net_vdd vss $net_vss nbias $net_bias inp $net_mid inn $net_out] {
    if {[dict get $pins $second $port] ne $net} {
        error "$second has $port on [dict get $pins $second $port], the layout expects $net"
    }
}
if {[dict get $pins $first inn] ne $net_out} {
    error "$first has inn on [dict get $pins $first inn], the layout expects $net_out"
}
if {[lsort [dict keys $banks]] ne [lsort [list $net_mid $net_out]]} {
    error "the capacitors sit on [dict keys $banks], the layout expects $net_mid and $net_out"
}
foreach net [list $net_vdd $net_vss $net_in $net_out $net_bias] {
    if {$net ni $ports} {
        error "net $net is no port of $cell_name"
    }
}

# Split the array into columns, the output's bank in the middle
# The middle node drops onto the outer columns from both cells and the output
# onto the middle ones from the gap between them, whichever bank is larger.
set rows [dict get $rules array_rows]
set total [llength [concat {*}[dict values $banks]]]
set columns [expr {$total / $rows}]
set outer_net $net_mid
set inner_net $net_out
set inner_columns [expr {[llength [dict get $banks $inner_net]] / $rows}]
if {$columns * $rows != $total || $inner_columns * $rows != [llength [dict get $banks $inner_net]] \
        || ($columns - $inner_columns) % 2 != 0 || $inner_columns == $columns} {
    error "[llength [dict get $banks $outer_net]] units on $outer_net and [llength [dict get $banks $inner_net]] on $inner_net fill no symmetric $rows-row array"
}

# Every row reads A A B B A A with the output's bank B in the middle columns, so
# both banks share the array's centroid and a gradient in x or y leaves their ratio
set side [expr {($columns - $inner_columns) / 2}]
set column_nets {}
for {set column 0} {$column < $columns} {incr column} {
    lappend column_nets [expr {$column < $side || $column >= $side + $inner_columns ? $outer_net : $inner_net}]
}
puts "layout: capacitor columns [join [lmap net $column_nets {expr {$net eq $outer_net ? "A" : "B"}}]] ($outer_net A, $inner_net B)"

# Read the cell's own layout
units internal
snap internal
puts "layout: reading $ota_gds_path"
if {![file readable $ota_gds_path]} {
    error "$ota_gds_path is missing, run make layout first"
}
gds read $ota_gds_path
if {$ota_name ni [cellname list allcells]} {
    error "$ota_gds_path holds no cell $ota_name"
}

# Find the cell's bounding box and the layer and place of each port label
load $ota_name
box values 0 0 0 0
select top cell
set ota_box [lmap value [box values] {magic::i2u $value}]
set ota_pins [dict create]
foreach port $ota_ports {
    findlabel $port
    set place [lmap value [box values] {magic::i2u $value}]
    select clear
    select area labels
    set layer [setlabel layer]
    select clear
    lassign $place x0 y0 x1 y1
    dict set ota_pins $port [dict create layer $layer box $place \
        x [expr {($x0 + $x1) / 2.0}] y [expr {($y0 + $y1) / 2.0}]]
}
foreach {port layer} {vdd metal1 vss metal1 nbias metal3} {
    if {[dict get $ota_pins $port layer] ne $layer} {
        error "$ota_name labels $port on [dict get $ota_pins $port layer], the layout expects $layer"
    }
}
foreach port {inp inn out} {
    if {[dict get $ota_pins $port layer] ne "metal2"} {
        error "$ota_name labels $port on [dict get $ota_pins $port layer], the layout expects a metal2 trunk"
    }
}

# Open the top cell
set top_cell $cell_name
cellname create $top_cell
load $top_cell
box values 0 0 0 0

# Draw the capacitor unit with the kit generator and find its plates
puts "layout: drawing the $unit_model unit, W=$unit_w L=$unit_l"
set unit_name [magic::gencell_makecell sky130::$unit_model w $unit_w l $unit_l nx 1 ny 1 m 1]
load $unit_name
select top cell
set unit_box [lmap value [box values] {magic::i2u $value}]
set plate [layer_box mimcap {*}$unit_box]
set top_plate [layer_box m4 {*}$plate]
load $top_cell
box values 0 0 0 0
lassign $unit_box ux0 uy0 ux1 uy1
lassign $top_plate px0 py0 px1 py1
set unit_width [expr {$ux1 - $ux0}]
set unit_height [expr {$uy1 - $uy0}]
set plate_x [expr {($px0 + $px1) / 2.0}]

# Lay out the rows from the top down: supplies, bias line, vss sheet, buses, array
lassign [dict get $ota_pins vss box] sx0 sy0 sx1 sy1
set supply_width [dict get $rules supply_width]
set vss_bottom [expr {$sy0 - $supply_width}]
set bias_y [expr {$vss_bottom - [dict get $rules bias_gap] - [dict get $rules bias_width] / 2.0}]
set finger_y [expr {$bias_y - [dict get $rules bias_width] / 2.0 - [dict get $rules finger_gap]}]
set sheet_top [expr {$finger_y + [dict get $rules sheet_margin]}]
set bus_top [expr {$finger_y - [dict get $rules sheet_margin]}]
set bus_width [dict get $rules bus_width]
set bus_gap [dict get $rules bus_gap]
set array_top [expr {$bus_top - $bus_width - $bus_gap}]

# Place the units column by column, each named after the next unit of its bank
puts "layout: placing $total capacitor units in $rows rows of $columns"
set gap [dict get $rules unit_gap]
set pitch_x [expr {$unit_width + $gap}]
set pitch_y [expr {$unit_height + $gap}]
set array_x1 [expr {($columns * $pitch_x - $gap) / 2.0}]
set array_x0 [expr {-$array_x1}]
set array_bottom [expr {$array_top - $rows * $pitch_y + $gap}]
set queues $banks
set column_x {}
for {set column 0} {$column < $columns} {incr column} {
    set net [lindex $column_nets $column]
    set cx [on_grid [expr {$array_x0 + $column * $pitch_x - $ux0}]]
    lappend column_x $cx
    for {set row 0} {$row < $rows} {incr row} {
        set cy [on_grid [expr {$array_top - $row * $pitch_y - $uy1}]]
        set name [lindex [dict get $queues $net] 0]
        dict set queues $net [lrange [dict get $queues $net] 1 end]
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        getcell $unit_name child 0 0
        identify $name

        # Strap each top plate to the one above it
        if {$row > 0} {
            set strap [expr {[dict get $rules plate_strap] / 2.0}]
            paint_rect m4 [expr {$cx + $plate_x - $strap}] [expr {$cy + $py1}] \
                [expr {$cx + $plate_x + $strap}] [expr {$cy + $pitch_y + $py0}]
        }
    }
}

# Join every bottom plate in one m3 sheet on vss, run up under the supply fingers
paint_rect m3 $array_x0 $array_bottom $array_x1 $sheet_top

# Place both cells above the array, the second at the right edge with room for its output loop
set ota_x [on_grid [expr {$array_x1 - [lindex $ota_box 2] - [dict get $rules side_margin]}]]
set ota_at [dict create $first -$ota_x $second $ota_x]
puts "layout: placing $first and $second at x = -$ota_x and $ota_x"
dict for {name x} $ota_at {
    box values ${x}um 0um ${x}um 0um
    getcell $ota_name child 0 0
    identify $name
}

# Find the cells' pins in filter coordinates
proc pin_at {instance port} {
    global ota_pins ota_at
    set x [expr {[dict get $ota_at $instance] + [dict get $ota_pins $port x]}]
    return [list $x [dict get $ota_pins $port y]]
}

# Land a via3 on a trunk's top track; the tracks run from the trunk to the cell's
# centre, so the via is moved that way to keep m3 past it on both sides in x
proc trunk_via {instance port} {
    global rules ota_pins
    lassign [pin_at $instance $port] x y
    set shift [dict get $rules via3_shift]
    set x [expr {[dict get $ota_pins $port x] > 0 ? $x - $shift : $x + $shift}]
    via3 $x $y
    return [list $x $y]
}

# Join the top plates of each run of columns on one net with a bus above the array
puts "layout: routing the capacitor plates"
set strap [expr {[dict get $rules plate_strap] / 2.0}]
set runs {}
set start 0
for {set column 1} {$column <= $columns} {incr column} {
    if {$column == $columns || [lindex $column_nets $column] ne [lindex $column_nets $start]} {
        lappend runs [list [lindex $column_nets $start] $start [expr {$column - 1}]]
        set start $column
    }
}
foreach run $runs {
    lassign $run net first_column last_column
    for {set column $first_column} {$column <= $last_column} {incr column} {
        set x [expr {[lindex $column_x $column] + $plate_x}]
        paint_rect m4 [expr {$x - $strap}] [expr {$array_top - ($uy1 - $py1)}] \
            [expr {$x + $strap}] $bus_top
    }
}

# Join the outer runs below the array, under the middle columns
set bus_low [expr {$array_bottom - $bus_gap}]
foreach column [lsearch -all -exact $column_nets $outer_net] {
    set x [expr {[lindex $column_x $column] + $plate_x}]
    paint_rect m4 [expr {$x - $strap}] [expr {$array_bottom + ($py0 - $uy0)}] \
        [expr {$x + $strap}] [expr {$bus_low - $bus_width}]
}
set low_x [lmap column [lsearch -all -exact $column_nets $outer_net] {expr {[lindex $column_x $column] + $plate_x}}]
paint_rect m4 [expr {[tcl::mathfunc::min {*}$low_x] - $strap}] [expr {$bus_low - $bus_width}] \
    [expr {[tcl::mathfunc::max {*}$low_x] + $strap}] $bus_low

# Set where each cell's net drops onto its bus
if {[llength $runs] != 3} {
    error "the array has [llength $runs] runs of columns, the routing joins 3"
}
set drop_offset [dict get $rules drop_offset]
set drops [list \
    [list $net_mid [expr {-$ota_x + $drop_offset}]] \
    [list $net_out 0.0] \
    [list $net_mid [expr {$ota_x - $drop_offset}]]]
set bus_y [expr {$bus_top - $bus_width / 2.0}]
set bus_spans {}
foreach run $runs drop $drops {
    lassign $run net first_column last_column
    lassign $drop drop_net drop_x
    if {$net ne $drop_net} {
        error "the bus of columns $first_column to $last_column is on $net, its drop on $drop_net"
    }
    set xs [list $drop_x [expr {[lindex $column_x $first_column] + $plate_x}] \
        [expr {[lindex $column_x $last_column] + $plate_x}]]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $strap}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $strap}]
    foreach span $bus_spans {
        if {$x0 < [lindex $span 1] + 1.0 && $x1 > [lindex $span 0] - 1.0} {
            error "the bus of $net at $x0 to $x1 comes too near another"
        }
    }
    lappend bus_spans [list $x0 $x1]
    paint_rect m4 $x0 [expr {$bus_top - $bus_width}] $x1 $bus_top
}

# Route the middle node: the first cell's output and the second cell's input, down to their buses
puts "layout: routing the cells"
lassign [trunk_via $first out] x y
wire [list $x $y [lindex $drops 0 1] $y [lindex $drops 0 1] $bus_y]
lassign [trunk_via $second inp] x y
wire [list $x $y [lindex $drops 2 1] $y [lindex $drops 2 1] $bus_y]

# Route the output: the second cell's pins loop over its top to the gap between the cells
lassign [dict get $ota_pins vdd box] tx0 ty0 tx1 ty1
set loop_y [expr {$ty0 + $supply_width + [dict get $rules loop_height]}]
set loop_x [expr {$ota_x + [lindex $ota_box 2] + [dict get $rules loop_gap]}]
lassign [trunk_via $second out] x y
wire [list $x $y $loop_x $y]
lassign [trunk_via $second inn] x y
wire [list $x $y $loop_x $y $loop_x $loop_y 0.0 $loop_y 0.0 $bus_y]
lassign [trunk_via $first inn] x y
wire [list $x $y 0.0 $y]

# Run the input out to the left edge
lassign [trunk_via $first inp] x in_y
wire [list $x $in_y $array_x0 $in_y]

# Drop each cell's bias track to one m2 line below the cells
set bias_half [expr {[dict get $rules bias_width] / 2.0}]
dict for {name x} $ota_at {
    lassign [pin_at $name nbias] px py
    via3 $px $py
    wire [list $px $py $px $bias_y]
    via_m4_m2 $px $bias_y
}
paint_rect m2 $array_x0 [expr {$bias_y - $bias_half}] \
    [expr {$ota_x + [dict get $ota_pins nbias x] + $bias_half}] [expr {$bias_y + $bias_half}]

# Draw the trim array below the capacitors, and run its nbias spine up to the bias line
puts "layout: drawing the trim array"
set trim_top [expr {$bus_low - $bus_width - [dict get $rules trim_gap]}]
set spine_x [on_grid [expr {$array_x0 - 1.0}]]
set trim_array [trim::draw $devices [expr {$array_x0 + 1.0}] $trim_top $spine_x [dict get $rules trim_row] 0.0]
trim::wire m2 [list $spine_x [dict get $trim_array spine_top] $spine_x $bias_y $array_x0 $bias_y]
puts [format "layout: trim array of %d rows from x = %.2f to %.2f and y = %.2f down to %.2f um, trim lines at x = %s, vss spine at x = %.2f" \
    [dict get $trim_array rows] [dict get $trim_array left] [dict get $trim_array right] \
    $trim_top [dict get $trim_array bottom] [join [lmap {bit point} [dict get $trim_array trims] {format %.2f [lindex $point 0]}] {, }] \
    [dict get $trim_array vss_x]]

# Join both rings on m1 bars, and drop m1 fingers from the vss bar onto the sheet
puts "layout: routing the supplies"
paint_rect m1 $array_x0 $ty0 $array_x1 [expr {$ty0 + $supply_width}]
paint_rect m1 $array_x0 $vss_bottom $array_x1 $sy1
set finger_half [expr {[dict get $rules finger_width] / 2.0}]
set finger_pitch [dict get $rules finger_pitch]
set fingers [expr {int(($array_x1 - $array_x0 - 2 * $finger_half) / $finger_pitch)}]
set finger_start [expr {-$fingers * $finger_pitch / 2.0}]
for {set finger 0} {$finger <= $fingers} {incr finger} {
    set x [expr {$finger_start + $finger * $finger_pitch}]
    paint_rect m1 [expr {$x - $finger_half}] [expr {$finger_y - $finger_half}] \
        [expr {$x + $finger_half}] $vss_bottom
    via_m1_m3 $x $finger_y
}

# Close a p+ tap ring on vss around the whole block, and tie it to the vss bar
puts "layout: drawing the block's guard ring"
select top cell
lassign [lmap value [box values] {magic::i2u $value}] bx0 by0 bx1 by1
set gap [dict get $rules ring_gap]
set width [dict get $rules ring_width]
set ix0 [expr {$bx0 - $gap}]
set iy0 [expr {$by0 - $gap}]
set ix1 [expr {$bx1 + $gap}]
set iy1 [expr {$by1 + $gap}]
tap_strip psd psc [expr {$ix0 - $width}] [expr {$iy0 - $width}] [expr {$ix1 + $width}] $iy0
tap_strip psd psc [expr {$ix0 - $width}] $iy1 [expr {$ix1 + $width}] [expr {$iy1 + $width}]
tap_strip psd psc [expr {$ix0 - $width}] $iy0 $ix0 $iy1
tap_strip psd psc $ix1 $iy0 [expr {$ix1 + $width}] $iy1
paint_rect m1 $ix0 $vss_bottom $array_x0 $sy1

# Join the trim array's vss spine to the ring below it
set vss_x [dict get $trim_array vss_x]
set trim_bottom [dict get $trim_array vss_bottom]
trim::via via1 $vss_x $trim_bottom
paint_rect m1 [expr {$vss_x - 0.15}] [expr {$iy0 - $width / 2.0}] [expr {$vss_x + 0.15}] $trim_bottom

# Label every port on metal, in the netlist's order
puts "layout: labelling the ports"
set half [expr {[dict get $rules wire_width] / 2.0}]
set places [dict create \
    $net_vdd [list m1 $array_x0 $ty0 [expr {$array_x0 + $supply_width}] [expr {$ty0 + $supply_width}]] \
    $net_vss [list m1 $array_x0 $vss_bottom [expr {$array_x0 + $supply_width}] $sy1] \
    $net_in [list m4 $array_x0 [expr {$in_y - $half}] [expr {$array_x0 + 2 * $half}] [expr {$in_y + $half}]] \
    $net_out [list m4 -$half [expr {$loop_y - $half}] $half [expr {$loop_y + $half}]] \
    $net_bias [list m2 $array_x0 [expr {$bias_y - $bias_half}] [expr {$array_x0 + 2 * $bias_half}] \
        [expr {$bias_y + $bias_half}]]]
dict for {bit point} [dict get $trim_array trims] {
    lassign $point x y
    dict set places trim$bit [list m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.3}]]
}
set index 0
foreach port $ports {
    incr index
    if {![dict exists $places $port]} {
        error "port $port has no metal to carry its label"
    }
    label_port $port $index {*}[dict get $places $port]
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
