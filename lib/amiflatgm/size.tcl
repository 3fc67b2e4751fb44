# Sizing of the symmetric-diffusor cell

namespace eval ::amiflatgm::size {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Candidate widths in um; the lengths are those of the output conductance table
    variable widths {0.5 1 1.5 2 3 4 5 6 8}

    # Weak inversion holds below this inversion coefficient
    variable weak_inversion 0.1

    # Margin in dB of the gain estimate over the gain asked for
    variable gain_margin 3.0

    # The tails mirror the shared bias reference one to one, so they take its size.
    variable tail {w 1 l 8}

    # A tail stays saturated with this many Ut across it
    variable saturation 4.0

    # Footprint of a kit device drawn by Magic's generator with one finger,
    # beyond W and L, in um (nfet W = 2 um, L = 4 um gives 4.58 um by 2.57 um).
    variable extent {nmos {x 0.58 y 0.57} pmos {x 0.94 y 0.81}}

    # Floorplan of layout/symdiff_ota.tcl: the gap between devices in a row, and
    # the side and row overheads, taken from its build of the 2:1 cell with
    # W = 2 um, L = 4 um units (44.78 um by 31.24 um).
    variable device_gap 0.6
    variable side 3.61
    variable rows_overhead 21.72
}

# Read the kit's VT mismatch coefficients, in V um
proc ::amiflatgm::size::mismatch {kit} {
    set library [::amiflatgm::fit::library $kit]
    set path [file join [file dirname $library] continuous models_global.spice]
    if {![file readable $path]} {
        return -code error "kit \"$kit\" has no mismatch coefficients in $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach device {nfet_01v8 pfet_01v8} {
        set name sw_mm_vth0_sky130_fd_pr__$device
        if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)\\s*(;|$)" $text -> value]
                || ![string is double -strict $value] || $value <= 0} {
            return -code error "$path gives no VT mismatch coefficient $name"
        }
        dict set result $device $value
    }
    return $result
}

# Ratio p:q of whole units nearest to m, with p + q at most limit
#
# With even set, p and q must both be even, because the layout splits each
# input and each diffusor over two rows so that both pairs share one
# centroid. Ties go to the fewer units.
proc ::amiflatgm::size::ratio {m limit {even 0}} {
    if {![string is double -strict $m] || $m <= 0} {
        return -code error "ratio must be a positive number, got \"$m\""
    }
    if {![string is integer -strict $limit] || $limit < 2} {
        return -code error "unit limit must be a whole number of at least 2, got \"$limit\""
    }
    set best ""
    for {set q 1} {$q < $limit} {incr q} {
        if {$even && $q % 2} {
            continue
        }
        set step [expr {$even ? 2 : 1}]
        foreach p [list [expr {$step * int(floor($m * $q / $step))}] [expr {$step * int(ceil($m * $q / $step))}]] {
            if {$p < 1 || $p + $q > $limit} {
                continue
            }
            set miss [expr {abs(double($p) / $q - $m) / $m}]
            if {$best eq "" || $miss < [dict get $best miss] - 1e-12
                    || (abs($miss - [dict get $best miss]) <= 1e-12 && $p + $q < [dict get $best p] + [dict get $best q])} {
                set best [dict create p $p q $q miss $miss]
            }
        }
    }
    if {$best eq ""} {
        return -code error "no ratio of whole units fits a limit of $limit units[expr {$even ? { with an even p and q} : {}}]"
    }
    dict set best m [expr {double([dict get $best p]) / [dict get $best q]}]
    return $best
}

# Ratio p:q of whole units as drawn, with its miss against the flat ratio m, as ratio gives it
proc ::amiflatgm::size::whole {p q flat} {
    set m [expr {double($p) / $q}]
    return [dict create p $p q $q miss [expr {abs($m - $flat) / $flat}] m $m]
}

# Normalised second derivative G''(0)/G(0), in x = kappa VDM / Ut
#
# Central differences at two steps are combined (Richardson), so the error
# falls from about 1e-7 to round-off.
proc ::amiflatgm::size::curvature {scheme design} {
    set g0 [::amiflatgm::schemes::gm $scheme 0.0 $design]
    set differences {}
    foreach step {2e-3 1e-3} {
        set up [::amiflatgm::schemes::gm $scheme $step $design]
        set down [::amiflatgm::schemes::gm $scheme [expr {-$step}] $design]
        lappend differences [expr {($up - 2.0 * $g0 + $down) / ($step * $step)}]
    }
    lassign $differences coarse fine
    return [expr {(4.0 * $fine - $coarse) / 3.0 / $g0}]
}

# Design dict of a scheme at a drawn ratio
proc ::amiflatgm::size::drawn {scheme m kappa} {
    set design [dict create kappa $kappa m $m]
    if {$scheme eq "three_pairs"} {
        dict set design r [::amiflatgm::flat::plain_share [expr {log($m)}]]
    }
    return $design
}

# Rounding error of a drawn ratio against the flat one
#
# The result holds the curvature G''(0)/G(0) of the drawn ratio and the
# one-sided range of the flat and drawn ratios in volts.
proc ::amiflatgm::size::rounding {scheme flat m electrical} {
    set kappa [dict get $electrical kappa]
    set design [drawn $scheme $m $kappa]
    set exact [::amiflatgm::range::measure $scheme $electrical [drawn $scheme $flat $kappa]]
    set rounded [::amiflatgm::range::measure $scheme $electrical $design]
    return [dict create curvature [curvature $scheme $design] \
        flat_half [dict get $exact half] drawn_half [dict get $rounded half] \
        change [expr {[dict get $rounded half] - [dict get $exact half]}]]
}

# Corrected band range of a drawn ratio, least over the operating points
#
# Ties go to the row listed first. The result holds half (V), x, edge and
# the process and temperature of the row.
proc ::amiflatgm::size::corrected_least {m points tolerance} {
    set least ""
    foreach row $points {
        set found [::amiflatgm::range::corrected_band $m $row $tolerance]
        if {$least eq "" || [dict get $found half] < [dict get $least half]} {
            set least [dict merge $found [dict create process [dict get $row process] temp_c [dict get $row temp_c]]]
        }
    }
    if {$least eq ""} {
        return -code error "no operating point to judge the range at"
    }
    return $least
}

# Zero-input Gm in siemens of the corrected model at an operating point
proc ::amiflatgm::size::corrected_gm0 {row m ib} {
    set design [dict create m [::amiflatgm::range::corrected_ratio $m $row]]
    return [expr {$ib * [dict get $row kappa] / [dict get $row ut_v]
        * [::amiflatgm::schemes::gm symmetric_diffusors 0.0 $design]}]
}

# Electrical parameters of a fit row
proc ::amiflatgm::size::corner {row mmgr ib} {
    ::amiflatgm::range::electrical ut [dict get $row ut_v] kappa [dict get $row kappa] mmgr $mmgr ib $ib
}

# Zero-input Gm of symmetric diffusors in siemens at a fit row
proc ::amiflatgm::size::gm0 {row m ib} {
    set design [dict create m $m]
    return [expr {$ib * [dict get $row kappa] / [dict get $row ut_v]
        * [::amiflatgm::schemes::gm symmetric_diffusors 0.0 $design]}]
}

# Rows of one device from a fit table
proc ::amiflatgm::size::rows_of {fits device} {
    set result {}
    foreach row $fits {
        if {[dict get $row device] eq $device} {
            lappend result $row
        }
    }
    if {![llength $result]} {
        return -code error "the fit table holds no fit of $device"
    }
    return $result
}

# Least specific current of a device of W and L over the fitted corners
proc ::amiflatgm::size::least_ispec {fits device w l} {
    set least ""
    foreach row [rows_of $fits $device] {
        set scale [expr {($w / double($l)) / ([dict get $row w_um] / double([dict get $row l_um]))}]
        set ispec [expr {[dict get $row ispec_a] * $scale}]
        if {$least eq "" || $ispec < $least} {
            set least $ispec
        }
    }
    return $least
}

# Input-referred weight of each device's VT shift
#
# At zero input the diffusors carry no current, so they add nothing to
# first order. The input devices count one to one, the tails by 1 / (4m)
# and the mirror by (kappa_p / kappa_n) (1 + 4m) / (4m).
proc ::amiflatgm::size::weights {m kappa_n kappa_p} {
    return [dict create input 1.0 diffusor 0.0 tail [expr {1.0 / (4.0 * $m)}] \
        mirror [expr {$kappa_p / $kappa_n * (1.0 + 4.0 * $m) / (4.0 * $m)}]]
}

# Offset sigma of the cell in volts at one corner
proc ::amiflatgm::size::offset {cell coefficients kappa_n kappa_p} {
    dict with cell {}
    set an [dict get $coefficients nfet_01v8]
    set ap [dict get $coefficients pfet_01v8]
    set weight [weights $m $kappa_n $kappa_p]
    set input [expr {[dict get $weight input] * $an / sqrt($q * $unit_w * $unit_l)}]
    set tails [expr {[dict get $weight tail] * $an / sqrt($tail_w * $tail_l)}]
    set mirror [expr {[dict get $weight mirror] * $ap / sqrt($load_w * $load_l)}]
    return [expr {sqrt(2.0 * ($input ** 2 + $tails ** 2 + $mirror ** 2))}]
}

# Worst offset sigma over the fitted corners, with the corner
proc ::amiflatgm::size::worst_offset {cell coefficients fits} {
    set worst ""
    foreach row [rows_of $fits nfet_01v8] {
        set process [dict get $row process]
        set temp [dict get $row temp_c]
        set kappa_p [dict get [::amiflatgm::fit::lookup $fits pfet_01v8 $process $temp] kappa]
        set sigma [offset $cell $coefficients [dict get $row kappa] $kappa_p]
        if {$worst eq "" || $sigma > [dict get $worst sigma]} {
            set worst [dict create sigma $sigma process $process temp_c $temp]
        }
    }
    return $worst
}

# Open-circuit gain in dB at the typical fit
#
# The output conductance is the load's plus the output device's times
# 4m / (1 + 4m). A rise at the output pushes current through the diffusors
# into the other input, whose drop the mirror returns, so the degeneration
# of the output device buys less than its own source resistance suggests.
proc ::amiflatgm::size::gain {cell fits early ib} {
    dict with cell {}
    set typical [::amiflatgm::fit::lookup $fits nfet_01v8 tt 27]
    set gm [gm0 $typical $m $ib]
    set output [expr {$ib / 2.0 / [::amiflatgm::early::voltage $early nfet_01v8 $unit_l]
        * 4.0 * $m / (1.0 + 4.0 * $m)}]
    set load [expr {$ib / 2.0 / [::amiflatgm::early::voltage $early pfet_01v8 $load_l]}]
    return [expr {20.0 * log10($gm / ($output + $load))}]
}

# Voltage of the tail node with the inputs at vcm, over the rail, from a fit row
#
# The topology's headroom refusal takes this fit-based form; the cell's
# sizing takes point_tail_node. A device carrying I with S units of the fitted size sits at
# VS = kappa VG - Ut ln(I / (I0 S)), all from the bulk. With diodes set the
# node goes down one more drop, through a diode-connected device in each
# source.
proc ::amiflatgm::size::tail_node {row vcm current ratio {diodes 0}} {
    set kappa [dict get $row kappa]
    set ut [dict get $row ut_v]
    set drop [expr {$ut * log($current / ([dict get $row i0_a] * $ratio))}]
    set node [expr {$kappa * $vcm - $drop}]
    if {$diodes} {
        set node [expr {$kappa * $node - $drop}]
    }
    return $node
}

# Voltage of the cell's tail node over the rail, from the kit's operating point
#
# The source of a unit of aspect W/L that carries current with its gate at
# vcm, from the operating point's row of the process and temperature at the
# typical supply: the bench's source moved by kappa / sigma with the gate
# from the bench's to vcm and by Ut / sigma for each e-fold of the unit's
# current density over the bench's (::amiflatgm::cells::source). The
# scheme cells take their tail nodes the same way, so the two agree.
proc ::amiflatgm::size::point_tail_node {points process temp vcm current aspect} {
    if {![string is double -strict $vcm]} {
        return -code error "common mode must be a number of volts, got \"$vcm\""
    }
    foreach {name value} [list current $current aspect $aspect] {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "unit $name must be a positive number, got \"$value\""
        }
    }
    set row [::amiflatgm::point::lookup $points $process $temp]
    foreach name {source_v kappa sigma ut_v} {
        if {![dict exists $row $name] || ![string is double -strict [dict get $row $name]]
                || ($name ne "source_v" && [dict get $row $name] <= 0)} {
            return -code error "the operating point at $process, $temp C gives no usable $name"
        }
    }
    set operating [::amiflatgm::point::conditions]
    set density [expr {$current / ($aspect * [dict get $operating density])}]
    return [::amiflatgm::cells::source $row $operating $vcm $density]
}

# Bounding box of a cell laid out in rows, in um2
#
# Each row is {class count l w} with its dummies counted.
proc ::amiflatgm::size::area {rows} {
    variable extent
    variable device_gap
    variable side
    variable rows_overhead
    set width 0.0
    set height $rows_overhead
    foreach row $rows {
        lassign $row class count length w
        set x [dict get $extent $class x]
        set y [dict get $extent $class y]
        set width [expr {max($width, $count * ($length + $x) + ($count - 1) * $device_gap)}]
        set height [expr {$height + $w + $y}]
    }
    return [expr {($width + 2.0 * $side) * $height}]
}

# Rows of the symmetric-diffusor cell as layout/symdiff_ota.tcl draws them
proc ::amiflatgm::size::cell_rows {cell} {
    dict with cell {}
    set units [expr {$q + $p + 2}]
    return [list \
        [list nmos 4 $tail_l $tail_w] \
        [list nmos $units $unit_l $unit_w] \
        [list nmos $units $unit_l $unit_w] \
        [list pmos 4 $load_l $load_w]]
}

# Refuse a sizing input that is not a positive number, and supplies the wrong way round
proc ::amiflatgm::size::check_inputs {values} {
    dict for {name value} $values {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "$name must be a positive number, got \"$value\""
        }
    }
    if {[dict get $values vdd_low] > [dict get $values vdd_high]} {
        return -code error "the lowest supply [dict get $values vdd_low] V lies above the highest [dict get $values vdd_high] V"
    }
}

# Size the cell
#
# The options are a dict of target (one-sided, in V), mmgr, ib (A),
# vdd_low, vdd_high, gain (dB), offset (the specification's sigma, V),
# units (largest p + q), fits, early, point and kit. With drawn_units, the
# whole ratio {p q} to draw in place of the flat ratio's nearest, the
# corrected model does not judge the target, which may then be empty: the
# band sizing judges it on transistors.
proc ::amiflatgm::size::cell {options} {
    variable widths
    variable weak_inversion
    variable gain_margin
    variable tail
    variable saturation
    dict with options {}
    set forced [dict exists $options drawn_units]
    if {!$forced || $target ne ""} {
        ::amiflatgm::range::check_target $target
    }
    check_inputs [dict filter $options key vdd_low vdd_high gain offset]
    set fits [::amiflatgm::fit::read_table $fits]
    set early [::amiflatgm::early::read_table $early]
    set points [::amiflatgm::point::at_supply [::amiflatgm::point::read_table $point]]
    set coefficients [mismatch $kit]
    set scheme symmetric_diffusors

    # Flat ratio and its whole-unit form
    set flat [dict get [::amiflatgm::flat::solve $scheme] m]
    if {$forced} {
        set whole [whole {*}$drawn_units $flat]
    } else {
        set whole [ratio $flat $units 1]
    }
    set m [dict get $whole m]
    set p [dict get $whole p]
    set q [dict get $whole q]

    # Closed-form range at the corner that gives the least
    set narrowest [::amiflatgm::fit::narrowest $fits nfet_01v8]
    set electrical [corner $narrowest $mmgr $ib]
    set error [rounding $scheme $flat $m $electrical]

    # The target is held against the corrected band range, least over the operating points
    set corrected [corrected_least $m $points [expr {1.0 - $mmgr}]]
    set half [dict get $corrected half]
    if {!$forced && $half < $target} {
        return -code error [format "symmetric diffusors reach +/-%.2f mV at %s, %s C, short of the +/-%.4g mV target" \
            [expr {1e3 * $half}] [dict get $corrected process] [dict get $corrected temp_c] [expr {1e3 * $target}]]
    }

    # Search the unit and load sizes for the least area
    set slow_cold [::amiflatgm::fit::coldest $fits nfet_01v8 ss]
    # The tail node comes from the operating point of the slow process at
    # its coldest fitted temperature, as the scheme cells take it
    set tail_point [::amiflatgm::point::lookup $points ss [dict get $slow_cold temp_c]]
    set floor [expr {$gain + $gain_margin}]
    set best ""
    set refused [dict create]
    foreach unit_l [::amiflatgm::early::lengths $early nfet_01v8] {
        foreach unit_w $widths {
            set unit_current [expr {$ib / (2.0 * $q)}]
            set unit_ic [expr {$unit_current / [least_ispec $fits nfet_01v8 $unit_w $unit_l]}]
            if {$unit_ic > $weak_inversion} {
                dict incr refused "inversion coefficient of the unit"
                continue
            }
            set node [point_tail_node $points ss [dict get $tail_point temp_c] [expr {$vdd_low / 2.0}] \
                $unit_current [expr {$unit_w / double($unit_l)}]]
            if {$node < $saturation * [dict get $tail_point ut_v]} {
                dict incr refused "tail headroom"
                continue
            }
            foreach load_l [::amiflatgm::early::lengths $early pfet_01v8] {
                foreach load_w $widths {
                    set load_ic [expr {$ib / 2.0 / [least_ispec $fits pfet_01v8 $load_w $load_l]}]
                    set cell [dict create m $m p $p q $q unit_w $unit_w unit_l $unit_l \
                        tail_w [dict get $tail w] tail_l [dict get $tail l] load_w $load_w load_l $load_l]
                    set av [gain $cell $fits $early $ib]
                    if {$av < $floor} {
                        dict incr refused "gain"
                        continue
                    }
                    set sigma [worst_offset $cell $coefficients $fits]
                    if {[dict get $sigma sigma] > $offset / 2.0} {
                        dict incr refused "offset"
                        continue
                    }
                    set size [area [cell_rows $cell]]
                    set key [list $size [dict get $sigma sigma] $unit_l $unit_w $load_l $load_w]
                    if {$best eq "" || [better $key [dict get $best key]]} {
                        set best [dict create key $key cell $cell gain $av offset $sigma area $size \
                            unit_ic $unit_ic load_ic $load_ic tail_node $node]
                    }
                }
            }
        }
    }
    if {$best eq ""} {
        set reasons [lmap {reason count} $refused {format "%s (%d)" $reason $count}]
        return -code error "no unit and load size meets the cell's rules; refused for [join $reasons {, }]"
    }

    # Predicted Gm0 at every operating point, from the corrected model
    set predictions [dict create]
    foreach row $points {
        dict set predictions [dict get $row process] [dict get $row temp_c] \
            [expr {1e9 * [corrected_gm0 $row $m $ib]}]
    }
    dict set corrected curvature [curvature symmetric_diffusors [dict create m [dict get $corrected m]]]

    return [dict merge $options [dict create scheme $scheme flat $flat ratio $whole \
        narrowest $narrowest rounding $error corrected $corrected slow_cold $slow_cold tail_point $tail_point \
        cell [dict get $best cell] gain_db [dict get $best gain] gain_floor $floor \
        offset_estimate [dict get $best offset] unit_ic [dict get $best unit_ic] \
        load_ic [dict get $best load_ic] tail_node [dict get $best tail_node] \
        area_um2 [dict get $best area] gm0_ns $predictions]]
}

# Whether one search key is better than another: less area, then less
# offset, then shorter and narrower devices
proc ::amiflatgm::size::better {key best} {
    foreach value $key reference $best {
        if {abs($value - $reference) > 1e-9 * max(1.0, abs($reference))} {
            return [expr {$value < $reference}]
        }
    }
    return 0
}

# Zero-input Gm in siemens of the supply-aware model at an operating point
#
# The corrected model at the corner's own supply, with the tails' current
# at their drain's voltage. The centre's shift lowers G(0) from the peak,
# which a flat curve hardly shows.
proc ::amiflatgm::size::supply_gm0 {row m ib} {
    set design [dict create m [::amiflatgm::range::corrected_ratio $m $row]]
    set shift [expr {1e-3 * [dict get $row center_mv] * [dict get $row kappa] / [dict get $row ut_v]}]
    return [expr {$ib * [dict get $row tail_ratio] * [dict get $row kappa] / [dict get $row ut_v]
        * [::amiflatgm::schemes::gm symmetric_diffusors $shift $design]}]
}
