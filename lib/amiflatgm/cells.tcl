# Scheme cells

namespace eval ::amiflatgm::cells {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # The committed cell, whose unit, tails and load every scheme takes
    variable cell_parameters cells/symdiff_ota/symdiff_ota.params

    # Units of each input device and diode of the schemes without a ratio,
    # two so that a layout can split each over two rows like the cell's
    variable plain_units 2

    # Units a side of the plain pair of three pairs
    variable third_units 1

    # Corners of the specification: process, temperature and which supply
    variable corners {
        tt 27 typical
        ss -20 low
        ss 85 low
        ff -20 high
        ff 85 high
    }

    # Step of a raised common mode, in V
    variable step 0.01
}

# Tail shares of Ib, with each tail's units and the reference current over Ib
#
# Each tail unit copies the bias diode one to one, so the reference carries
# Ib over the number of tail units.
proc ::amiflatgm::cells::tails {scheme split} {
    switch -- $scheme {
        basic_pair - diode_degeneration {
            set list {tail 2}
        }
        two_pairs {
            set list {sa 1 sb 1}
        }
        three_pairs {
            lassign $split a b
            set list [list sa $a sb $a sc $b]
        }
        default {
            set list {s1 1 s2 1}
        }
    }
    set total 0
    foreach {node units} $list {
        incr total $units
    }
    set result [dict create]
    foreach {node units} $list {
        dict set result $node [dict create units $units share [expr {double($units) / $total}]]
    }
    return [dict create nodes $result total $total reference [expr {1.0 / $total}]]
}

# Devices of a scheme: name, role, drain, gate, source, units and the current at zero input over Ib
#
# p and q are the units of the ratio, diffusor to input or wide to narrow.
proc ::amiflatgm::cells::devices {scheme p q tails} {
    variable plain_units
    variable third_units
    set nodes [dict get $tails nodes]
    set n $plain_units
    switch -- [::amiflatgm::schemes::check $scheme] {
        basic_pair {
            set list [list \
                XM1 input d1 inp tail $n 0.5 \
                XM2 input out inn tail $n 0.5 \
                XM5 tail tail nbias vss 2 1.0]
        }
        diode_degeneration {
            set list [list \
                XM1 input d1 inp s1 $n 0.5 \
                XM2 input out inn s2 $n 0.5 \
                XM3 diode s1 s1 tail $n 0.5 \
                XM4 diode s2 s2 tail $n 0.5 \
                XM5 tail tail nbias vss 2 1.0]
        }
        single_diffusor {
            set list [list \
                XM1 input d1 inp s1 $q 0.5 \
                XM2 input out inn s2 $q 0.5 \
                XM3 diffusor s1 vcm s2 $p 0.0 \
                XM5 tail s1 nbias vss 1 0.5 \
                XM6 tail s2 nbias vss 1 0.5]
        }
        symmetric_diffusors {
            set list [list \
                XM1 input d1 inp s1 $q 0.5 \
                XM2 input out inn s2 $q 0.5 \
                XM3 diffusor s1 inp s2 $p 0.0 \
                XM4 diffusor s1 inn s2 $p 0.0 \
                XM5 tail s1 nbias vss 1 0.5 \
                XM6 tail s2 nbias vss 1 0.5]
        }
        two_pairs - three_pairs {
            # Each pair splits its tail as its widths, m / (1 + m) to the wide device
            set share [dict get $nodes sa share]
            set wide [expr {$share * $p / double($p + $q)}]
            set narrow [expr {$share * $q / double($p + $q)}]
            set list [list \
                XM1 input d1 inp sa $p $wide \
                XM2 input out inn sa $q $narrow \
                XM3 input d1 inp sb $q $narrow \
                XM4 input out inn sb $p $wide]
            if {$scheme eq "three_pairs"} {
                set plain [expr {[dict get $nodes sc share] / 2.0}]
                lappend list \
                    XM9 input d1 inp sc $third_units $plain \
                    XM10 input out inn sc $third_units $plain
            }
            foreach {node name} {sa XM5 sb XM6 sc XM11} {
                if {[dict exists $nodes $node]} {
                    lappend list $name tail $node nbias vss [dict get $nodes $node units] [dict get $nodes $node share]
                }
            }
        }
    }
    lappend list XM7 load d1 d1 vdd 1 0.5 XM8 load out d1 vdd 1 0.5
    set result {}
    foreach {name role drain gate source units current} $list {
        lappend result [dict create name $name role $role drain $drain gate $gate source $source \
            bulk [expr {$role eq "load" ? "vdd" : "vss"}] units $units current $current]
    }
    return $result
}

# Zero-input Gm of a pair of the multiple-pair schemes, over Ib kappa / Ut
proc ::amiflatgm::cells::pair_gm {share m} {
    return [expr {2.0 * $share * $m / (1.0 + $m) ** 2}]
}

# Input-referred weight of each device's VT shift, by name
#
# A shift on a device of a pair moves the output as the pair's own Gm does,
# so it weighs that Gm over the whole. A diode adds its shift over kappa.
# A shared tail adds nothing, a tail of a diffusor scheme Ut / (2 Ut gd/gs),
# a tail of an asymmetric pair its split (m - 1) / (m + 1), and the mirror
# (kappa_p / kappa_n) (1/2) / G.
proc ::amiflatgm::cells::weights {scheme devices design kappa_n kappa_p} {
    set g [::amiflatgm::schemes::gm $scheme 0.0 $design]
    set m [expr {[dict exists $design m] ? [dict get $design m] : 1.0}]
    set result [dict create]
    foreach device $devices {
        set name [dict get $device name]
        set role [dict get $device role]
        switch -- $role {
            load {
                set weight [expr {$kappa_p / $kappa_n * 0.5 / $g}]
            }
            diffusor {
                set weight 0.0
            }
            diode {
                set weight [expr {1.0 / $kappa_n}]
            }
            input {
                if {$scheme in {two_pairs three_pairs}} {
                    set node [dict get $device source]
                    set share [tail_share $devices $node]
                    set ratio [expr {$node eq "sc" ? 1.0 : $m}]
                    set weight [expr {[pair_gm $share $ratio] / $g}]
                } else {
                    set weight 1.0
                }
            }
            tail {
                set share [dict get $device current]
                switch -- $scheme {
                    single_diffusor {
                        set weight [expr {1.0 / (2.0 * $m)}]
                    }
                    symmetric_diffusors {
                        set weight [expr {1.0 / (4.0 * $m)}]
                    }
                    two_pairs - three_pairs {
                        if {[dict get $device source] eq "sc"} {
                            set weight 0.0
                        } else {
                            set weight [expr {$share * ($m - 1.0) / ($m + 1.0) / $g}]
                        }
                    }
                    default {
                        set weight 0.0
                    }
                }
            }
        }
        dict set result $name $weight
    }
    return $result
}

# Share of Ib of the tail on a node
proc ::amiflatgm::cells::tail_share {devices node} {
    foreach device $devices {
        if {[dict get $device role] eq "tail" && [dict get $device drain] eq $node} {
            return [dict get $device current]
        }
    }
    return -code error "no tail on node $node"
}

# Offset sigma in volts at one corner
proc ::amiflatgm::cells::offset {scheme devices design sizes coefficients kappa_n kappa_p} {
    set weights [weights $scheme $devices $design $kappa_n $kappa_p]
    set sum 0.0
    foreach device $devices {
        set role [dict get $device role]
        set size [dict get $sizes [expr {$role in {input diode diffusor} ? "unit" : $role}]]
        set model [expr {$role eq "load" ? "pfet_01v8" : "nfet_01v8"}]
        set area [expr {[dict get $device units] * [dict get $size w] * [dict get $size l]}]
        set sigma [expr {[dict get $weights [dict get $device name]] * [dict get $coefficients $model] / sqrt($area)}]
        set sum [expr {$sum + $sigma * $sigma}]
    }
    return [expr {sqrt($sum)}]
}

# Source of an nfet with its gate at vg, at a current density over the operating point's
#
# Near the kit's operating point the current goes as
# exp((kappa VG - sigma VS) / Ut), so the source moves kappa / sigma with
# the gate and Ut / sigma for each e-fold of current.
proc ::amiflatgm::cells::source {point operating vg density} {
    set sigma [dict get $point sigma]
    return [expr {[dict get $point source_v] + [dict get $point kappa] / $sigma * ($vg - [dict get $operating gate])
        - [dict get $point ut_v] / $sigma * log($density)}]
}

# Voltage of each source node over the rail, with the inputs and the diffusor gate at vcm
#
# Every input device on a node runs at the same current density at zero
# input, so the node follows the devices' total current over their total
# units. A diode takes its node one more drop lower.
proc ::amiflatgm::cells::nodes {devices point operating vcm ib unit} {
    set aspect [expr {[dict get $unit w] / double([dict get $unit l])}]
    set totals [dict create]
    foreach device $devices {
        if {[dict get $device role] ne "input"} {
            continue
        }
        dict update totals [dict get $device source] entry {
            if {![info exists entry]} {
                set entry {0.0 0}
            }
            lassign $entry current units
            set entry [list [expr {$current + [dict get $device current]}] [expr {$units + [dict get $device units]}]]
        }
    }
    set result [dict create]
    dict for {node entry} $totals {
        lassign $entry current units
        set density [expr {$ib * $current / ($units * $aspect * [dict get $operating density])}]
        dict set result $node [source $point $operating $vcm $density]
    }
    foreach device $devices {
        if {[dict get $device role] eq "diode"} {
            set density [expr {$ib * [dict get $device current] / ([dict get $device units] * $aspect * [dict get $operating density])}]
            dict set result [dict get $device source] \
                [source $point $operating [dict get $result [dict get $device drain]] $density]
        }
    }
    return $result
}

# Least tail node of a scheme and its node name
proc ::amiflatgm::cells::least_tail {devices voltages} {
    set least ""
    foreach device $devices {
        if {[dict get $device role] ne "tail"} {
            continue
        }
        set node [dict get $device drain]
        if {$least eq "" || [dict get $voltages $node] < [lindex $least 1]} {
            set least [list $node [dict get $voltages $node]]
        }
    }
    return $least
}

# Source-gate voltage of the diode-connected load at its share of Ib, from the fit near its current
proc ::amiflatgm::cells::load_drop {row ib load} {
    set aspect [expr {[dict get $load w] / double([dict get $load l])}]
    return [expr {[dict get $row ut_v] * log($ib / 2.0 / ([dict get $row op_i0_a] * $aspect)) / [dict get $row op_kappa]}]
}

# Bias of a scheme at one corner
#
# The output sits at vdd/2, as the benches hold it, and d1 one load drop
# under vdd. The result holds the tail nodes, each input device's VDS and
# the least of each with its place.
proc ::amiflatgm::cells::bias {devices point operating pfet vdd vcm ib sizes} {
    set voltages [nodes $devices $point $operating $vcm $ib [dict get $sizes unit]]
    set drains [dict create d1 [expr {$vdd - [load_drop $pfet $ib [dict get $sizes load]]}] out [expr {$vdd / 2.0}]]
    set vds [dict create]
    set least_vds ""
    foreach device $devices {
        if {[dict get $device role] ne "input"} {
            continue
        }
        set value [expr {[dict get $drains [dict get $device drain]] - [dict get $voltages [dict get $device source]]}]
        dict set vds [dict get $device name] $value
        if {$least_vds eq "" || $value < [lindex $least_vds 1]} {
            set least_vds [list [dict get $device name] $value]
        }
    }
    set tails [dict create]
    foreach device $devices {
        if {[dict get $device role] eq "tail"} {
            dict set tails [dict get $device drain] [dict get $voltages [dict get $device drain]]
        }
    }
    return [dict create tails $tails vds $vds least_tail [least_tail $devices $voltages] \
        least_vds $least_vds d1 [dict get $drains d1]]
}

# Supply of a corner
proc ::amiflatgm::cells::supply {which vdd_low vdd_high} {
    switch -- $which {
        low {return $vdd_low}
        high {return $vdd_high}
        typical {return [expr {($vdd_low + $vdd_high) / 2.0}]}
    }
}

# Common mode that keeps the tails 4 Ut above vss
#
# At half the lowest supply at the slow and cold corner it is vdd/2, and
# the result's vcm is empty. Otherwise it is the least step that holds at
# all five corners.
proc ::amiflatgm::cells::common_mode {devices fits points options sizes} {
    variable corners
    variable step
    foreach name {scheme ib vdd_low vdd_high} {
        set $name [dict get $options $name]
    }
    set operating [::amiflatgm::point::conditions]
    set floor $::amiflatgm::size::saturation
    set slow_cold [::amiflatgm::fit::coldest $fits nfet_01v8 ss]
    set cold [dict get $slow_cold temp_c]
    set point [::amiflatgm::point::lookup $points ss $cold]
    set pfet [::amiflatgm::fit::lookup $fits pfet_01v8 ss $cold]
    set half [bias $devices $point $operating $pfet $vdd_low [expr {$vdd_low / 2.0}] $ib $sizes]
    if {[lindex [dict get $half least_tail] 1] >= $floor * [dict get $point ut_v]} {
        return [dict create vcm "" node [dict get $half least_tail]]
    }
    for {set k 1} {$k * $step <= $vdd_low} {incr k} {
        set vcm [expr {$k * $step}]
        set held 1
        foreach {process temp which} $corners {
            set point [::amiflatgm::point::lookup $points $process $temp]
            set pfet [::amiflatgm::fit::lookup $fits pfet_01v8 $process $temp]
            set found [bias $devices $point $operating $pfet [supply $which $vdd_low $vdd_high] $vcm $ib $sizes]
            if {[lindex [dict get $found least_tail] 1] < $floor * [dict get $point ut_v]} {
                set held 0
                break
            }
        }
        if {$held} {
            return [dict create vcm [format %.2f $vcm] node [dict get $half least_tail]]
        }
    }
    return -code error [format "no common mode up to %g V keeps the tails of %s %g Ut above vss at every corner" \
        $vdd_low $scheme $floor]
}

# The committed cell's unit, tail and load, each {w l} in um
proc ::amiflatgm::cells::committed_sizes {path} {
    set parameters [::amiflatgm::views::read_parameters $path]
    set result [dict create]
    foreach {key name} {unit_um unit tail_um tail load_um load} {
        if {![dict exists $parameters $key]} {
            return -code error "parameter file $path gives no $key"
        }
        set size [dict get $parameters $key]
        foreach part {w l} {
            if {![dict exists $size $part] || ![string is double -strict [dict get $size $part]]
                    || [dict get $size $part] <= 0} {
                return -code error "parameter file $path gives no $part in $key"
            }
        }
        dict set result $name [dict create w [dict get $size w] l [dict get $size l]]
    }
    return $result
}

# Area of a scheme cell from the row and overhead model of the committed
# cell, whose layout confirmed it
#
# whole holds the units p and q of the ratio, split the tail units of three
# pairs, and sizes the unit, tail and load of the committed cell. The result
# holds input_units, tail_units and area (um2).
proc ::amiflatgm::cells::layout_area {scheme whole split sizes} {
    set tails [tails $scheme $split]
    set devices [devices $scheme [dict get $whole p] [dict get $whole q] $tails]
    set input_units 0
    foreach device $devices {
        if {[dict get $device role] in {input diode diffusor}} {
            incr input_units [dict get $device units]
        }
    }
    set rows [::amiflatgm::topology::rows $input_units [dict get $tails total] \
        [dict get $sizes unit] [dict get $sizes tail] [dict get $sizes load]]
    return [dict create input_units $input_units tail_units [dict get $tails total] \
        area [::amiflatgm::size::area $rows]]
}

# Size a scheme cell from the committed cell's devices
#
# The options are a dict of scheme, mmgr, ib (A), vdd_low, vdd_high, gain
# (dB), offset (the specification's sigma, V), units (largest p + q, and
# of the tail units a + b of three pairs), fits, early, point, kit and cell
# (the committed cell's parameter file). They may hold drawn_units, the
# whole ratio {p q} to draw in place of the flat ratio's nearest, name,
# the cell's subcircuit (the scheme's own name by default), and sizing,
# flat or band. A rule that cannot be kept is listed under broken with its
# figure and bound, and the cell is sized all the same.
proc ::amiflatgm::cells::size {options} {
    variable corners
    dict with options {}
    ::amiflatgm::schemes::check $scheme
    ::amiflatgm::size::check_inputs [dict filter $options key vdd_low vdd_high gain offset ib mmgr]
    set fits [::amiflatgm::fit::read_table $fits]
    set early [::amiflatgm::early::read_table $early]
    set coefficients [::amiflatgm::size::mismatch $kit]
    set sizes [committed_sizes $cell]
    set narrowest [::amiflatgm::fit::narrowest $fits nfet_01v8]
    set electrical [::amiflatgm::size::corner $narrowest $mmgr $ib]
    set kappa [dict get $electrical kappa]

    # Flat ratio in whole units, and for three pairs the tail split in whole tail units
    set flat [dict create]
    set whole [dict create p 0 q 0 m 0.0 miss 0.0]
    set split {}
    set rounding [dict create]
    if {[::amiflatgm::flat::has_ratio $scheme]} {
        set flat [::amiflatgm::flat::solve $scheme]
        set even [expr {$scheme in {single_diffusor symmetric_diffusors}}]
        if {[dict exists $options drawn_units]} {
            set whole [::amiflatgm::size::whole {*}[dict get $options drawn_units] [dict get $flat m]]
        } else {
            set whole [::amiflatgm::size::ratio [dict get $flat m] $units $even]
        }
        set m [dict get $whole m]
        set design [::amiflatgm::size::drawn $scheme $m $kappa]
        dict set rounding m [::amiflatgm::size::rounding $scheme [dict get $flat m] $m $electrical]
        if {$scheme eq "three_pairs"} {
            set exact [dict get $design r]
            if {$exact <= 0} {
                return -code error [format "three pairs at %d:%d need no plain pair to hold G''(0) at zero" \
                    [dict get $whole p] [dict get $whole q]]
            }
            set tail_whole [::amiflatgm::size::ratio $exact $units]
            set split [list [dict get $tail_whole q] [dict get $tail_whole p]]
            dict set design r [dict get $tail_whole m]
            set reference [::amiflatgm::range::measure $scheme $electrical [dict replace $design r $exact]]
            set drawn_range [::amiflatgm::range::measure $scheme $electrical $design]
            dict set rounding r [dict create exact $exact whole $tail_whole \
                curvature [::amiflatgm::size::curvature $scheme $design] \
                exact_half [dict get $reference half] drawn_half [dict get $drawn_range half] \
                change [expr {[dict get $drawn_range half] - [dict get $reference half]}]]
        }
    } else {
        set design [dict create kappa $kappa]
    }
    set tails [tails $scheme $split]
    set devices [devices $scheme [dict get $whole p] [dict get $whole q] $tails]
    set range [::amiflatgm::range::measure $scheme $electrical $design]

    # Inversion coefficient of the busiest input-side unit
    set least_ispec [::amiflatgm::size::least_ispec $fits nfet_01v8 [dict get $sizes unit w] [dict get $sizes unit l]]
    set busiest ""
    foreach device $devices {
        if {[dict get $device role] in {input diode}} {
            set ic [expr {$ib * [dict get $device current] / [dict get $device units] / $least_ispec}]
            if {$busiest eq "" || $ic > [lindex $busiest 1]} {
                set busiest [list [dict get $device name] $ic]
            }
        }
    }
    set load_ic [expr {$ib / 2.0 / [::amiflatgm::size::least_ispec $fits pfet_01v8 [dict get $sizes load w] [dict get $sizes load l]]}]

    # Gain estimate at the typical fit, the output conductance as the cell's
    set typical [::amiflatgm::fit::lookup $fits nfet_01v8 tt 27]
    set typical_design [dict replace $design kappa [dict get $typical kappa]]
    set g [::amiflatgm::schemes::gm $scheme 0.0 $typical_design]
    set gm0 [expr {$ib * [dict get $typical kappa] / [dict get $typical ut_v] * $g}]
    set output [expr {$ib * $g / [::amiflatgm::early::voltage $early nfet_01v8 [dict get $sizes unit l]]}]
    set load [expr {$ib / 2.0 / [::amiflatgm::early::voltage $early pfet_01v8 [dict get $sizes load l]]}]
    set gain_db [expr {20.0 * log10($gm0 / ($output + $load))}]

    # Worst offset over the fitted corners
    set worst ""
    foreach row [::amiflatgm::size::rows_of $fits nfet_01v8] {
        set process [dict get $row process]
        set temp [dict get $row temp_c]
        set kappa_p [dict get [::amiflatgm::fit::lookup $fits pfet_01v8 $process $temp] kappa]
        set corner_design [dict replace $design kappa [dict get $row kappa]]
        set sigma [offset $scheme $devices $corner_design $sizes $coefficients [dict get $row kappa] $kappa_p]
        if {$worst eq "" || $sigma > [dict get $worst sigma]} {
            set worst [dict create sigma $sigma process $process temp_c $temp]
        }
    }

    # Common mode, and the bias at every corner of the specification there
    set points [::amiflatgm::point::read_table $point]
    set operating [::amiflatgm::point::conditions]
    set mode [common_mode $devices $fits $points [dict create scheme $scheme ib $ib vdd_low $vdd_low vdd_high $vdd_high] $sizes]
    set vcm_text [expr {[dict get $mode vcm] eq "" ? "vdd/2" : [dict get $mode vcm]}]
    set at [dict create]
    foreach {process temp which} $corners {
        set vdd [supply $which $vdd_low $vdd_high]
        set vcm [expr {[dict get $mode vcm] eq "" ? $vdd / 2.0 : [dict get $mode vcm]}]
        set row [::amiflatgm::point::lookup $points $process $temp]
        set pfet [::amiflatgm::fit::lookup $fits pfet_01v8 $process $temp]
        dict set at $process $temp [dict merge [bias $devices $row $operating $pfet $vdd $vcm $ib $sizes] \
            [dict create vdd $vdd vcm $vcm ut [dict get $row ut_v]]]
    }

    # Rules that cannot be kept, each with its figure and bound
    set broken {}
    set bound $::amiflatgm::size::weak_inversion
    if {[lindex $busiest 1] > $bound} {
        lappend broken [format "inversion coefficient %.3g of %s over the %g bound, by %.3g" \
            [lindex $busiest 1] [lindex $busiest 0] $bound [expr {[lindex $busiest 1] - $bound}]]
    }
    set floor_db [expr {$gain + $::amiflatgm::size::gain_margin}]
    if {$gain_db < $floor_db} {
        lappend broken [format "gain estimate %.2f dB under the %g dB floor, by %.2f dB" $gain_db $floor_db \
            [expr {$floor_db - $gain_db}]]
    }
    if {[dict get $worst sigma] > $offset / 2.0} {
        lappend broken [format "offset estimate %.3f mV at %s, %s C over half the %g mV sigma, by %.3f mV" \
            [expr {1e3 * [dict get $worst sigma]}] [dict get $worst process] [dict get $worst temp_c] \
            [expr {1e3 * $offset}] [expr {1e3 * ([dict get $worst sigma] - $offset / 2.0)}]]
    }
    set saturation $::amiflatgm::size::saturation
    foreach {process temp which} $corners {
        set found [dict get $at $process $temp]
        set least [dict get $found least_vds]
        set limit [expr {$saturation * [dict get $found ut]}]
        lassign [dict get $found least_tail] node value
        if {$value < $limit} {
            lappend broken [format "tail node %s at %s, %s C, %g V at %.0f mV, under %g Ut (%.0f mV), by %.0f mV" \
                $node $process $temp [dict get $found vdd] [expr {1e3 * $value}] $saturation \
                [expr {1e3 * $limit}] [expr {1e3 * ($limit - $value)}]]
        }
        if {[lindex $least 1] < $limit} {
            lappend broken [format "input stage out of saturation at %s, %s C, %g V: VDS of %s %.0f mV under %g Ut (%.0f mV), by %.0f mV" \
                $process $temp [dict get $found vdd] [lindex $least 0] [expr {1e3 * [lindex $least 1]}] \
                $saturation [expr {1e3 * $limit}] [expr {1e3 * ($limit - [lindex $least 1])}]]
        }
    }

    # Area from the cell's row and overhead model
    set found [layout_area $scheme $whole $split $sizes]
    set input_units [dict get $found input_units]
    set area [dict get $found area]

    if {![dict exists $options name]} {
        dict set options name $scheme
    }
    if {![dict exists $options sizing]} {
        dict set options sizing flat
    }
    return [dict merge $options [dict create flat $flat ratio $whole split $split rounding $rounding \
        design $design range $range narrowest $narrowest sizes $sizes tails $tails devices $devices \
        busiest $busiest load_ic $load_ic gain_db $gain_db gain_floor $floor_db gm0_tt $gm0 \
        offset_estimate $worst common_mode $mode vcm_text $vcm_text bias $at broken $broken \
        input_units $input_units area_um2 $area]]
}

# Views of a scheme cell

namespace eval ::amiflatgm::cells {
    # What each scheme's netlist says it is
    variable titles {
        basic_pair "plain differential pair"
        diode_degeneration "differential pair with a source diode on each side"
        single_diffusor "single-diffusor transconductor, the diffusor gated by vcm"
        symmetric_diffusors "symmetric-diffusor transconductor"
        two_pairs "two asymmetric pairs, cross-coupled"
        three_pairs "two asymmetric pairs and a plain pair"
    }

    # Schematic row of each role
    variable rows {load -420 input -260 diode -140 diffusor -140 tail -20}
}

# Whether a sizing took its ratio for the band
proc ::amiflatgm::cells::band_sized {sizing} {
    expr {[dict exists $sizing sizing] && [dict get $sizing sizing] eq "band"}
}

# Subcircuit of a sized cell: its name, else its scheme's
proc ::amiflatgm::cells::name {sizing} {
    expr {[dict exists $sizing name] ? [dict get $sizing name] : [dict get $sizing scheme]}
}

proc ::amiflatgm::cells::ports {scheme} {
    set result {vdd vss inp inn out nbias}
    if {$scheme eq "single_diffusor"} {
        lappend result vcm
    }
    return $result
}

# Model and size of a device
proc ::amiflatgm::cells::device_size {device sizes} {
    set role [dict get $device role]
    set size [dict get $sizes [expr {$role in {input diode diffusor} ? "unit" : $role}]]
    set model [expr {$role eq "load" ? "pfet_01v8" : "nfet_01v8"}]
    return [list $model [dict get $size w] [dict get $size l]]
}

# Heading of each group of devices in the netlist
proc ::amiflatgm::cells::heading {scheme device} {
    set units [::amiflatgm::views::units_text [dict get $device units]]
    switch -- [dict get $device role] {
        input {
            if {$scheme in {two_pairs three_pairs}} {
                return [expr {[dict get $device source] eq "sc" ? "plain pair, $units each" : "asymmetric pairs, wide and narrow"}]
            }
            return "input pair, $units each"
        }
        diode {return "source diodes, $units each"}
        diffusor {
            return [expr {$scheme eq "single_diffusor" ? "diffusor, $units" : "symmetric diffusors, $units each"}]
        }
        tail {return "tails from the shared bias, one to one"}
        load {return "mirror load"}
    }
}

# SPICE netlist of kit devices only
proc ::amiflatgm::cells::netlist {sizing command} {
    variable titles
    set scheme [dict get $sizing scheme]
    set name [name $sizing]
    set title [dict get $titles $scheme]
    if {[band_sized $sizing]} {
        append title ", its ratio sized for the band"
    }
    set lines [list "* generated by $command, do not edit" "* $name $title" "" \
        ".subckt $name [ports $scheme]"]
    set previous ""
    foreach device [dict get $sizing devices] {
        set text [heading $scheme $device]
        if {$text ne $previous} {
            lappend lines "" "* $text"
            set previous $text
        }
        lassign [device_size $device [dict get $sizing sizes]] model width length
        set count [dict get $device units]
        lappend lines [format "%s %s %s %s %s sky130_fd_pr__%s L=%s W=%s nf=1 mult=%d m=%d" \
            [dict get $device name] [dict get $device drain] [dict get $device gate] [dict get $device source] \
            [dict get $device bulk] $model [::amiflatgm::views::number $length] \
            [::amiflatgm::views::number $width] $count $count]
    }
    lappend lines "" ".ends"
    return "[join $lines \n]\n"
}

# xschem schematic, one row of devices a role
proc ::amiflatgm::cells::schematic {sizing command} {
    variable rows
    set scheme [dict get $sizing scheme]
    set wires {}
    set parts {}
    set texts {}
    set label 0
    set filled [dict create]
    foreach device [dict get $sizing devices] {
        set role [dict get $device role]
        set y [dict get $rows $role]
        dict incr filled $y
        set x [expr {160 + 180 * ([dict get $filled $y] - 1)}]
        if {[dict get $filled $y] == 1} {
            lappend texts "T {[heading $scheme $device]} 80 [expr {$y - 120}] 0 0 0.3 0.3 {}"
        }
        lassign [device_size $device [dict get $sizing sizes]] model width length
        lassign [::amiflatgm::views::device_lines [dict get $device name] $model $width $length \
            [dict get $device units] $x $y [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device bulk] label] device_wires device_parts
        lappend wires {*}$device_wires
        lappend parts {*}$device_parts
    }
    set pins {}
    set y -440
    set number 100
    foreach port [ports $scheme] {
        set symbol [dict get {vdd iopin vss iopin inp ipin inn ipin out opin nbias ipin vcm ipin} $port]
        lappend pins "C {devices/$symbol.sym} -160 $y 0 0 {name=p$number lab=$port}"
        incr y 40
        incr number
    }
    set lines [list "v {xschem version=3.4.7 file_version=1.2 generated by $command, do not edit}" \
        "G {}" "K {}" "V {}" "S {}" "E {}"]
    return "[join [concat $lines $texts $wires $parts $pins] \n]\n"
}

# Parameter file, a Tcl dict
proc ::amiflatgm::cells::parameters {sizing command} {
    set scheme [dict get $sizing scheme]
    set whole [dict get $sizing ratio]
    set sizes [dict get $sizing sizes]
    set ib [dict get $sizing ib]
    set narrowest [dict get $sizing narrowest]
    set lines [list "# generated by $command, do not edit" \
        "# Ranges are one-sided, the closed form at the MMGR given and the fitted corner of least range." \
        "# Bias figures come from the subthreshold fits, with the inputs at the common mode and the output at vdd/2." \
        "cell [name $sizing]" \
        "scheme $scheme" \
        [format "mmgr %g" [dict get $sizing mmgr]] \
        [format "ib_a %g" $ib] \
        [format "vdd_v {%g %g}" [dict get $sizing vdd_low] [dict get $sizing vdd_high]]]
    set flat [dict get $sizing flat]
    if {[dict size $flat]} {
        set text [format "m %.6g" [dict get $flat m]]
        if {[dict exists $flat r]} {
            append text [format " r %.6g" [dict get $flat r]]
        }
        lappend lines "flat_ratio {$text}"
        set names [expr {$scheme in {two_pairs three_pairs} ? {wide narrow} : {diffusor input}}]
        lappend lines [format "units {%s %d %s %d}" [lindex $names 0] [dict get $whole p] [lindex $names 1] [dict get $whole q]]
        lappend lines [format "ratio %.6g" [dict get $whole m]]
    } else {
        lappend lines "flat_ratio none"
    }
    set tails {}
    dict for {node tail} [dict get $sizing tails nodes] {
        lappend tails $node [dict get $tail units]
    }
    lappend lines "tail_units {$tails}" \
        [format "reference_a %.6g" [expr {$ib * [dict get $sizing tails reference]}]]
    foreach {key name} {unit_um unit tail_um tail load_um load} {
        lappend lines [format "%s {w %g l %g}" $key [dict get $sizes $name w] [dict get $sizes $name l]]
    }
    lappend lines "devices \{"
    foreach device [dict get $sizing devices] {
        lappend lines [format "    %s {role %s drain %s gate %s source %s units %d current_na %.4f}" \
            [dict get $device name] [dict get $device role] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device units] [expr {1e9 * $ib * [dict get $device current]}]]
    }
    lappend lines "\}" \
        [format "range_corner {process %s temp_c %s ut_v %.6g kappa %.5g}" [dict get $narrowest process] \
            [dict get $narrowest temp_c] [dict get $narrowest ut_v] [dict get $narrowest kappa]] \
        [format "range_drawn_mv %.4f" [expr {1e3 * [dict get $sizing range half]}]]
    set rounding [dict get $sizing rounding]
    if {[dict exists $rounding m]} {
        set error [dict get $rounding m]
        set text [format "m {curvature %.6g flat_mv %.4f range_change_mv %.4f}" [dict get $error curvature] \
            [expr {1e3 * [dict get $error flat_half]}] [expr {1e3 * [dict get $error change]}]]
        if {[dict exists $rounding r]} {
            set error [dict get $rounding r]
            append text [format " r {exact %.6g drawn %.6g tails %d:%d curvature %.6g range_change_mv %.4f}" \
                [dict get $error exact] [dict get $error whole m] [dict get $error whole q] [dict get $error whole p] \
                [dict get $error curvature] [expr {1e3 * [dict get $error change]}]]
        }
        lappend lines "rounding {$text}"
    }
    set busiest [dict get $sizing busiest]
    set offset [dict get $sizing offset_estimate]
    lappend lines \
        [format "unit_ic {device %s ic %.4g}" [lindex $busiest 0] [lindex $busiest 1]] \
        [format "load_ic %.4g" [dict get $sizing load_ic]] \
        [format "gain_db {estimate %.3f floor %g}" [dict get $sizing gain_db] [dict get $sizing gain_floor]] \
        [format "offset_mv {sigma %.4f process %s temp_c %s}" [expr {1e3 * [dict get $offset sigma]}] \
            [dict get $offset process] [dict get $offset temp_c]]
    set mode [dict get $sizing common_mode]
    set text "vcm [dict get $sizing vcm_text]"
    if {$scheme eq "single_diffusor"} {
        append text " gate [dict get $sizing vcm_text]"
    }
    lassign [dict get $mode node] node value
    append text [format " slow_cold_half_supply {node %s mv %.1f}" $node [expr {1e3 * $value}]]
    lappend lines "common_mode {$text}" "bias \{"
    dict for {process temps} [dict get $sizing bias] {
        set entries {}
        dict for {temp found} $temps {
            set tails [lmap {node value} [dict get $found tails] {format "%s %.1f" $node [expr {1e3 * $value}]}]
            set vds [lmap {name value} [dict get $found vds] {format "%s %.1f" $name [expr {1e3 * $value}]}]
            lappend entries [format "%s {vdd %g vcm %g tail_mv {%s} vds_mv {%s}}" $temp [dict get $found vdd] \
                [dict get $found vcm] [join $tails] [join $vds]]
        }
        lappend lines "    $process {[join $entries]}"
    }
    lappend lines "\}" \
        [format "gm0_tt_ns %.4f" [expr {1e9 * [dict get $sizing gm0_tt]}]] \
        [format "area_um2 %.1f" [dict get $sizing area_um2]] \
        "broken \{"
    foreach rule [dict get $sizing broken] {
        lappend lines "    {$rule}"
    }
    lappend lines "\}"
    if {[band_sized $sizing]} {
        set band [::amiflatgm::band::parameter_lines $sizing]
        lappend lines [lindex $band 0] [::amiflatgm::band::target_line [dict get $sizing target]] {*}[lrange $band 1 end]
    }
    return "[join $lines \n]\n"
}

# Write every view of a scheme cell into a folder
proc ::amiflatgm::cells::write {sizing command folder} {
    set scheme [dict get $sizing scheme]
    return [::amiflatgm::views::save $folder [name $sizing] [list \
        sym [::amiflatgm::views::symbol $command [expr {$scheme eq "single_diffusor"}]] \
        sch [schematic $sizing $command] \
        spice [netlist $sizing $command] \
        params [parameters $sizing $command]]]
}

# Bias bench of a scheme cell at tt and 1.8 V, without models or temperature
#
# It prints each tail's current, each tail node and each input device's
# VDS at zero input, and then the least of each node and VDS over a dc sweep
# of the input to +/-100 mV.
proc ::amiflatgm::cells::bench {sizing command} {
    set scheme [dict get $sizing scheme]
    set devices [dict get $sizing devices]
    set reference [expr {[dict get $sizing ib] * [dict get $sizing tails reference]}]
    set vcm [expr {[dict get $sizing vcm_text] eq "vdd/2" ? "{vdd/2}" : [dict get $sizing vcm_text]}]
    set gate [expr {$scheme eq "single_diffusor" ? " cm" : ""}]
    set lines [list "* generated by $command, do not edit" \
        "* [name $sizing] bias at the tool's common mode, at zero input and over +/-100 mV" \
        [format ".param vdd=1.8 iref=%.6g vcm=%s" $reference $vcm] \
        "Vvdd vdd GND {vdd}" \
        "Vidd vdd vdd_cell 0" \
        "Ibias vdd nbias {iref}" \
        "XMbias nbias nbias GND GND sky130_fd_pr__nfet_01v8 L=[::amiflatgm::views::number [dict get $sizing sizes tail l]] W=[::amiflatgm::views::number [dict get $sizing sizes tail w]] nf=1 mult=1 m=1" \
        "Vout out GND {vdd/2}" \
        "xdut vdd_cell GND inp inn out nbias$gate [name $sizing]" \
        "Vcm cm GND {vcm}" \
        "Vdm vdm GND 0" \
        "Einp inp cm vdm GND 0.5" \
        "Einn inn cm vdm GND -0.5" \
        "" ".control" "* run on one thread" "set num_threads=1" "" "* bias at zero input" "op" \
        "let idd_na = i(vidd) * 1e9" {echo "idd_na = $&idd_na"}]
    set nodes {}
    foreach device $devices {
        set name [string tolower [dict get $device name]]
        switch -- [dict get $device role] {
            tail {
                lappend lines "let tail_${name}_na = @m.xdut.$name.msky130_fd_pr__nfet_01v8\[id\] * 1e9" \
                    "echo \"tail_${name}_na = \$&tail_${name}_na\""
                lappend nodes [dict get $device drain]
            }
        }
    }
    foreach node $nodes {
        lappend lines "let node_${node}_mv = v(xdut.$node) * 1e3" "echo \"node_${node}_mv = \$&node_${node}_mv\""
    }
    set inputs {}
    foreach device $devices {
        if {[dict get $device role] eq "input"} {
            set name [string tolower [dict get $device name]]
            set drain [expr {[dict get $device drain] eq "out" ? "out" : "xdut.[dict get $device drain]"}]
            set difference "(v($drain) - v(xdut.[dict get $device source]))"
            lappend inputs $name $difference
            lappend lines "let vds_${name}_mv = $difference * 1e3" "echo \"vds_${name}_mv = \$&vds_${name}_mv\""
        }
    }
    lappend lines "" "* least of each over the input range" "dc Vdm -0.1 0.1 1m"
    foreach node $nodes {
        lappend lines "let least_node_${node}_mv = vecmin(v(xdut.$node)) * 1e3" \
            "echo \"least_node_${node}_mv = \$&least_node_${node}_mv\""
    }
    foreach {name difference} $inputs {
        lappend lines "let least_vds_${name}_mv = vecmin($difference) * 1e3" \
            "echo \"least_vds_${name}_mv = \$&least_vds_${name}_mv\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Run a scheme cell's bias bench at tt and 27 C in its own folder and read what it printed
proc ::amiflatgm::cells::run_bias {netlist bench folder kit} {
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not installed"
    }
    foreach path [list $netlist $bench] {
        if {![file isfile $path]} {
            return -code error "bias run needs $path, which is missing"
        }
    }
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.spice] w]
    puts $channel "* bias run, written by amiflatgm\n.lib [::amiflatgm::fit::library $kit] tt\n.temp 27\n.include [file normalize $netlist]\n.include [file normalize $bench]"
    close $channel
    ::amiflatgm::fit::ngspice $folder "the bias bench"
    return [::amiflatgm::fit::read_printed [file join $folder run.log]]
}

namespace eval ::amiflatgm::cells {
    # How far the bias bench may read from the tool at tt: tail current in
    # percent, tail node and VDS in mV. The load's drop, from the fit near
    # its current, reads about 30 mV low, and that error lands on the VDS of
    # the devices on d1.
    variable bias_limits {tail_pct 5 node_mv 10 vds_mv 40}
}

# Hold what the bias bench printed against the tool's figures at tt and 27 C
#
# The result holds lines, one a figure, and problems: a figure out of its
# limit, a missing figure, and an input device under 4 Ut anywhere in the
# sweep, by the bench or by the tool.
proc ::amiflatgm::cells::compare_bias {sizing printed} {
    variable bias_limits
    dict with bias_limits {}
    set ib [dict get $sizing ib]
    set typical [dict get $sizing bias tt 27]
    set floor [expr {1e3 * $::amiflatgm::size::saturation * [dict get $typical ut]}]
    set lines {}
    set problems {}
    foreach device [dict get $sizing devices] {
        set name [string tolower [dict get $device name]]
        switch -- [dict get $device role] {
            tail {
                set tool [expr {1e9 * $ib * [dict get $device current]}]
                set key tail_${name}_na
                if {![dict exists $printed $key]} {
                    lappend problems "the bench printed no $key"
                    continue
                }
                set value [dict get $printed $key]
                set error [expr {100.0 * ($value - $tool) / $tool}]
                lappend lines [format "%s tail %.3f nA, tool %.3f nA, %+.2f %%" $name $value $tool $error]
                if {abs($error) > $tail_pct} {
                    lappend problems [format "tail %s carries %.3f nA, %+.2f %% from the tool's %.3f nA, over %g %%" \
                        $name $value $error $tool $tail_pct]
                }
            }
            input {
                set tool [expr {1e3 * [dict get $typical vds [dict get $device name]]}]
                foreach {key limit} [list vds_${name}_mv $vds_mv least_vds_${name}_mv ""] {
                    if {![dict exists $printed $key]} {
                        lappend problems "the bench printed no $key"
                        continue
                    }
                    set value [dict get $printed $key]
                    if {$limit ne ""} {
                        lappend lines [format "%s VDS %.1f mV, tool %.1f mV" $name $value $tool]
                        if {abs($value - $tool) > $limit} {
                            lappend problems [format "VDS of %s is %.1f mV, %+.1f mV from the tool's %.1f mV, over %g mV" \
                                $name $value [expr {$value - $tool}] $tool $limit]
                        }
                    } elseif {$value < $floor} {
                        lappend problems [format "VDS of %s falls to %.1f mV in the sweep, under 4 Ut (%.1f mV)" $name $value $floor]
                    }
                }
                if {$tool < $floor} {
                    lappend problems [format "the tool puts %s at VDS %.1f mV, under 4 Ut (%.1f mV)" $name $tool $floor]
                }
            }
        }
    }
    dict for {node value} [dict get $typical tails] {
        set tool [expr {1e3 * $value}]
        set key node_${node}_mv
        if {![dict exists $printed $key]} {
            lappend problems "the bench printed no $key"
            continue
        }
        set measured [dict get $printed $key]
        lappend lines [format "node %s %.1f mV, tool %.1f mV" $node $measured $tool]
        if {abs($measured - $tool) > $node_mv} {
            lappend problems [format "node %s sits at %.1f mV, %+.1f mV from the tool's %.1f mV, over %g mV" \
                $node $measured [expr {$measured - $tool}] $tool $node_mv]
        }
        set key least_node_${node}_mv
        if {![dict exists $printed $key]} {
            lappend problems "the bench printed no $key"
        } elseif {[dict get $printed $key] < $floor} {
            lappend problems [format "node %s falls to %.1f mV in the sweep, under 4 Ut (%.1f mV)" \
                $node [dict get $printed $key] $floor]
        }
    }
    return [dict create lines $lines problems $problems]
}
