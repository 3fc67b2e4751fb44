# Drawing procedures shared by the layout scripts

# Round a coordinate to the 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint one rectangle given in um, corners in any order
proc paint_rect {layer x0 y0 x1 y1} {
    box values [on_grid [expr {min($x0, $x1)}]]um [on_grid [expr {min($y0, $y1)}]]um \
        [on_grid [expr {max($x0, $x1)}]]um [on_grid [expr {max($y0, $y1)}]]um
    paint $layer
}

# Return the bounding box of one layer inside an area of the edit cell
proc layer_box {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    select clear
    select area $layer
    set found [lmap value [select bbox] {magic::i2u $value}]
    select clear
    if {[llength $found] != 4 || [lindex $found 0] >= [lindex $found 2]} {
        error "no $layer found in $x0 $y0 $x1 $y1"
    }
    return $found
}

# Paint a tap strip with its contacts, li and m1
#
# The caller's rules give contact_width and contact_end.
proc tap_strip {tap contact x0 y0 x1 y1} {
    global rules
    foreach layer [list $tap li m1] {
        paint_rect $layer $x0 $y0 $x1 $y1
    }

    # Keep the contacts short of the strip ends, along its length
    set cut [dict get $rules contact_width]
    set end [dict get $rules contact_end]
    if {$x1 - $x0 > $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2.0}]
        set strip [list [expr {$x0 + $end}] [expr {$middle - $cut / 2.0}] \
            [expr {$x1 - $end}] [expr {$middle + $cut / 2.0}]]
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        set strip [list [expr {$middle - $cut / 2.0}] [expr {$y0 + $end}] \
            [expr {$middle + $cut / 2.0}] [expr {$y1 - $end}]]
    }
    paint_rect $contact {*}$strip
    paint_rect mcon {*}$strip
}

# Label a port on metal
proc label_port {name index layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    port make $index
}
