# Stretch rows of a sign-off run

namespace eval ::amiflatgm::stretch {
    # The word of each block's own pending rows, amiflatgm:WORD:ROW:CORNER
    variable words {gmc_lowpass filter}
}

# Figures that signoff wrote for every row and corner, from values.csv
#
# The result is a list of dicts with row, corner, value, unit and netlist. A
# line of another shape, a value that is not a number and a row given twice
# at one corner are refused.
proc ::amiflatgm::stretch::read_values {path} {
    set result {}
    set seen {}
    foreach record [::amiflatgm::crossings::value_lines $path "the sign-off run left no figures ($path is missing)"] {
        lassign $record number row corner value unit netlist
        if {"$row $corner" in $seen} {
            return -code error "garbled figures: $path gives $row at $corner twice"
        }
        lappend seen "$row $corner"
        lappend result [dict create row $row corner $corner value $value unit $unit netlist $netlist]
    }
    return $result
}

# A figure as the pending list gives it, two decimals and the unit
proc ::amiflatgm::stretch::figure_text {value unit} {
    return "[format %.2f $value] $unit"
}

# Judge every bounded stretch row of a block at every corner against its own pending rows
#
# The result holds lines, one a row and corner, problems and the count of
# listed misses. A miss that no
# row lists, a listed row whose figure meets its window (a stale row), a
# listed row whose reason does not give the run's figure, a row of no
# bounded stretch row or corner, a figure from before extraction and a
# corner without a figure are each a problem. A stretch row that no bench
# measures must be named as "row NAME" by an own row of the block, and such
# a row is stale once a bench measures it.
proc ::amiflatgm::stretch::check {config values pending} {
    variable words
    set block [dict get $config name]
    if {![dict exists $words $block]} {
        return -code error "block $block has no own pending rows for its stretch rows"
    }
    set prefix amiflatgm:[dict get $words $block]
    set corners [::amiflatgm::crossings::names [dict get $config corners]]
    set lines {}
    set problems {}
    set misses 0

    # Own rows of the block, by key
    set listed [dict create]
    foreach row $pending {
        lassign $row key reason
        if {[string match $prefix:* $key]} {
            dict set listed $key $reason
        }
    }

    # Bounded stretch rows and the figures of each
    set bounded [dict create]
    foreach spec [dict get $config specs] {
        if {[::amiflatgm::crossings::is_stretch $spec]
                && ([dict exists $spec min] || [dict exists $spec max])} {
            dict set bounded [dict get $spec name] $spec
        }
    }
    if {![dict size $bounded]} {
        return -code error "configuration of $block has no stretch row with a limit, so there is nothing to judge"
    }
    set found [dict create]
    foreach record $values {
        if {[dict exists $bounded [dict get $record row]]} {
            dict set found [dict get $record row] [dict get $record corner] $record
        }
    }

    dict for {name spec} $bounded {
        set window [::amiflatgm::crossings::limit_text $spec]

        # An unmeasured row must stand under the part that will measure it
        if {![dict exists $found $name]} {
            set covering [dict keys [dict filter $listed script {key reason} {
                regexp "\\mrow $name\\M" $reason
            }]]
            if {[llength $covering]} {
                lappend lines "$name not measured, listed under [join $covering {, }]"
            } else {
                lappend problems "$name is measured by no bench, and no $prefix row names it as row $name"
            }
            continue
        }

        # A row that names it as unmeasured is stale once it is measured
        dict for {key reason} $listed {
            if {[llength [split $key :]] != 4 && [regexp "\\mrow $name\\M" $reason]} {
                lappend problems "$key still stands for row $name, which is now measured"
            }
        }

        foreach corner $corners {
            set key $prefix:$name:$corner
            if {![dict exists $found $name $corner]} {
                lappend problems "$name has no figure at $corner"
                continue
            }
            set record [dict get $found $name $corner]
            set value [dict get $record value]
            set unit [dict get $record unit]
            set text [figure_text $value $unit]
            if {[dict get $record netlist] ne "layout"} {
                lappend problems "$name at $corner comes from the [dict get $record netlist] netlist, not after extraction"
                continue
            }
            set margin [::amiflatgm::crossings::margin $spec $value]
            if {$margin >= 0} {
                lappend lines "$name at $corner $text, met ($window)"
                if {[dict exists $listed $key]} {
                    lappend problems "$key is listed, but $name meets its window at $corner with $text"
                }
                continue
            }
            set shortfall [format "%.2f" [expr {-$margin}]]
            if {![dict exists $listed $key]} {
                lappend problems "$name missed at $corner with $text ($window), and no row $key is listed"
                continue
            }
            if {[string first $text [dict get $listed $key]] < 0} {
                lappend problems "$key does not give the run's figure $text"
            }
            incr misses
            lappend lines "$name at $corner $text, missed by $shortfall $unit ($window), listed as $key"
        }
    }

    # Every own row of a row and a corner must name a bounded stretch row and a corner
    foreach key [dict keys $listed] {
        set parts [split $key :]
        if {[llength $parts] != 4} {
            continue
        }
        lassign $parts -> -> name corner
        if {![dict exists $bounded $name] || $corner ni $corners} {
            lappend problems "$key names no bounded stretch row and corner of $block"
        }
    }
    return [dict create lines $lines problems $problems misses $misses]
}
