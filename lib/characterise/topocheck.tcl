# Topology check: the verified pick of the topology command held against the cells

namespace eval ::amiflatgm::topocheck {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # One-sided targets in mV, 10 to 100 in 0.5 mV steps, and the
    # common-mode control voltage that offers the single diffusor
    variable targets [apply {{} {
        set result {}
        for {set step 0} {$step <= 180} {incr step} {
            lappend result [format %g [expr {10 + 0.5 * $step}]]
        }
        return $result
    }}]
    variable control 0.9

    # Runs at the pick's conditions: the inputs at vdd/2 and no control
    # voltage. Diode degeneration runs at vdd/2, not at its raised common
    # mode, and the single diffusor's gate goes to vdd, the one voltage a
    # block without a control input has to turn its diffusor on. The single
    # diffusor also runs with its gate moved off the input common mode.
    variable conditions {
        diode_degeneration vdd2 {}
        single_diffusor gate_vdd {}
        single_diffusor gate_m50 -0.05
        single_diffusor gate_m25 -0.025
        single_diffusor gate_p25 0.025
        single_diffusor gate_p50 0.05
    }

    # The condition at which each scheme refused for its bias is held
    variable held {diode_degeneration vdd2 single_diffusor gate_vdd}

    # A band at the pick's conditions under this fraction of the band at the
    # scheme's own conditions, at the same corner, has collapsed
    variable collapse 0.5

    variable bias_columns {scheme sizing ratio condition corner gm0_ns band_mv band_bound tail_node_mv tool_band_mv}
    variable columns {variant target_mv pick sizing ratio area_um2 band_mv band_corner peak_pct least verdict reasons
        basic_pair diode_degeneration single_diffusor symmetric_diffusors two_pairs three_pairs}
    variable cell_columns {cell scheme sizing ratio area_um2 units claim_mv claim_corner claim_peak_pct
        band_mv band_corner band_bound peak_pct peak_corner peak_limit_pct error_pct cached}
}

# Every run at the pick's conditions, as {scheme condition corner}
proc ::amiflatgm::topocheck::plan {} {
    variable conditions
    set result {}
    foreach {scheme condition offset} $conditions {
        foreach corner [dict keys $::amiflatgm::sweep::corners] {
            lappend result [list $scheme $condition $corner]
        }
    }
    return $result
}

# Offset of the diffusor's gate from the input common mode, empty when it is not moved
proc ::amiflatgm::topocheck::offset {scheme condition} {
    variable conditions
    foreach {name label value} $conditions {
        if {$name eq $scheme && $label eq $condition} {
            return $value
        }
    }
    return -code error "no condition $condition of $scheme"
}

# Tail nodes of a scheme cell: the drains of its tail devices
proc ::amiflatgm::topocheck::tail_nodes {cell} {
    set nodes {}
    dict for {name device} [dict get $cell parameters devices] {
        if {[dict get $device role] eq "tail" && [dict get $device drain] ni $nodes} {
            lappend nodes [dict get $device drain]
        }
    }
    if {![llength $nodes]} {
        return -code error "the parameter file of [dict get $cell path] names no tail"
    }
    return $nodes
}

# The dc bench's body for a scheme cell at one condition
#
# The study's body, with the common mode or the diffusor's gate moved, and
# each tail node printed at zero input.
proc ::amiflatgm::topocheck::body {text scheme cell condition} {
    set value [offset $scheme $condition]
    if {$condition eq "vdd2"} {
        set cell [dict replace $cell vcm vdd/2]
    }
    set lines [split [::amiflatgm::study::body $text $scheme $cell] \n]
    if {$scheme eq "single_diffusor"} {
        set gate [expr {$condition eq "gate_vdd" ? "vdd" : "gate"}]
        set lines [::amiflatgm::verify::replace $lines "xdut vdd_cell GND inp inn out nbias cm " \
            "xdut vdd_cell GND inp inn out nbias $gate single_diffusor"]
        if {$value ne ""} {
            set at [lsearch -glob $lines "Vcm cm GND *"]
            set lines [linsert $lines [expr {$at + 1}] "Vgate gate cm $value"]
        }
    }
    set end [lsearch -exact $lines .endc]
    set print {"* print each tail node at zero input"}
    foreach node [tail_nodes $cell] {
        lappend print "let tail_$node = v(xdut.$node)" "let tail_${node}_v = tail_$node\[mid\]" \
            "echo \"tail_node_$node = \$&tail_${node}_v\""
    }
    return [join [linsert $lines $end {*}$print] \n]
}

proc ::amiflatgm::topocheck::run_name {scheme condition corner} {
    return $scheme/$condition/$corner
}

# Figures of one run: the study's dc figures and the least tail node in mV
proc ::amiflatgm::topocheck::read_run {dir cell} {
    set found [::amiflatgm::study::read_dc $dir]
    set path [file join $dir run.log]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set least ""
    foreach node [tail_nodes $cell] {
        set values [regexp -all -inline -line "^tail_node_$node = (\\S+)\\s*$" $text]
        if {[llength $values] != 2 || ![::amiflatgm::fit::is_number [lindex $values 1]]} {
            return -code error "$path gives tail_node_$node [expr {[llength $values] / 2}] times or garbled, not once"
        }
        set value [expr {1e3 * [lindex $values 1]}]
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return [dict merge $found [dict create tail_node_mv $least]]
}

# The tool's band in mV of the single diffusor with its gate moved off the common mode
#
# The diffusor conducts exp(kappa dV / Ut) times as strongly, so the tool's
# supply-aware model takes the effective ratio that much higher.
proc ::amiflatgm::topocheck::tool_band {scheme condition corner parameters points} {
    set value [offset $scheme $condition]
    if {$value eq ""} {
        return ""
    }
    lassign [dict get $::amiflatgm::sweep::corners $corner] process vdd temp
    set point [::amiflatgm::point::lookup $points $process $temp $vdd]
    set kappa [dict get $point kappa]
    set ut [dict get $point ut_v]
    set design [::amiflatgm::study::design $scheme $parameters $kappa]
    dict set design m [expr {[::amiflatgm::range::corrected_ratio [dict get $design m] $point] * exp($kappa * $value / $ut)}]
    set model [::amiflatgm::study::model $scheme $design $ut $kappa [expr {1e-3 * [dict get $point center_mv]}] \
        [dict get $point tail_ratio]]
    return [dict get $model band_mv]
}

# Run every condition, at most jobs at once, and return one row a run
proc ::amiflatgm::topocheck::run {folder kit jobs points} {
    variable root
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "jobs must be a whole number of at least 1, got \"$jobs\""
    }
    ::amiflatgm::fit::library $kit
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not installed"
    }
    set text [::amiflatgm::verify::bench_body [file join $root $::amiflatgm::study::bench]]
    set cells [dict create]
    set queue {}
    foreach item [plan] {
        lassign $item scheme condition corner
        if {![dict exists $cells $scheme]} {
            dict set cells $scheme [::amiflatgm::study::cell $scheme]
        }
        set cell [dict get $cells $scheme]
        set name [run_name $scheme $condition $corner]
        set dir [file join $folder $name]
        file delete -force $dir
        file mkdir $dir
        set channel [open [file join $dir run.spice] w]
        puts -nonewline $channel [::amiflatgm::study::deck $scheme $corner $cell \
            [body $text $scheme $cell $condition] $kit]
        close $channel
        lappend queue [list $name $dir]
    }
    set outcome [::amiflatgm::fit::schedule $queue $jobs topology-check [list ::apply {{cells name dir progress} {
        set cell [dict get $cells [lindex [split $name /] 0]]
        set found [::amiflatgm::topocheck::read_run $dir $cell]
        puts [format "topology-check: %s %s ended, band %.2f mV, tail node %.1f mV" $progress $name \
            [dict get $found band_mv] [dict get $found tail_node_mv]]
        return [list $name $found]
    }} $cells]]
    set failures [dict get $outcome failures]
    if {[llength $failures]} {
        return -code error "[llength $failures] of [llength $queue] runs failed:\n[join $failures \n]"
    }
    set rows {}
    foreach item [plan] {
        lassign $item scheme condition corner
        set found [read_run [file join $folder [run_name $scheme $condition $corner]] [dict get $cells $scheme]]
        set parameters [dict get $cells $scheme parameters]
        set ratio [::amiflatgm::study::drawn_ratio "the parameter file of $scheme" $scheme $parameters]
        lappend rows [dict create scheme $scheme sizing [::amiflatgm::study::sizing $parameters] \
            ratio [expr {$ratio eq "none" ? "" : $ratio}] \
            condition $condition corner $corner gm0_ns [dict get $found gm0_ns] band_mv [dict get $found band_mv] band_bound [dict get $found band_bound] \
            tail_node_mv [dict get $found tail_node_mv] \
            tool_band_mv [tool_band $scheme $condition $corner [dict get $cells $scheme parameters] $points]]
    }
    return $rows
}

# Table of the runs at the pick's conditions
proc ::amiflatgm::topocheck::format_bias_table {rows command {commit ""}} {
    variable bias_columns
    set made [expr {$commit eq "" ? "" : " on commit $commit"}]
    set lines [list "# generated by $command$made, do not edit" [join $bias_columns \t]]
    foreach row $rows {
        lappend lines [join [list [dict get $row scheme] [dict get $row sizing] [dict get $row ratio] \
            [dict get $row condition] [dict get $row corner] \
            [format %.4f [dict get $row gm0_ns]] [format %.2f [dict get $row band_mv]] [dict get $row band_bound] \
            [format %.2f [dict get $row tail_node_mv]] [text [dict get $row tool_band_mv] %.2f ""]] \t]
    }
    return "[join $lines \n]\n"
}

proc ::amiflatgm::topocheck::read_bias_table {path} {
    variable bias_columns
    set rows [::amiflatgm::fit::read_generated $path "topology runs table" $bias_columns \
        {scheme sizing ratio condition corner} {tool_band_mv}]
    if {![llength $rows]} {
        return -code error "topology runs table $path holds no row"
    }
    return $rows
}

# The study's or the runs' rows of one scheme (and condition) by corner
#
# Every corner of the specification must be there exactly once.
proc ::amiflatgm::topocheck::by_corner {rows scheme {condition ""}} {
    set result [dict create]
    foreach row $rows {
        if {[dict get $row scheme] ne $scheme} {
            continue
        }
        if {$condition ne "" && [dict get $row condition] ne $condition} {
            continue
        }
        set corner [dict get $row corner]
        if {[dict exists $result $corner]} {
            return -code error "the table gives $scheme[expr {$condition eq "" ? "" : " ($condition)"}] at $corner twice"
        }
        dict set result $corner $row
    }
    set ordered [dict create]
    foreach corner [dict keys $::amiflatgm::sweep::corners] {
        if {![dict exists $result $corner]} {
            return -code error "the table has no row of $scheme[expr {$condition eq "" ? "" : " ($condition)"}] at $corner"
        }
        dict set ordered $corner [dict get $result $corner]
    }
    return $ordered
}

# Corner of least measured band, ties to the corner listed first
proc ::amiflatgm::topocheck::least_band {corners} {
    ::amiflatgm::verify::worst $corners
}

# Corners where the measured band misses a target in mV
#
# A band that stayed open to the end of the sweep is a lower bound, and a
# lower bound never misses.
proc ::amiflatgm::topocheck::misses {corners target} {
    set result {}
    dict for {corner row} $corners {
        if {![dict get $row band_bound] && [dict get $row band_mv] < $target} {
            lappend result $corner
        }
    }
    return $result
}

# Corners where the tail node lies under 4 Ut
proc ::amiflatgm::topocheck::starved {corners} {
    set result {}
    dict for {corner row} $corners {
        lassign [dict get $::amiflatgm::sweep::corners $corner] process vdd temp
        set floor [expr {1e3 * $::amiflatgm::size::saturation * [::amiflatgm::fit::thermal_voltage $temp]}]
        if {[dict get $row tail_node_mv] < $floor} {
            lappend result [list $corner [dict get $row tail_node_mv] $floor]
        }
    }
    return $result
}

# Corners where the band at the pick's conditions has collapsed against the
# band at the scheme's own conditions, as {corner band own}
proc ::amiflatgm::topocheck::collapsed {corners own} {
    variable collapse
    set result {}
    dict for {corner row} $corners {
        set reference [dict get $own $corner band_mv]
        if {![dict get $row band_bound] && [dict get $row band_mv] < $collapse * $reference} {
            lappend result [list $corner [dict get $row band_mv] $reference]
        }
    }
    return $result
}

# Offered cells by name in the order that the pick tries them
proc ::amiflatgm::topocheck::by_area {cells} {
    set candidates {}
    dict for {name cell} $cells {
        lappend candidates [dict replace $cell candidate $name]
    }
    lmap candidate [::amiflatgm::verify::order $candidates] {dict get $candidate candidate}
}

# Refuse a measured cell that lacks a figure the judgement needs
#
# A cell with a peak limit must hold its measured bands, so that its peak
# is read from every corner.
proc ::amiflatgm::topocheck::check_cell {name cell} {
    set needed {area units claim worst}
    if {[dict exists $cell peak_limit]} {
        lappend needed bands
    }
    foreach key $needed {
        if {![dict exists $cell $key]} {
            return -code error "the measured cell $name holds no $key"
        }
    }
    foreach key {area units} {
        if {![string is double -strict [dict get $cell $key]]} {
            return -code error "the measured cell $name gives $key \"[dict get $cell $key]\""
        }
    }
    foreach key {band_mv corner} {
        if {![dict exists $cell worst $key]} {
            return -code error "the measured cell $name gives no worst $key"
        }
    }
}

# Whether a measured cell keeps its peak limit at every corner, always so without one
proc ::amiflatgm::topocheck::kept {cell} {
    ::amiflatgm::verify::keeps $cell $cell
}

# Whether a measured cell may be picked for a target in mV
proc ::amiflatgm::topocheck::fits {cell target} {
    expr {[::amiflatgm::verify::clears [dict get $cell worst band_mv] $target] && [kept $cell]}
}

# Greatest measured peak of a cell, empty for a cell without bands
proc ::amiflatgm::topocheck::peak_of {cell} {
    if {![dict exists $cell bands]} {
        return ""
    }
    ::amiflatgm::verify::highest [dict get $cell bands]
}

# Why a cell comes before another in the order of the pick
proc ::amiflatgm::topocheck::before {first second} {
    if {abs([dict get $first area] - [dict get $second area]) >= 0.5} {
        return "is smaller"
    }
    if {[dict get $first units] != [dict get $second units]} {
        return "is as small with fewer units"
    }
    if {[dict get $first claim band_mv] != [dict get $second claim band_mv]} {
        return "is as small with a wider model claim"
    }
    return "comes first in the order"
}

# Judge one target of one variant
#
# cells holds each offered cell by its candidate name (area, units, claim,
# worst, and for a band-sized cell peak_limit and bands), refused each
# scheme refused for its bias with its reason, study and bias the rows of
# the scheme study's table and of the runs at the pick's conditions, pick
# the candidate name of the tool's verified pick (empty for none) and target
# the one-sided target in mV. The pick must be the first offered cell in
# the order of area whose measured band clears the target with the guard
# and whose measured peak keeps its limit, and none when no cell does.
# The result holds pick, sizing, ratio, area, worst, peak, least, verdict
# (pass or fail), reasons, texts (one an offered cell and one a refused
# scheme) and summary (one an offered scheme).
proc ::amiflatgm::topocheck::judge {cells refused study bias pick target} {
    variable held
    dict for {name cell} $cells {
        check_cell $name $cell
    }
    set order [by_area $cells]
    set least ""
    foreach name $order {
        if {[fits [dict get $cells $name] $target]} {
            set least $name
            break
        }
    }
    set result [dict create pick $pick least $least texts [dict create] summary [dict create] reasons {} \
        sizing "" ratio "" area "" worst "" peak ""]
    set offered [expr {$pick ne "" && [dict exists $cells $pick]}]
    if {$pick ne "" && !$offered} {
        dict lappend result reasons "the pick $pick was not offered"
    }
    if {$offered} {
        set chosen [dict get $cells $pick]
        foreach key {sizing ratio} {
            if {[dict exists $chosen $key]} {
                dict set result $key [dict get $chosen $key]
            }
        }
        dict set result area [dict get $chosen area]
        dict set result worst [dict get $chosen worst]
        dict set result peak [peak_of $chosen]
    }

    # Name what is wrong with the pick, then the cell that should have been picked
    if {$pick ne $least} {
        if {$offered && ![kept $chosen]} {
            set peak [peak_of $chosen]
            dict lappend result reasons [format "the pick %s peaks %.1f %% over Gm0 at %s, over its %g %% limit" $pick \
                [dict get $peak peak_pct] [dict get $peak corner] [dict get $chosen peak_limit]]
        } elseif {$offered && ![::amiflatgm::verify::clears [dict get $chosen worst band_mv] $target]} {
            dict lappend result reasons [format "the pick %s does not clear +/-%g mV with the guard on its measured band" $pick $target]
        }
        if {$least ne ""} {
            set worst [dict get $cells $least worst]
            if {$pick eq ""} {
                dict lappend result reasons [format "nothing was picked, but %s clears +/-%g mV with %.1f mV at %s" $least $target \
                    [dict get $worst band_mv] [dict get $worst corner]]
            } elseif {$offered && [fits $chosen $target]} {
                dict lappend result reasons [format "the pick is %s, but %s %s and clears +/-%g mV with %.1f mV at %s" $pick \
                    $least [before [dict get $cells $least] $chosen] $target [dict get $worst band_mv] [dict get $worst corner]]
            } else {
                dict lappend result reasons [format "the first cell by area that clears +/-%g mV and keeps its peak is %s, with %.1f mV at %s" \
                    $target $least [dict get $worst band_mv] [dict get $worst corner]]
            }
        }
    }

    # Every offered cell by its measured band and peak, and each offered scheme by its count of each
    set passed 0
    set counts [dict create]
    foreach name $order {
        set cell [dict get $cells $name]
        set worst [dict get $cell worst]
        set band [format "band %.1f mV at %s" [dict get $worst band_mv] [dict get $worst corner]]
        if {$name eq $pick} {
            set status picked
            dict set result texts $name "pick, $band"
            set passed 1
        } elseif {$passed} {
            set status "not tried"
            dict set result texts $name "after the pick, not tried"
        } elseif {![kept $cell]} {
            set status peaked
            set peak [peak_of $cell]
            dict set result texts $name [format "peaked, %s, Gm peaks %.1f %% over Gm0 at %s" $band \
                [dict get $peak peak_pct] [dict get $peak corner]]
        } elseif {[::amiflatgm::verify::clears [dict get $worst band_mv] $target]} {
            set status clear
            dict set result texts $name "clears, $band"
        } else {
            set status short
            dict set result texts $name "short, $band"
        }
        set scheme [expr {[dict exists $cell scheme] ? [dict get $cell scheme] : $name}]
        dict incr counts $scheme
        dict incr counts "$scheme $status"
    }
    foreach scheme [::amiflatgm::schemes::names] {
        if {![dict exists $counts $scheme]} {
            continue
        }
        set parts {}
        foreach status {short peaked clear picked "not tried"} {
            if {[dict exists $counts "$scheme $status"]} {
                lappend parts "[dict get $counts "$scheme $status"] $status"
            }
        }
        set total [dict get $counts $scheme]
        dict set result summary $scheme [format "%d %s: %s" $total [expr {$total == 1 ? "cell" : "cells"}] [join $parts {, }]]
    }

    # Refused for its bias: the circuit must show it at the pick's conditions
    dict for {scheme refusal} $refused {
        set own_corners [by_corner $study $scheme]
        set own [least_band $own_corners]
        set beside [format "at its own conditions band %.2f mV at %s" [dict get $own band_mv] [dict get $own corner]]
        if {![dict exists $held $scheme]} {
            dict set result texts $scheme "refused, $refusal; no run holds it"
            dict lappend result reasons "$scheme was refused ($refusal) and no run holds that refusal"
            continue
        }
        set condition [dict get $held $scheme]
        set corners [by_corner $bias $scheme $condition]
        set low [starved $corners]
        set missed [misses $corners $target]
        set fallen [collapsed $corners $own_corners]
        set worst [least_band $corners]
        set shown [list]
        if {[llength $low]} {
            # Name every starved corner and the figures of the lowest
            set lowest [lindex [lsort -real -index 1 $low] 0]
            lassign $lowest corner value floor
            lappend shown [format "tail node under 4 Ut at %s, least %.1f mV (4 Ut is %.1f mV) at %s" \
                [join [lmap item $low {lindex $item 0}] {, }] $value $floor $corner]
        }
        if {[llength $missed]} {
            lappend shown [format "band %.2f mV at %s misses the target" [dict get $worst band_mv] [dict get $worst corner]]
        }
        if {[llength $fallen]} {
            lassign [lindex $fallen 0] corner value reference
            lappend shown [format "band collapsed to %.2f mV from %.2f mV at its own conditions at %s" \
                $value $reference $corner]
        }
        if {[llength $shown]} {
            dict set result texts $scheme [format "refused, %s; shown at %s: %s; %s" $refusal $condition [join $shown {, }] $beside]
        } else {
            dict set result texts $scheme [format "refused, %s; not shown at %s: band %.2f mV at %s, no collapse, no tail node under 4 Ut; %s" \
                $refusal $condition [dict get $worst band_mv] [dict get $worst corner] $beside]
            dict lappend result reasons "$scheme was refused ($refusal) but at $condition the circuit shows no such refusal"
        }
    }
    dict set result verdict [expr {[llength [dict get $result reasons]] ? "fail" : "pass"}]
    return $result
}

# Measure every offered cell of both variants, once a distinct cell
#
# options hold mmgr, ib, vdd_low, units, fits and cell, as the topology
# command takes them, and given the same as its command line. The result
# holds one entry a variant: its candidates, its refused schemes and its
# measured cells by candidate name, each with the candidate's figures and
# the measurement's worst, bands, peak, folder and cached.
proc ::amiflatgm::topocheck::measure {options given points cache kit jobs} {
    variable control
    set result [dict create]
    foreach variant {plain vcm} {
        set vcm [expr {$variant eq "vcm" ? $control : ""}]
        set judged [::amiflatgm::topology::judge [dict merge $options [dict create target 0.04 vcm $vcm]]]
        set refused [dict create]
        dict for {scheme row} [dict get $judged schemes] {
            if {[dict get $row refusal] ne ""} {
                dict set refused $scheme [dict get $row refusal]
            }
        }
        set candidates [::amiflatgm::cli::candidates $judged $given $points]
        puts [format "topology-check: %s offers %d candidates" [variant_text $variant] [llength $candidates]]
        set cells [dict create]
        foreach candidate $candidates {
            set name [::amiflatgm::verify::label_of $candidate]
            if {[dict exists $cells $name]} {
                return -code error "two candidates [variant_text $variant] share the name $name"
            }
            set measured [::amiflatgm::verify::measure $candidate $cache $kit $jobs topology-check]

            set peak [::amiflatgm::verify::highest [dict get $measured bands]]
            dict set cells $name [dict merge [dict filter $candidate key name scheme sizing ratio area units claim peak_limit] \
                [dict filter $measured key worst bands folder cached] [dict create peak $peak]]
            puts [format "topology-check: %s cell %s, worst band %.1f mV at %s, Gm peak %.2f %% at %s, model claim %.2f mV at %s" \
                $variant $name [dict get $measured worst band_mv] [dict get $measured worst corner] \
                [dict get $peak peak_pct] [dict get $peak corner] [dict get $candidate claim band_mv] [dict get $candidate claim corner]]
        }
        dict set result $variant [dict create candidates $candidates refused $refused cells $cells]
    }
    return $result
}

# Judge the tool's verified pick at every target with and without the control voltage
#
# The picks come from the cache of measure, so nothing runs again, and
# their progress goes to the channel given.
proc ::amiflatgm::topocheck::check {measured study bias cache kit channel} {
    variable targets
    set lines {}
    set saved $::amiflatgm::fit::output
    set ::amiflatgm::fit::output $channel
    try {
        foreach variant {plain vcm} {
            set entry [dict get $measured $variant]
            foreach target $targets {
                set outcome [::amiflatgm::verify::pick [dict get $entry candidates] $target $cache $kit 1 "topology-check $variant"]
                set pick [dict get $outcome pick]
                foreach tried [dict get $outcome tried] {
                    if {[dict exists $tried measured] && ![dict get $tried measured cached]} {
                        return -code error "the pick at +/-$target mV ran [::amiflatgm::verify::label_of $tried] again"
                    }
                }
                set pick [expr {$pick eq "" ? "" : [::amiflatgm::verify::label_of $pick]}]
                set line [judge [dict get $entry cells] [dict get $entry refused] $study $bias $pick $target]
                lappend lines [dict merge $line [dict create variant $variant target $target]]
            }
        }
    } finally {
        set ::amiflatgm::fit::output $saved
    }
    return $lines
}

proc ::amiflatgm::topocheck::variant_text {variant} {
    variable control
    return [expr {$variant eq "vcm" ? "with --vcm $control" : "without --vcm"}]
}

# Table of the check, one line a variant and target
#
# Each scheme's column counts its offered cells by their verdict, or
# gives its refusal as the runs at the pick's conditions show it.
proc ::amiflatgm::topocheck::format_table {lines command {commit ""}} {
    variable columns
    set made [expr {$commit eq "" ? "" : " on commit $commit"}]
    set out [list "# generated by $command$made, do not edit" [join $columns \t]]
    foreach line $lines {
        set worst [dict get $line worst]
        set peak [dict get $line peak]
        set row [list [dict get $line variant] [dict get $line target] [dict get $line pick] \
            [dict get $line sizing] [dict get $line ratio] [text [dict get $line area] %.1f ""] \
            [text [expr {$worst eq "" ? "" : [dict get $worst band_mv]}] %.1f ""] \
            [expr {$worst eq "" ? "" : [dict get $worst corner]}] \
            [text [expr {$peak eq "" ? "" : [dict get $peak peak_pct]}] %.2f ""] \
            [dict get $line least] [dict get $line verdict] [join [dict get $line reasons] {; }]]
        foreach scheme [::amiflatgm::schemes::names] {
            if {[dict exists $line summary $scheme]} {
                lappend row [dict get $line summary $scheme]
            } elseif {[dict exists $line texts $scheme]} {
                lappend row [dict get $line texts $scheme]
            } else {
                lappend row ""
            }
        }
        lappend out [join $row \t]
    }
    return "[join $out \n]\n"
}

proc ::amiflatgm::topocheck::read_table {path} {
    variable columns
    set numbers {target_mv area_um2 band_mv peak_pct}
    set words [lmap column $columns {expr {$column in $numbers ? [continue] : $column}}]
    set rows [::amiflatgm::fit::read_generated $path "topology check table" [lrange $columns 0 end] $words \
        [lrange $numbers 1 end]]
    if {![llength $rows]} {
        return -code error "topology check table $path holds no row"
    }
    foreach row $rows {
        if {[dict get $row verdict] ni {pass fail}} {
            return -code error "garbled topology check table $path: verdict \"[dict get $row verdict]\" at [dict get $row target_mv] mV"
        }
    }
    return $rows
}

# Error in percent of a cell's model claim against its measured band
proc ::amiflatgm::topocheck::claim_error {cell} {
    set band [dict get $cell worst band_mv]
    expr {100.0 * ([dict get $cell claim band_mv] - $band) / $band}
}

# Table of the measured cells, one line a variant and cell
proc ::amiflatgm::topocheck::format_cells {measured command {commit ""}} {
    variable cell_columns
    set made [expr {$commit eq "" ? "" : " on commit $commit"}]
    set out [list "# generated by $command$made, do not edit" [join [concat variant $cell_columns] \t]]
    dict for {variant entry} $measured {
        foreach name [by_area [dict get $entry cells]] {
            set cell [dict get $entry cells $name]
            set worst [dict get $cell worst]
            set claim [dict get $cell claim]
            lappend out [join [list $variant $name [dict get $cell scheme] [dict get $cell sizing] [dict get $cell ratio] \
                [format %.1f [dict get $cell area]] [dict get $cell units] \
                [format %.2f [dict get $claim band_mv]] [dict get $claim corner] [format %.2f [dict get $claim peak_pct]] \
                [format %.1f [dict get $worst band_mv]] [dict get $worst corner] [dict get $worst bound] \
                [format %.2f [dict get $cell peak peak_pct]] [dict get $cell peak corner] \
                [expr {[dict exists $cell peak_limit] ? [format %g [dict get $cell peak_limit]] : ""}] \
                [format %.1f [claim_error $cell]] [dict get $cell cached]] \t]
        }
    }
    return "[join $out \n]\n"
}

# Runs of equal pick and verdict, as {variant first last line}
proc ::amiflatgm::topocheck::spans {lines} {
    set result {}
    set open ""
    foreach line $lines {
        set signature [list [dict get $line variant] [dict get $line pick] [dict get $line verdict] [dict get $line reasons]]
        if {$open ne "" && [lindex $open 0] eq $signature} {
            lset open 2 [dict get $line target]
            continue
        }
        if {$open ne ""} {
            lappend result [lrange $open 1 end]
        }
        set open [list $signature [dict get $line target] [dict get $line target] $line]
    }
    if {$open ne ""} {
        lappend result [lrange $open 1 end]
    }
    return $result
}

# Report of the check in Markdown
#
# The facts hold command, commit, dirty, runs, cells, cell_runs, earlier_cells, jobs, seconds,
# table, cells_table, bias_table and study_commit.
proc ::amiflatgm::topocheck::format_report {lines measured bias facts} {
    variable targets
    variable control
    set state [expr {[dict get $facts dirty] ? "with uncommitted changes in the tree" : "with a clean tree"}]
    set guard [format %g [expr {100 * $::amiflatgm::verify::guard}]]
    set corners [dict size $::amiflatgm::verify::corners]
    set limit [format %g $::amiflatgm::band::peak]
    set out [list "<!-- generated by [dict get $facts command], do not edit -->" "# Topology check" "" \
        "This report holds each pick of \`amiflatgm topology\` against its candidates on transistors. At every one-sided target from [lindex $targets 0] to [lindex $targets end] mV in 0.5 mV steps (MMGR 0.9, the other options at their defaults), once without \`--vcm\` and once with \`--vcm $control\`, so that the single diffusor is offered, it takes the tool's verified pick. Every scheme that the tool does not refuse is offered in two sizings. The flat sizing draws the scheme's flat cell. The band sizing draws one cell at every whole-unit ratio within the unit limit whose model Gm peaks at most $limit % over Gm0 at every corner, leaving out the flat cell's own ratio. A scheme without a ratio offers its flat cell alone. The tool orders the candidates by area, with areas within 0.5 um2 taken as equal, then by fewer units, then by the wider model claim, and measures each on its schematic with the ratio sweep's dc bench at the $corners corners of the specification and the crossings. The pick is the first whose least band clears the target by $guard % and, for a band-sized cell, whose measured Gm peak stays within $limit % of Gm0 at every corner." \
        "" \
        "The check measures every offered cell, not only those that the tool tried, and the pick must then be the first cell in that order whose measured band clears the target with the guard and whose measured peak keeps its limit, or none when no cell does. A cell that the model screened out is held to the same rule, so a screen that drops a cell which would have cleared fails the target. Each scheme refused for its bias must show that refusal on transistors, in its committed flat cell, at the pick's conditions, with the inputs at vdd/2 and no control voltage: diode degeneration runs at vdd/2 instead of its raised common mode, and the single diffusor with its gate on vdd, the one voltage a block without a control input has to turn its diffusor on. It shows its refusal at some corner of the specification with a tail node under 4 Ut, a band that misses the target, or a band that collapses to under half of its band at its own conditions (the scheme study's table, [dict get $facts study_commit])." \
        "" \
        "Every area is the cell's estimate from the row and overhead model of the committed cell, whose layout confirmed it (1549.5 um2 estimated against the 1555.5 um2 that sign-off measures on its GDS). The flat symmetric-diffusor cell is that cell, and no other candidate has a layout. A peak is the greatest rise of Gm over Gm0 at any of the $corners corners, in percent." \
        "" \
        "The check ran as \`[dict get $facts command]\` on commit [dict get $facts commit] $state, [dict get $facts jobs] runs at once, in [format %.0f [dict get $facts seconds]] s: [dict get $facts cell_runs] runs of the [dict get $facts cells] distinct offered cells, each distinct cell once[expr {[dict get $facts earlier_cells] ? ", with [dict get $facts earlier_cells] cells taken from the cache of an earlier run and not run again" : ""}], and [dict get $facts runs] runs at the pick's conditions. The cells are in \`[dict get $facts cells_table]\`, the runs at the pick's conditions in \`[dict get $facts bias_table]\` and every target in \`[dict get $facts table]\`." \
        "" "## The cells and the model's claims" "" \
        "The model claim is the tool's supply-aware band at its corner of least band over the same $corners corners. It decides no pick. It only screens out a cell whose claim lies more than [format %g [expr {100 * $::amiflatgm::verify::screen}]] % under the target, which the tool then never simulates. Each error is (claim - measured) / measured. Every cell is listed once, in the order of the pick." "" \
        "| Cell | Sizing | Ratio | Area (um2) | Units | Claim (mV) | Measured band (mV) | Corner | Error (%) | Peak (%) | Peak corner | Offered |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]

    # List each distinct cell once, with the variants that offer it
    set distinct [dict create]
    set variants [dict create]
    dict for {variant entry} $measured {
        dict for {name cell} [dict get $entry cells] {
            set key [list $name [dict get $cell folder]]
            dict set distinct $key $cell
            dict lappend variants $key $variant
        }
    }
    foreach key [by_area $distinct] {
        set cell [dict get $distinct $key]
        set worst [dict get $cell worst]
        set peak [dict get $cell peak]
        set offered [dict get $variants $key]
        set peak_text [format %.2f [dict get $peak peak_pct]]
        if {![kept $cell]} {
            set peak_text "**$peak_text** (over its [format %g [dict get $cell peak_limit]] % limit)"
        }
        lappend out [format "| %s | %s | %s | %.1f | %d | %.2f | %s%.1f | %s | %+.1f | %s | %s | %s |" [lindex $key 0] \
            [dict get $cell sizing] [text_or [dict get $cell ratio] -] [dict get $cell area] [dict get $cell units] \
            [dict get $cell claim band_mv] [expr {[dict get $worst bound] ? ">= " : ""}] [dict get $worst band_mv] \
            [dict get $worst corner] [claim_error $cell] $peak_text [dict get $peak corner] \
            [expr {[llength $offered] == [dict size $measured] ? "both" : [join [lmap variant $offered {variant_text $variant}] {, }]}]]
    }

    # One table a variant, a row each run of equal picks
    foreach variant {plain vcm} {
        lappend out "" "## [string totitle [variant_text $variant] 0 0]" "" \
            "| Targets (mV) | Pick | Sizing | Ratio | Area (um2) | Measured band (mV) | Corner | Peak (%) | Verdict |" \
            "|---|---|---|---|---|---|---|---|---|"
        foreach span [spans $lines] {
            lassign $span first last line
            if {[dict get $line variant] ne $variant} {
                continue
            }
            set worst [dict get $line worst]
            set peak [dict get $line peak]
            lappend out [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
                [expr {$first eq $last ? $first : "$first to $last"}] \
                [expr {[dict get $line pick] eq "" ? "none, the tool exits 1" : [dict get $line pick]}] \
                [text_or [dict get $line sizing] -] [text_or [dict get $line ratio] -] \
                [area_text [dict get $line pick] [dict get $line area]] \
                [text [expr {$worst eq "" ? "" : [dict get $worst band_mv]}] %.1f -] \
                [expr {$worst eq "" ? "-" : [dict get $worst corner]}] \
                [text [expr {$peak eq "" ? "" : [dict get $peak peak_pct]}] %.2f -] \
                [expr {[dict get $line verdict] eq "pass" ? "pass" : "**fail**: [join [dict get $line reasons] {; }]"}]]
        }
        lappend out "" "Schemes refused for their bias, as the circuit showed them at the last target:" ""
        set last ""
        foreach line $lines {
            if {[dict get $line variant] eq $variant} {
                set last $line
            }
        }
        foreach scheme [::amiflatgm::schemes::names] {
            if {[dict exists $last texts $scheme] && [string match refused* [dict get $last texts $scheme]]} {
                lappend out "- $scheme: [dict get $last texts $scheme]"
            }
        }
    }
    set drawn "the committed cell"
    foreach row $bias {
        if {[dict get $row scheme] eq "single_diffusor"} {
            set drawn [format "the committed %s cell (ratio %s)" [dict get $row sizing] [text_or [dict get $row ratio] none]]
            break
        }
    }
    lappend out "" "## The single diffusor with its gate off the input common mode" "" \
        "The paper warns that the single diffusor's range falls as its gate leaves the input common mode. The runs move the gate of $drawn by 25 and 50 mV either way at every corner of the specification. The tool's band is its supply-aware model at an effective ratio exp(kappa dV / Ut) times the cell's, since the diffusor then conducts that much more or less strongly. Each error is (tool - measured) / measured." "" \
        "| Gate offset (mV) | Corner | Measured band (mV) | Tool (mV) | Error (%) | Tail node (mV) | Gm0 (nS) |" "|---|---|---|---|---|---|---|"
    foreach row $bias {
        if {[dict get $row scheme] ne "single_diffusor" || ![string match gate_* [dict get $row condition]]} {
            continue
        }
        set measured_band [format %.2f [dict get $row band_mv]]
        if {[dict get $row band_bound]} {
            set measured_band ">= $measured_band"
        }
        set tool [dict get $row tool_band_mv]
        set offset [offset single_diffusor [dict get $row condition]]
        set error ""
        if {$tool ne "" && ![dict get $row band_bound]} {
            set error [expr {100.0 * ($tool - [dict get $row band_mv]) / [dict get $row band_mv]}]
        }
        lappend out [format "| %s | %s | %s | %s | %s | %.1f | %.2f |" \
            [text [expr {$offset eq "" ? "" : 1e3 * $offset}] %+g "on vdd"] [dict get $row corner] $measured_band \
            [text $tool %.2f -] [text $error %+.1f -] [dict get $row tail_node_mv] [dict get $row gm0_ns]]
    }
    return "[join $out \n]\n"
}

# First line of a file
proc ::amiflatgm::topocheck::first_line {path} {
    lindex [::amiflatgm::crossings::lines_of $path "$path is missing"] 0
}

# Targets of the amiflatgm:topology rows of a pending list
proc ::amiflatgm::topocheck::pending_rows {path} {
    set result {}
    foreach key [::amiflatgm::crossings::pending_keys $path] {
        if {[regexp {^amiflatgm:topology:(\S+)$} $key -> target]} {
            lappend result $target
        }
    }
    return $result
}

# A number in a format, or the text given for none
proc ::amiflatgm::topocheck::text {value format none} {
    if {$value eq ""} {
        return $none
    }
    return [format $format $value]
}

# A text, or the text given for none
proc ::amiflatgm::topocheck::text_or {value none} {
    expr {$value eq "" ? $none : $value}
}

# Area of a pick as the report gives it, with the layout's where the pick has one
proc ::amiflatgm::topocheck::area_text {name area} {
    if {$area eq ""} {
        return -
    }
    if {$name eq "symmetric_diffusors"} {
        return [format "%.1f (layout 1555.5)" $area]
    }
    return [format %.1f $area]
}
