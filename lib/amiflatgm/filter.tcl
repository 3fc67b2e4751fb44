# Second-order gm-C low-pass

namespace eval ::amiflatgm::filter {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cell gmc_lowpass
    variable ports {vdd vss vin vout nbias}

    # The trim array's switches, in um
    variable switch {w 1 l 0.15}

    # Largest side of a MiM unit, and the grid its side is drawn on, in um
    variable largest 30.0
    variable grid 0.01

    # Corners of the filter's specification: process, temperature and capacitor corner
    variable corners {
        tt {tt 27 nom}
        ss_cold {ss -20 nom}
        ss_hot {ss 85 nom}
        ff_cold {ff -20 nom}
        ff_hot {ff 85 nom}
        ss_cold_caphigh {ss -20 high}
        ff_hot_caplow {ff 85 low}
    }

    # The bias is proportional to absolute temperature and equals Ib/2 at this one
    variable reference_temp 27.0

    # The trim array: no step over this share of Ib, bits tried, the fixed
    # units tried, the grid of its reference current (A), the share of the
    # cutoff that the extracted wiring takes off at most, and the margin kept
    # on either end of the range for the spread of the array's own weights
    variable step_limit 0.04
    variable bit_counts {3 4 5}
    variable most_fixed 12
    variable reference_grid 0.5e-9
    variable wiring 0.051
    variable trim_margin 0.03
}

# Area capacitance (F/um2) and width shrink (um) of the MiM model at a capacitor corner
proc ::amiflatgm::filter::mim {kit corner} {
    set library [::amiflatgm::fit::library $kit]
    if {$corner ni {nom high low}} {
        return -code error "capacitor corner must be nom, high or low, got \"$corner\""
    }
    set path [file join [file dirname $library] continuous parameters_cap_$corner.spice]
    if {![file readable $path]} {
        return -code error "kit \"$kit\" has no MiM parameters in $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Each corner is written as {nominal+corner_factor*shift}, with corner_factor = 1 in every
    # section; the area capacitance is in F/um2 and the shrink in m
    set result [dict create]
    foreach {name key scale} {sw_cap_mim_ca ca 1.0 sw_cap_mim_dw dw 1e6} {
        set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*\\{($number)\\+corner_factor\\*($number)\\}" $text -> base shift]} {
            return -code error "$path gives no $name"
        }
        dict set result $key [expr {($base + $shift) * $scale}]
    }
    if {[dict get $result ca] <= 0} {
        return -code error "$path gives a MiM capacitance of [dict get $result ca] F/um2"
    }
    return $result
}

# Capacitance in farads of one square unit of a side in um
proc ::amiflatgm::filter::unit_capacitance {model side} {
    set drawn [expr {$side + [dict get $model dw]}]
    return [expr {[dict get $model ca] * $drawn * $drawn}]
}

# Side in um of a square unit of a capacitance, on the drawing grid
proc ::amiflatgm::filter::unit_side {model capacitance} {
    variable grid
    set side [expr {sqrt($capacitance / [dict get $model ca]) - [dict get $model dw]}]
    set steps [expr {round(1.0 / $grid)}]
    return [expr {double(round($side * $steps)) / $steps}]
}

# Zero-input Gm in siemens of the cell from its parameter file
proc ::amiflatgm::filter::cell_gm {parameters process temp} {
    variable reference_temp
    if {![dict exists $parameters gm0_ns $process]} {
        return -code error "the cell's parameter file holds no Gm0 for process $process"
    }
    set matches {}
    foreach {key value} [dict get $parameters gm0_ns $process] {
        if {[string is double -strict $key] && $key == $temp} {
            lappend matches $value
        }
    }
    if {[llength $matches] != 1} {
        return -code error "the cell's parameter file holds [llength $matches] Gm0 values for $process at $temp C"
    }
    set value [lindex $matches 0]
    if {![string is double -strict $value] || $value <= 0} {
        return -code error "the cell's Gm0 for $process at $temp C is not a positive number: \"$value\""
    }

    # The filter's bias follows absolute temperature, while the cell's prediction holds Ib
    set ptat [expr {($temp + 273.15) / ($reference_temp + 273.15)}]
    return [expr {1e-9 * $value * $ptat}]
}

# Size the low-pass
#
# The options are a dict of parameters (the cell's parameter file), f0 (Hz),
# q, max_units, kit and, if another than the committed one, point (the
# operating-point table that the trim array is sized from).
proc ::amiflatgm::filter::size {options} {
    variable root
    variable largest
    variable corners
    variable reference_temp
    set point [file join $root benches fit point.tsv]
    dict with options {}
    foreach name {f0 q} {
        set value [set $name]
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "$name must be a positive number, got \"$value\""
        }
    }
    if {![string is integer -strict $max_units] || $max_units < 3} {
        return -code error "the unit limit must be a whole number of at least 3, got \"$max_units\""
    }
    set cell [::amiflatgm::views::read_parameters $parameters]
    set gm [cell_gm $cell tt $reference_temp]
    set model [mim $kit nom]

    # Ideal capacitors for f0 = Gm / (2 pi sqrt(C1 C2)) and Q = sqrt(C2 / C1)
    set c1 [expr {$gm / (2.0 * acos(-1) * $f0 * $q)}]
    set c2 [expr {$q * $q * $c1}]

    # Fewest identical units that reach the capacitance with a side of at most the largest
    set found ""
    for {set n2 1} {$n2 + 1 <= $max_units} {incr n2} {
        set n1 [expr {max(1, round($n2 / ($q * $q)))}]
        if {$n1 + $n2 > $max_units} {
            break
        }
        set wanted [expr {$gm / (2.0 * acos(-1) * $f0 * sqrt($n1 * $n2))}]
        set side [unit_side $model $wanted]
        if {$side <= $largest + 1e-9} {
            set found [dict create n1 $n1 n2 $n2 side $side]
            break
        }
    }
    if {$found eq ""} {
        set needed [expr {int(ceil(($c1 + $c2) / [unit_capacitance $model $largest]))}]
        return -code error [format "C1 = %.4g pF and C2 = %.4g pF need about %d units of %g um, more than the %d allowed" \
            [expr {1e12 * $c1}] [expr {1e12 * $c2}] $needed $largest $max_units]
    }
    dict with found {}
    if {$side <= 0} {
        return -code error "a unit of [format %.4g $wanted] F has no positive side"
    }

    # Realised response and its error from the rounding
    set unit [unit_capacitance $model $side]
    set realised [expr {$gm / (2.0 * acos(-1) * $unit * sqrt($n1 * $n2))}]
    set quality [expr {sqrt(double($n2) / $n1)}]

    # Predicted cutoff at every corner of the filter's specification
    set predictions [dict create]
    dict for {corner setting} $corners {
        lassign $setting process temp capacitor
        set corner_gm [cell_gm $cell $process $temp]
        set corner_unit [unit_capacitance [mim $kit $capacitor] $side]
        set corner_f0 [expr {$corner_gm / (2.0 * acos(-1) * $corner_unit * sqrt($n1 * $n2))}]
        dict set predictions $corner [dict create gm $corner_gm unit $corner_unit f0 $corner_f0 \
            trim [expr {$f0 / $corner_f0}]]
    }

    # The trim array covers the predicted spread, what the extracted wiring
    # takes off the cutoff, and a margin on either end for its own weights
    variable wiring
    variable trim_margin
    set trims [trim_range $predictions]
    set low [expr {[lindex [dict get $trims least] 1] * (1.0 - $trim_margin)}]
    set high [expr {[lindex [dict get $trims greatest] 1] / (1.0 - $wiring) * (1.0 + $trim_margin)}]
    if {![dict exists $cell ib_a]} {
        return -code error "the cell's parameter file gives no ib_a"
    }
    set typical [::amiflatgm::point::lookup [::amiflatgm::point::read_table $point] tt $reference_temp]
    set array [trim_array $low $high $typical [dict get $cell ib_a]]
    dict set array unit [::amiflatgm::point::trim_unit]
    dict set array covers [list $low $high]
    dict set array nominal [code_for $array 1.0]

    # The code of each corner is found at 27 C, at its process and capacitor corner
    dict for {corner setting} $corners {
        lassign $setting process temp capacitor
        set found_gm [cell_gm $cell $process $reference_temp]
        set found_unit [unit_capacitance [mim $kit $capacitor] $side]
        set found_f0 [expr {$found_gm / (2.0 * acos(-1) * $found_unit * sqrt($n1 * $n2))}]
        set code [code_for $array [expr {$f0 / $found_f0}]]
        dict set predictions $corner code [dict get $code code]
        dict set predictions $corner trimmed [expr {[dict get $predictions $corner f0] * [dict get $code factor]}]
    }

    return [dict merge $options [dict create gm $gm c1 $c1 c2 $c2 n1 $n1 n2 $n2 side $side unit $unit \
        model $model realised $realised quality $quality \
        f0_error [expr {($realised - $f0) / $f0}] q_error [expr {($quality - $q) / $q}] \
        predictions $predictions trims $trims trim $array]]
}

# Ports of the filter: the cell's and a trim pin a bit
proc ::amiflatgm::filter::ports_of {sizing} {
    variable ports
    set result $ports
    for {set k 0} {$k < [dict get $sizing trim bits]} {incr k} {
        lappend result trim$k
    }
    return $result
}

# Devices of the trim array, each {name drain gate source w l count}
#
# The fixed units sit in one line of parallel units; each bit is its stack
# of units in series from nbias down to its switch, the most significant a
# single unit.
proc ::amiflatgm::filter::trim_devices {sizing} {
    variable switch
    set array [dict get $sizing trim]
    set w [dict get $array unit w]
    set l [dict get $array unit l]
    set result [list [list XMF nbias nbias vss $w $l [dict get $array fixed]]]
    set bits [dict get $array bits]
    for {set k 0} {$k < $bits} {incr k} {
        set stack [expr {1 << ($bits - 1 - $k)}]
        set top nbias
        for {set j 1} {$j <= $stack} {incr j} {
            lappend result [list XMB${k}_$j $top nbias b${k}_$j $w $l 1]
            set top b${k}_$j
        }
        lappend result [list XMS$k $top trim$k vss [dict get $switch w] [dict get $switch l] 1]
    }
    return $result
}

# Current weights of the trim array's branches, in units of one unit's current
#
# The array holds fixed units in parallel and one switched branch a bit;
# bit k of n is a series stack of 2^(n-1-k) units, so the most significant
# bit is one unit. The weights are the point table's stacks at one
# operating point. The result holds fixed and bits, least significant
# first.
proc ::amiflatgm::filter::branch_weights {point bits fixed} {
    set weights {}
    for {set k 0} {$k < $bits} {incr k} {
        set stack [expr {1 << ($bits - 1 - $k)}]
        if {$stack == 1} {
            lappend weights 1.0
        } elseif {[dict exists $point stack_$stack]} {
            lappend weights [dict get $point stack_$stack]
        } else {
            return -code error "the operating point gives no weight for a stack of $stack units"
        }
    }
    return [dict create fixed $fixed bits $weights]
}

# Array width in units at a code
proc ::amiflatgm::filter::array_width {weights code} {
    set width [expr {double([dict get $weights fixed])}]
    set k 0
    foreach weight [dict get $weights bits] {
        if {($code >> $k) & 1} {
            set width [expr {$width + $weight}]
        }
        incr k
    }
    return $width
}

# Greatest step between neighbouring widths of the array, as a difference of 1/width
proc ::amiflatgm::filter::widest_gap {weights} {
    set count [expr {1 << [llength [dict get $weights bits]]}]
    set widths [lsort -real [lmap code [lsearch -all [lrepeat $count x] x] {array_width $weights $code}]]
    set gap 0.0
    foreach low [lrange $widths 0 end-1] high [lrange $widths 1 end] {
        set gap [expr {max($gap, 1.0 / $low - 1.0 / $high)}]
    }
    return $gap
}

# Size the trim array
#
# The tails carry Iref (tail over unit) / width(code), so the bias factor
# against Ib/2 is a / width with a = Iref / (Ib/2) (tail over unit). The
# factor must reach high at code 0 and low at the full code, and no step
# may exceed the step limit of Ib. The least units win, then the least
# reference current, which sits on its grid nearest the middle of what is
# allowed. low and high are bias factors; point is an operating-point row.
# The result holds bits, fixed, weights, reference (A), factor a, units and
# the realised range and greatest step.
proc ::amiflatgm::filter::trim_array {low high point ib} {
    variable step_limit
    variable bit_counts
    variable most_fixed
    variable reference_grid
    if {!($low > 0 && $high > $low)} {
        return -code error "the trim range must run from a positive low to a higher high, got $low to $high"
    }
    set tail_over_unit [expr {[dict get $point tail_ratio] / [dict get $point unit_ratio]}]
    set best ""
    foreach bits $bit_counts {
        for {set fixed 1} {$fixed <= $most_fixed} {incr fixed} {
            set weights [branch_weights $point $bits $fixed]
            set full [expr {(1 << $bits) - 1}]
            set least_a [expr {$high * $fixed}]
            set most_a [expr {min($low * [array_width $weights $full], $step_limit / [widest_gap $weights])}]
            if {$least_a > $most_a} {
                continue
            }

            # Reference current on its grid nearest the middle of the allowed span
            set scale [expr {$ib / 2.0 / $tail_over_unit}]
            set reference [expr {$reference_grid * round(($least_a + $most_a) / 2.0 * $scale / $reference_grid)}]
            set a [expr {$reference / $scale}]
            if {$a < $least_a || $a > $most_a} {
                continue
            }
            set units [expr {$fixed + $full}]
            if {$best eq "" || $units < [dict get $best units]
                    || ($units == [dict get $best units] && $reference < [dict get $best reference])} {
                set best [dict create bits $bits fixed $fixed weights $weights reference $reference a $a \
                    units $units tail_over_unit $tail_over_unit \
                    range [list [expr {$a / [array_width $weights $full]}] [expr {$a / $fixed}]] \
                    step [expr {$a * [widest_gap $weights]}]]
            }
        }
    }
    if {$best eq ""} {
        return -code error [format "no array of %s bits and at most %d fixed units covers the bias factors %.4f to %.4f in steps of %g of Ib" \
            [join $bit_counts {, }] $most_fixed $low $high $step_limit]
    }
    return $best
}

# Code whose bias factor lies nearest a wanted one, the lower code winning a tie
proc ::amiflatgm::filter::code_for {array wanted} {
    set count [expr {1 << [dict get $array bits]}]
    set best ""
    for {set code 0} {$code < $count} {incr code} {
        set factor [expr {[dict get $array a] / [array_width [dict get $array weights] $code]}]
        set error [expr {abs($factor - $wanted)}]
        if {$best eq "" || $error < [lindex $best 1] - 1e-12} {
            set best [list $code $error $factor]
        }
    }
    return [dict create code [lindex $best 0] factor [lindex $best 2]]
}

# Least and greatest bias trim over the corners, the first listed winning a tie
proc ::amiflatgm::filter::trim_range {predictions} {
    set least ""
    set greatest ""
    dict for {corner row} $predictions {
        set trim [dict get $row trim]
        if {$least eq "" || $trim < [lindex $least 1]} {
            set least [list $corner $trim]
        }
        if {$greatest eq "" || $trim > [lindex $greatest 1]} {
            set greatest [list $corner $trim]
        }
    }
    if {$least eq ""} {
        return -code error "no corner to take the trim range over"
    }
    return [dict create least $least greatest $greatest]
}

# Filter netlist, with both cells as instances and every capacitor unit on its own line
proc ::amiflatgm::filter::netlist {sizing command} {
    variable cell
    set side [format %g [dict get $sizing side]]
    set lines [list "* generated by $command, do not edit" \
        "* $cell second-order gm-C low-pass" "" \
        ".subckt $cell [join [ports_of $sizing]]" "" \
        "* integrators" \
        "x1 vdd vss vin vout n1 nbias symdiff_ota" \
        "x2 vdd vss n1 vout vout nbias symdiff_ota" ""]
    foreach {name node count} [list C1 n1 [dict get $sizing n1] C2 vout [dict get $sizing n2]] {
        lappend lines "* $name, $count units of $side um by $side um, bottom plates on vss"
        for {set k 1} {$k <= $count} {incr k} {
            lappend lines "X${name}_$k $node vss sky130_fd_pr__cap_mim_m3_1 W=$side L=$side MF=1 m=1"
        }
        lappend lines ""
    }
    set array [dict get $sizing trim]
    lappend lines [format "* trim array on nbias, units of W=%g L=%g: %d fixed in parallel and %d bits of series stacks" \
        [dict get $array unit w] [dict get $array unit l] [dict get $array fixed] [dict get $array bits]]
    set bit ""
    foreach device [trim_devices $sizing] {
        lassign $device name drain gate source w l count
        if {[regexp {^XMB(\d+)_1$} $name -> k]} {
            lappend lines "* bit $k, [expr {1 << ([dict get $array bits] - 1 - $k)}] in series, switched by trim$k"
        }
        lappend lines "$name $drain $gate $source vss sky130_fd_pr__nfet_01v8 L=[format %g $l] W=[format %g $w] nf=1 mult=$count m=$count"
    }
    lappend lines "" ".ends"
    return "[join $lines \n]\n"
}

proc ::amiflatgm::filter::symbol {sizing command} {
    set trims ""
    for {set k 0} {$k < [dict get $sizing trim bits]} {incr k} {
        set x [expr {10 + 10 * $k}]
        append trims "L 4 $x 40 $x 60 {}\nB 5 [expr {$x - 2.5}] 57.5 [expr {$x + 2.5}] 62.5 {name=trim$k dir=in}\n"
        append trims "T {t$k} [expr {$x - 6}] 28 0 0 0.1 0.1 {}\n"
    }
    return "[::amiflatgm::views::symbol_head $command]P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
L 4 -40 40 -40 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vin dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=vout dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=nbias dir=in}
T {@symname} -45 -30 0 0 0.2 0.2 {}
T {@name} 20 -60 0 0 0.2 0.2 {}
T {vdd} 4 -78 0 0 0.15 0.15 {}
T {vss} 4 64 0 0 0.15 0.15 {}
T {nbias} -36 64 0 0 0.15 0.15 {}
T {vin} -56 -14 0 0 0.15 0.15 {}
T {vout} 36 -14 0 0 0.15 0.15 {}
$trims"
}

# xschem schematic of the two cells and the capacitor units
proc ::amiflatgm::filter::schematic {sizing command} {
    set side [format %g [dict get $sizing side]]
    set parts {}
    set label 0

    # Two integrators, each pin on a labelled stub
    foreach {name x inp inn out} {x1 0 vin vout n1 x2 400 n1 vout vout} {
        foreach {px py flip net} [list \
                [expr {$x - 80}] -30 0 $inp [expr {$x - 80}] 30 0 $inn [expr {$x + 80}] 0 1 $out \
                $x -80 0 vdd $x 80 0 vss [expr {$x - 40}] 80 0 nbias] {
            incr label
            lappend parts "C {devices/lab_pin.sym} $px $py 0 $flip {name=p$label sig_type=std_logic lab=$net}"
        }
        lappend parts "C {symdiff_ota/symdiff_ota.sym} $x 0 0 0 {name=$name}"
    }

    # Capacitor units in rows, top plate on the signal
    set y 240
    foreach {name node count} [list C1 n1 [dict get $sizing n1] C2 vout [dict get $sizing n2]] {
        for {set k 1} {$k <= $count} {incr k} {
            set x [expr {-200 + 60 * (($k - 1) % 16)}]
            set row_y [expr {$y + 120 * (($k - 1) / 16)}]
            incr label
            lappend parts "C {devices/lab_pin.sym} $x [expr {$row_y - 30}] 0 0 {name=p$label sig_type=std_logic lab=$node}"
            incr label
            lappend parts "C {devices/lab_pin.sym} $x [expr {$row_y + 30}] 0 0 {name=p$label sig_type=std_logic lab=vss}"
            lappend parts "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $row_y 0 0 {name=${name}_$k
model=cap_mim_m3_1
W=$side
L=$side
MF=1
spiceprefix=X
}"
        }
        set y [expr {$y + 120 * (($count + 15) / 16) + 60}]
    }

    # The trim array, a column a branch, fixed units first
    set array [dict get $sizing trim]
    set wires {}
    set column -1
    set row 0
    foreach device [trim_devices $sizing] {
        lassign $device name drain gate source w l count
        if {$name eq "XMF" || [string match XMB*_1 $name]} {
            incr column
            set row 0
        }
        set x [expr {800 + 200 * $column}]
        set y [expr {-400 + 160 * $row}]
        lassign [::amiflatgm::views::device_lines $name nfet_01v8 $w $l $count $x $y $drain $gate $source vss label] \
            device_wires device_parts
        lappend wires {*}$device_wires
        lappend parts {*}$device_parts
        incr row
    }

    set texts [list "T {integrators} -80 -140 0 0 0.3 0.3 {}" \
        "T {C1 on n1 and C2 on vout, units of $side um by $side um} -200 160 0 0 0.3 0.3 {}" \
        [format "T {trim array on nbias, units of W=%g L=%g} 780 -520 0 0 0.3 0.3 {}" \
            [dict get $array unit w] [dict get $array unit l]]]
    set pins [list \
        "C {devices/iopin.sym} -360 -100 0 0 {name=p900 lab=vdd}" \
        "C {devices/iopin.sym} -360 -60 0 0 {name=p901 lab=vss}" \
        "C {devices/ipin.sym} -360 -20 0 0 {name=p902 lab=vin}" \
        "C {devices/opin.sym} -360 20 0 0 {name=p903 lab=vout}" \
        "C {devices/ipin.sym} -360 60 0 0 {name=p904 lab=nbias}"]
    for {set k 0} {$k < [dict get $array bits]} {incr k} {
        lappend pins "C {devices/ipin.sym} -360 [expr {100 + 40 * $k}] 0 0 {name=p[expr {905 + $k}] lab=trim$k}"
    }
    set lines [list "v {xschem version=3.4.7 file_version=1.2 generated by $command, do not edit}" \
        "G {}" "K {}" "V {}" "S {}" "E {}"]
    return "[join [concat $lines $texts $wires $parts $pins] \n]\n"
}

# Parameter file, a Tcl dict
proc ::amiflatgm::filter::parameters {sizing command} {
    variable cell
    set lines [list "# generated by $command, do not edit" \
        "# The cutoff follows the cell's predicted Gm0 with a bias proportional to absolute temperature." \
        "cell $cell" \
        [format "gm_ns %.4f" [expr {1e9 * [dict get $sizing gm]}]] \
        [format "f0_target_hz %g" [dict get $sizing f0]] \
        [format "q_target %g" [dict get $sizing q]] \
        [format "c1_pf %.4f" [expr {1e12 * [dict get $sizing c1]}]] \
        [format "c2_pf %.4f" [expr {1e12 * [dict get $sizing c2]}]] \
        [format "units {c1 %d c2 %d}" [dict get $sizing n1] [dict get $sizing n2]] \
        [format "unit_um {w %g l %g}" [dict get $sizing side] [dict get $sizing side]] \
        [format "unit_pf %.5f" [expr {1e12 * [dict get $sizing unit]}]] \
        [format "mim {ca_ff_um2 %.4f dw_um %.4f}" [expr {1e15 * [dict get $sizing model ca]}] [dict get $sizing model dw]] \
        [format "f0_hz {realised %.3f error_pct %.4f}" [dict get $sizing realised] [expr {100.0 * [dict get $sizing f0_error]}]] \
        [format "q {realised %.5f error_pct %.4f}" [dict get $sizing quality] [expr {100.0 * [dict get $sizing q_error]}]] \
        [format "trim_range {least %.4f at %s greatest %.4f at %s}" \
            [lindex [dict get $sizing trims least] 1] [lindex [dict get $sizing trims least] 0] \
            [lindex [dict get $sizing trims greatest] 1] [lindex [dict get $sizing trims greatest] 0]] \
        "predicted \{"]
    dict for {corner row} [dict get $sizing predictions] {
        lappend lines [format "    %s {gm_ns %.3f unit_pf %.5f f0_hz %.2f trim %.4f code %d trimmed_hz %.2f}" $corner \
            [expr {1e9 * [dict get $row gm]}] [expr {1e12 * [dict get $row unit]}] [dict get $row f0] [dict get $row trim] \
            [dict get $row code] [dict get $row trimmed]]
    }
    lappend lines "\}"
    set array [dict get $sizing trim]
    lappend lines "# The trim array sets the tails' current to reference (tail over unit) / width(code), with bit k of the code a stack of 2^(bits-1-k) units." \
        "trim \{" \
        [format "    unit_um {w %g l %g}" [dict get $array unit w] [dict get $array unit l]] \
        [format "    fixed %d" [dict get $array fixed]] \
        [format "    bits %d" [dict get $array bits]] \
        [format "    weights {%s}" [join [lmap weight [dict get $array weights bits] {format %.5f $weight}]]] \
        [format "    reference_na %.1f" [expr {1e9 * [dict get $array reference]}]] \
        [format "    tail_over_unit %.5f" [dict get $array tail_over_unit]] \
        [format "    covers {%.4f %.4f}" {*}[dict get $array covers]] \
        [format "    range {%.4f %.4f}" {*}[dict get $array range]] \
        [format "    step_pct %.3f" [expr {100.0 * [dict get $array step]}]] \
        [format "    nominal {code %d factor %.5f}" [dict get $array nominal code] [dict get $array nominal factor]] \
        "\}"
    return "[join $lines \n]\n"
}

# Write every view into a folder
proc ::amiflatgm::filter::write {sizing command folder} {
    variable cell
    return [::amiflatgm::views::save $folder $cell [list \
        sym [symbol $sizing $command] \
        sch [schematic $sizing $command] \
        spice [netlist $sizing $command] \
        params [parameters $sizing $command]]]
}
