# Topology check: each choice of the topology command held against the scheme cells

namespace eval ::amiflatgm::topocheck {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # One-sided targets in mV, and the common-mode control voltage that offers the single diffusor
    variable targets {15 20 25 30 35 40 45 50 55 60}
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

    variable bias_columns {scheme condition corner gm0_ns band_mv band_bound tail_node_mv tool_band_mv}
    variable columns {variant target_mv pick area_um2 worst_mv worst_corner pick_meets verdict
        basic_pair diode_degeneration single_diffusor symmetric_diffusors two_pairs three_pairs}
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
        lappend rows [dict create scheme $scheme condition $condition corner $corner \
            gm0_ns [dict get $found gm0_ns] band_mv [dict get $found band_mv] band_bound [dict get $found band_bound] \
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
        lappend lines [join [list [dict get $row scheme] [dict get $row condition] [dict get $row corner] \
            [format %.4f [dict get $row gm0_ns]] [format %.2f [dict get $row band_mv]] [dict get $row band_bound] \
            [format %.2f [dict get $row tail_node_mv]] [text [dict get $row tool_band_mv] %.2f ""]] \t]
    }
    return "[join $lines \n]\n"
}

proc ::amiflatgm::topocheck::read_bias_table {path} {
    variable bias_columns
    set rows [::amiflatgm::fit::read_generated $path "topology runs table" $bias_columns \
        {scheme condition corner} {tool_band_mv}]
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
    set best ""
    dict for {corner row} $corners {
        if {$best eq "" || [dict get $row band_mv] < [dict get $best band_mv]} {
            set best [dict replace $row corner $corner]
        }
    }
    return $best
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

# Judge one target of one variant
#
# judged is the topology command's result, study and bias the rows of the
# scheme study's table and of the runs at the pick's conditions, target in
# mV. The result holds pick, area, worst, pick_meets, verdict (pass or
# fail) and a text for each scheme.
proc ::amiflatgm::topocheck::judge {judged study bias target} {
    variable held
    set choice [dict get $judged choice]
    set result [dict create pick $choice texts [dict create] reasons {}]
    if {$choice eq ""} {
        dict set result area ""
        dict set result worst ""
        dict set result pick_meets 0
        dict lappend result reasons "no scheme was picked"
    } else {
        set corners [by_corner $study $choice]
        set worst [least_band $corners]
        set missed [misses $corners $target]
        dict set result area [dict get $judged schemes $choice area]
        dict set result worst $worst
        dict set result pick_meets [expr {![llength $missed]}]
        if {[llength $missed]} {
            dict lappend result reasons [format "the pick %s misses +/-%g mV at %s" $choice $target [join $missed {, }]]
        }
        dict set result texts $choice [format "pick, band %.2f mV at %s" [dict get $worst band_mv] [dict get $worst corner]]
    }
    dict for {scheme row} [dict get $judged schemes] {
        if {$scheme eq $choice} {
            continue
        }
        set own_corners [by_corner $study $scheme]
        set own [least_band $own_corners]
        set beside [format "at its own conditions band %.2f mV at %s" [dict get $own band_mv] [dict get $own corner]]
        if {[dict get $row refusal] ne ""} {
            # Refused for its bias: the circuit must show it at the pick's conditions
            if {![dict exists $held $scheme]} {
                dict set result texts $scheme "refused, [dict get $row refusal]; no run holds it"
                dict lappend result reasons "$scheme was refused ([dict get $row refusal]) and no run holds that refusal"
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
                dict set result texts $scheme [format "refused, %s; shown at %s: %s; %s" [dict get $row refusal] \
                    $condition [join $shown {, }] $beside]
            } else {
                dict set result texts $scheme [format "refused, %s; not shown at %s: band %.2f mV at %s, no collapse, no tail node under 4 Ut; %s" \
                    [dict get $row refusal] $condition [dict get $worst band_mv] [dict get $worst corner] $beside]
                dict lappend result reasons "$scheme was refused ([dict get $row refusal]) but at $condition the circuit shows no such refusal"
            }
        } elseif {![dict get $row meets]} {
            # Refused on range: the circuit must miss the target somewhere
            set corners [by_corner $study $scheme]
            set missed [misses $corners $target]
            set worst [least_band $corners]
            if {[llength $missed]} {
                dict set result texts $scheme [format "refused on range, misses at %s: band %.2f mV at %s" \
                    [join $missed {, }] [dict get $worst band_mv] [dict get $worst corner]]
            } else {
                dict set result texts $scheme [format "refused on range, but meets at every corner: band %.2f mV at %s" \
                    [dict get $worst band_mv] [dict get $worst corner]]
                dict lappend result reasons "$scheme was refused on range but meets +/-$target mV at every corner"
            }
        } else {
            dict set result texts $scheme [format "meets, larger (%.0f um2), not judged; %s" [dict get $row area] $beside]
        }
    }
    dict set result verdict [expr {[llength [dict get $result reasons]] ? "fail" : "pass"}]
    return $result
}

# Judge every target with and without the control voltage
#
# options hold mmgr, ib, vdd_low, units, fits and cell, as the topology
# command takes them. The result holds one line a variant and target.
proc ::amiflatgm::topocheck::check {study bias options} {
    variable targets
    variable control
    set lines {}
    foreach variant {plain vcm} {
        set vcm [expr {$variant eq "vcm" ? $control : ""}]
        foreach target $targets {
            set judged [::amiflatgm::topology::judge [dict merge $options [dict create target [expr {$target / 1e3}] vcm $vcm]]]
            lappend lines [dict merge [judge $judged $study $bias $target] [dict create variant $variant target $target]]
        }
    }
    return $lines
}

# Targets that fail in any variant, each with its reasons
proc ::amiflatgm::topocheck::failing {lines} {
    set result [dict create]
    foreach line $lines {
        if {[dict get $line verdict] ne "pass"} {
            foreach reason [dict get $line reasons] {
                dict lappend result [dict get $line target] "[variant_text [dict get $line variant]]: $reason"
            }
        }
    }
    return $result
}

proc ::amiflatgm::topocheck::variant_text {variant} {
    variable control
    return [expr {$variant eq "vcm" ? "with --vcm $control" : "without --vcm"}]
}

# Table of the check, one line a variant and target
proc ::amiflatgm::topocheck::format_table {lines command {commit ""}} {
    variable columns
    set made [expr {$commit eq "" ? "" : " on commit $commit"}]
    set out [list "# generated by $command$made, do not edit" [join $columns \t]]
    foreach line $lines {
        set worst [dict get $line worst]
        set row [list [dict get $line variant] [dict get $line target] [dict get $line pick] \
            [text [dict get $line area] %.1f ""] \
            [text [expr {$worst eq "" ? "" : [dict get $worst band_mv]}] %.2f ""] \
            [expr {$worst eq "" ? "" : [dict get $worst corner]}] [dict get $line pick_meets] [dict get $line verdict]]
        foreach scheme [::amiflatgm::schemes::names] {
            lappend row [expr {[dict exists $line texts $scheme] ? [dict get $line texts $scheme] : ""}]
        }
        lappend out [join $row \t]
    }
    return "[join $out \n]\n"
}

proc ::amiflatgm::topocheck::read_table {path} {
    variable columns
    set words [lsearch -all -inline -not -regexp $columns {^(target_mv|area_um2|worst_mv|pick_meets)$}]
    set rows [::amiflatgm::fit::read_generated $path "topology check table" [lrange $columns 0 end] $words {area_um2 worst_mv}]
    if {![llength $rows]} {
        return -code error "topology check table $path holds no row"
    }
    return $rows
}

# Report of the check in Markdown
#
# The facts hold command, commit, dirty, runs, jobs, seconds, table,
# bias_table and study_commit.
proc ::amiflatgm::topocheck::format_report {lines bias facts} {
    variable targets
    variable control
    set state [expr {[dict get $facts dirty] ? "with uncommitted changes in the tree" : "with a clean tree"}]
    set out [list "<!-- generated by [dict get $facts command], do not edit -->" "# Topology check" "" \
        "This report holds each choice of \`amiflatgm topology\` against the scheme cells on transistors. At each one-sided target of [join $targets {, }] mV (MMGR 0.9, the other options at their defaults), once without \`--vcm\` and once with \`--vcm $control\`, so that the single diffusor is offered, it takes the tool's pick and judges it with the specification's band definition: the input on the worse side up to which Gm stays within 10 % of Gm0. The measured bands are the scheme study's (\`doc/schemes.tsv\`, [dict get $facts study_commit]), each cell at its own conditions at the five corners of the specification." \
        "" \
        "The pick must meet its target at all five corners. Each scheme that the tool refused is held to the reason it was refused. A scheme refused on range must miss the target at some corner. A scheme refused for its bias must show that refusal on transistors at the pick's conditions, with the inputs at vdd/2 and no control voltage: diode degeneration runs at vdd/2 instead of its raised common mode, and the single diffusor with its gate on vdd, the one voltage a block without a control input has to turn its diffusor on. It shows its refusal at some corner with a tail node under 4 Ut, a band that misses the target, or a band that collapses to under half of its band at its own conditions at the same corner. Its figures at its own conditions are given beside and judge nothing. A scheme that meets the target but is larger than the pick is not judged." \
        "" \
        "Every area is the scheme cell's estimate from the row and overhead model of the committed cell, whose layout confirmed it (1549.5 um2 estimated against the 1555.5 um2 that sign-off measures on its GDS). Symmetric diffusors are that cell; none of the other five scheme cells has a layout, and each of their areas says so." \
        "" \
        "The [dict get $facts runs] runs at the pick's conditions were made with \`[dict get $facts command]\` on commit [dict get $facts commit] $state, [dict get $facts jobs] at once, in [format %.0f [dict get $facts seconds]] s, with the ratio sweep's dc bench over +/-250 mV in 0.1 mV steps. Their figures are in \`[dict get $facts bias_table]\`, and the lines below in \`[dict get $facts table]\`."]
    foreach variant {plain vcm} {
        lappend out "" "## [string totitle [variant_text $variant] 0 0]" "" \
            "| Target (mV) | Pick | Area (um2) | Worst band (mV) | Corner | Verdict | Refused schemes and what the circuit showed |" \
            "|---|---|---|---|---|---|---|"
        foreach line $lines {
            if {[dict get $line variant] ne $variant} {
                continue
            }
            set worst [dict get $line worst]
            set notes {}
            foreach scheme [::amiflatgm::schemes::names] {
                if {[dict exists $line texts $scheme] && [string match refused* [dict get $line texts $scheme]]} {
                    lappend notes "$scheme: [dict get $line texts $scheme]"
                }
            }
            lappend out [format "| %s | %s | %s | %s | %s | %s | %s |" [dict get $line target] [dict get $line pick] \
                [area_text [dict get $line pick] [dict get $line area]] \
                [text [expr {$worst eq "" ? "" : [dict get $worst band_mv]}] %.2f -] \
                [expr {$worst eq "" ? "-" : [dict get $worst corner]}] \
                [expr {[dict get $line verdict] eq "pass" ? "pass" : "**fail**: [join [dict get $line reasons] {; }]"}] \
                [join $notes {<br>}]]
        }
    }
    lappend out "" "## The single diffusor with its gate off the input common mode" "" \
        "The paper warns that the single diffusor's range falls as its gate leaves the input common mode. The runs move the gate by 25 and 50 mV either way at every corner. The tool's band is its supply-aware model at an effective ratio exp(kappa dV / Ut) times the cell's, since the diffusor then conducts that much more or less strongly. Each error is (tool - measured) / measured." "" \
        "| Gate offset (mV) | Corner | Measured band (mV) | Tool (mV) | Error (%) | Tail node (mV) | Gm0 (nS) |" "|---|---|---|---|---|---|---|"
    foreach row $bias {
        if {[dict get $row scheme] ne "single_diffusor" || ![string match gate_* [dict get $row condition]]} {
            continue
        }
        set measured [format %.2f [dict get $row band_mv]]
        if {[dict get $row band_bound]} {
            set measured ">= $measured"
        }
        set tool [dict get $row tool_band_mv]
        set offset [offset single_diffusor [dict get $row condition]]
        set error ""
        if {$tool ne "" && ![dict get $row band_bound]} {
            set error [expr {100.0 * ($tool - [dict get $row band_mv]) / [dict get $row band_mv]}]
        }
        lappend out [format "| %s | %s | %s | %s | %s | %.1f | %.2f |" \
            [text [expr {$offset eq "" ? "" : 1e3 * $offset}] %+g "on vdd"] [dict get $row corner] $measured \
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

# Area of a pick as the report gives it, saying where it comes from
proc ::amiflatgm::topocheck::area_text {scheme area} {
    if {$area eq ""} {
        return -
    }
    if {$scheme eq "symmetric_diffusors"} {
        return [format "%.1f (estimate; the committed cell's layout measures 1555.5)" $area]
    }
    return [format "%.1f (estimate from the committed cell's row and overhead model; no layout)" $area]
}
