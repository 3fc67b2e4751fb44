# Corner crossings

package require csv

namespace eval ::amiflatgm::crossings {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Blocks in the order run and reported, each with its crossing configuration
    variable blocks {
        symdiff_ota signoff/crossings/symdiff_ota.toml
        gmc_lowpass signoff/crossings/gmc_lowpass.toml
    }

    # The cell whose Gm0 and range the tool predicts, and its parameter file
    variable cell symdiff_ota
    variable parameters cells/symdiff_ota/symdiff_ota.params

    # Figures of the cell's benches that the predictions are held against
    variable measured_gm0 gmtool.gm0_ns
    variable measured_range dc.flat_mv

    # The specification's band, and the end of the dc bench's sweep
    #
    # A side of the dc bench that never leaves the band ends at the sweep
    # end, so a range there is only a lower bound and is never scored.
    variable band 0.1
    variable sweep_end_mv 100

    variable pending signoff/pending
}

# Lines of a file that must be there
proc ::amiflatgm::crossings::lines_of {path missing} {
    if {![file isfile $path]} {
        return -code error $missing
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Decimal number, refusing anything else, Inf and NaN included
proc ::amiflatgm::crossings::is_number {text} {
    ::amiflatgm::fit::is_number $text
}

# One TOML value of the forms the configurations use
#
# Strings, numbers, true and false, lists of those and inline tables of
# them. Anything else is refused, so that a line is never half read.
proc ::amiflatgm::crossings::scalar {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[is_number $text]} {
        return $text
    }
    return -code error "$where: cannot read the value \"$text\""
}

# Items of a list or an inline table, split at commas outside strings
proc ::amiflatgm::crossings::items {text} {
    set result {}
    set item ""
    set quoted 0
    foreach char [split $text ""] {
        if {$char eq "\"" && ![string match {*\\} $item]} {
            set quoted [expr {!$quoted}]
        }
        if {$char eq "," && !$quoted} {
            lappend result $item
            set item ""
            continue
        }
        append item $char
    }
    if {[string trim $item] ne ""} {
        lappend result $item
    }
    return $result
}

proc ::amiflatgm::crossings::value {text where} {
    set text [string trim $text]

    # Drop a comment after the value
    if {[regexp {^("(?:[^"\\]|\\.)*"|\[[^\]]*\]|\{[^\}]*\}|[^#"\[\{]*?)\s*(?:#.*)?$} $text -> kept]} {
        set text $kept
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        return [lmap item [items $body] {scalar $item $where}]
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set result [dict create]
        foreach item [items $body] {
            if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(.+)$} $item -> key inner]} {
                return -code error "$where: cannot read the inline table entry \"[string trim $item]\""
            }
            dict set result $key [scalar $inner $where]
        }
        return $result
    }
    scalar $text $where
}

# Sections of a TOML file, each {kind name values}
#
# The kind is top for the keys before any header, table for [name] and
# array for [[name]].
proc ::amiflatgm::crossings::read_toml {path} {
    set lines [lines_of $path "configuration $path is missing"]
    set sections [list [list top "" [dict create]]]
    set number 0
    set open ""
    foreach line $lines {
        incr number
        set line [string trim $line]

        # Join the lines of a list that runs on, up to its closing bracket
        if {$open ne ""} {
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            append open " " [code_of $line]
            if {![list_open $open]} {
                set line $open
                set open ""
            } else {
                continue
            }
        } elseif {[regexp {^[A-Za-z0-9_]+\s*=\s*\[} $line] && [list_open $line]} {
            set open [code_of $line]
            set start $number
            continue
        }
        set where "$path line $number"
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_.]+)\]\]\s*(?:#.*)?$} $line -> name]} {
            lappend sections [list array $name [dict create]]
            continue
        }
        if {[regexp {^\[([A-Za-z_.]+)\]\s*(?:#.*)?$} $line -> name]} {
            lappend sections [list table $name [dict create]]
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key text]} {
            return -code error "garbled configuration: $where reads \"$line\""
        }
        lassign [lindex $sections end] kind name values
        if {[dict exists $values $key]} {
            return -code error "$where sets $key twice"
        }
        dict set values $key [value $text $where]
        lset sections end [list $kind $name $values]
    }
    if {$open ne ""} {
        return -code error "garbled configuration: the list of $path line $start is never closed"
    }
    return $sections
}

# A line up to its comment, and the depth of the lists it leaves open, outside strings
proc ::amiflatgm::crossings::scan_line {line} {
    set depth 0
    set quoted 0
    set previous ""
    set index 0
    foreach char [split $line ""] {
        if {$quoted} {
            if {$char eq "\"" && $previous ne "\\"} {
                set quoted 0
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq "#"} {
            return [list [string trimright [string range $line 0 $index-1]] $depth]
        } elseif {$char eq "\["} {
            incr depth
        } elseif {$char eq "\]"} {
            incr depth -1
        }
        set previous $char
        incr index
    }
    return [list $line $depth]
}

proc ::amiflatgm::crossings::code_of {line} {
    lindex [scan_line $line] 0
}

proc ::amiflatgm::crossings::list_open {line} {
    expr {[lindex [scan_line $line] 1] > 0}
}

# Corners, benches and rows of a configuration and every file it includes
#
# Paths are relative to base, the project's root unless another is given.
# Each corner and row carries own, set when the top file itself defines it.
proc ::amiflatgm::crossings::read_config {path {depth 0} {base ""}} {
    variable root
    if {$base eq ""} {
        set base $root
    }
    if {$depth > 8} {
        return -code error "configuration $path includes too deeply"
    }
    set full [expr {[file pathtype $path] eq "relative" ? [file join $base $path] : $path}]
    set result [dict create name [file rootname [file tail $path]] corners {} benches {} specs {}]
    set sections [read_toml $full]
    set included {}
    foreach section $sections {
        lassign $section kind name values
        if {$kind eq "top"} {
            if {[dict exists $values include]} {
                set included [dict get $values include]
            }
            if {[dict exists $values name]} {
                dict set result name [dict get $values name]
            }
        }
    }

    # Take the included files first, in order
    foreach inner $included {
        set found [read_config $inner [expr {$depth + 1}] $base]
        foreach key {corners benches specs} {
            dict set result $key [concat [dict get $result $key] [lmap item [dict get $found $key] {
                dict replace $item own 0
            }]]
        }
    }
    foreach section $sections {
        lassign $section kind name values
        if {$kind ne "array" || $name ni {corner bench spec}} {
            continue
        }
        if {![dict exists $values name]} {
            return -code error "configuration $path has a \[\[$name\]\] without a name"
        }
        dict set values own [expr {$depth == 0}]
        dict lappend result [dict get {corner corners bench benches spec specs} $name] $values
    }

    # Refuse a corner or bench defined twice
    foreach key {corners benches} {
        set names [lmap item [dict get $result $key] {dict get $item name}]
        if {[llength $names] != [llength [lsort -unique $names]]} {
            return -code error "configuration $path defines one of its $key twice: [join $names {, }]"
        }
    }
    return $result
}

proc ::amiflatgm::crossings::names {items} {
    lmap item $items {dict get $item name}
}

proc ::amiflatgm::crossings::find {items name} {
    foreach item $items {
        if {[dict get $item name] eq $name} {
            return $item
        }
    }
    return -code error "no \"$name\" among [join [names $items] {, }]"
}

# Corners that the crossing file adds, and the block's own corners
proc ::amiflatgm::crossings::crossing_corners {config} {
    lmap corner [dict get $config corners] {
        expr {[dict get $corner own] ? [dict get $corner name] : [continue]}
    }
}

proc ::amiflatgm::crossings::block_corners {config} {
    lmap corner [dict get $config corners] {
        expr {[dict get $corner own] ? [continue] : [dict get $corner name]}
    }
}

# Rows of the block's own configuration that a bench measures, or with measured 0 that none does
#
# Rows that the crossing file adds repeat a row of the block at the
# crossings, so the report keeps to the block's own.
proc ::amiflatgm::crossings::bench_rows {config {measured 1}} {
    set benches [names [dict get $config benches]]
    set result {}
    foreach spec [dict get $config specs] {
        set bench [lindex [split [dict get $spec figure] .] 0]
        if {![dict get $spec own] && ($bench in $benches) == $measured} {
            lappend result $spec
        }
    }
    return $result
}

proc ::amiflatgm::crossings::other_rows {config} {
    bench_rows $config 0
}

# Sentences on the rows that no bench of the runs measures
#
# A figure named after a block comes from its layout and is judged in the
# block's sign-off run. Any other names a bench that is not built yet.
proc ::amiflatgm::crossings::other_text {specs} {
    variable blocks
    set layout {}
    set unbuilt [dict create]
    foreach spec $specs {
        set source [lindex [split [dict get $spec figure] .] 0]
        if {[dict exists $blocks $source]} {
            lappend layout [dict get $spec name]
        } else {
            dict lappend unbuilt $source [dict get $spec name]
        }
    }
    set sentences {}
    if {[llength $layout] > 1} {
        lappend sentences "The rows [join $layout {, }] come from the layout, which no bench measures, so these runs leave them out. They are judged in the sign-off run of the block."
    } elseif {[llength $layout]} {
        lappend sentences "The row $layout comes from the layout, which no bench measures, so these runs leave it out. It is judged in the sign-off run of the block."
    }
    dict for {bench rows} $unbuilt {
        if {[llength $rows] > 1} {
            lappend sentences "The rows [join $rows {, }] take their figures from the bench $bench, which is not built yet, so no run measures them."
        } else {
            lappend sentences "The row $rows takes its figure from the bench $bench, which is not built yet, so no run measures it."
        }
    }
    return $sentences
}

# Every run of a block, as {block corner bench}, its own corners first
#
# A crossing file that adds no corner, or a block with no bench, would leave
# a report with nothing judged at the crossings, so either fails.
proc ::amiflatgm::crossings::plan {block config} {
    if {![llength [crossing_corners $config]]} {
        return -code error "the crossing configuration of $block adds no corner"
    }
    if {![llength [dict get $config benches]]} {
        return -code error "the configuration of $block has no bench"
    }
    set result {}
    foreach corner [concat [block_corners $config] [crossing_corners $config]] {
        foreach bench [names [dict get $config benches]] {
            lappend result [list $block $corner $bench]
        }
    }
    return $result
}

proc ::amiflatgm::crossings::run_name {block corner bench} {
    return $block/$corner/$bench
}

# Margin of a figure to its row's limits, negative for a miss
#
# With both limits the nearer one counts. A row without a limit has no
# margin.
proc ::amiflatgm::crossings::margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {![llength $margins]} {
        return ""
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc ::amiflatgm::crossings::limit_text {spec} {
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min && $has_max} {
        return "[dict get $spec min] to [dict get $spec max]"
    }
    if {$has_min} {
        return "at least [dict get $spec min]"
    }
    if {$has_max} {
        return "at most [dict get $spec max]"
    }
    return "none"
}

proc ::amiflatgm::crossings::is_stretch {spec} {
    expr {[dict exists $spec stretch] && [dict get $spec stretch]}
}

# Lines of a values.csv that signoff wrote, each as {number row corner value unit netlist}
#
# The corner is the place of the line without its samples note. A header of
# another shape, a line of another shape, a place that names no corner and
# a value that is not a number are refused.
proc ::amiflatgm::crossings::value_lines {path missing} {
    set lines [lines_of $path $missing]
    while {[llength $lines] && [lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        return -code error "garbled figures: $path begins \"[lindex $lines 0]\""
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            return -code error "garbled figures: $path line $number reads \"$line\""
        }
        lassign $fields row where value unit netlist
        if {![regexp {^([A-Za-z0-9_]+)(?:, [a-z/0-9]+ of [0-9]+ samples)?$} $where -> place]} {
            return -code error "garbled figures: $path line $number is at \"$where\""
        }
        if {![is_number $value]} {
            return -code error "garbled figures: $path line $number gives $row \"$value\""
        }
        lappend result [list $number $row $place [expr {double($value)}] $unit $netlist]
    }
    return $result
}

# Figures that signoff wrote for one corner, from values.csv
#
# The result maps each row to its value. A line of another shape, a value
# that is not a number, a corner not asked for and a row given twice are
# refused.
proc ::amiflatgm::crossings::read_values {dir path corner} {
    set result [dict create]
    foreach record [value_lines $path "run folder $dir holds no figure ($path is missing)"] {
        lassign $record number row place value
        if {$place ne $corner} {
            return -code error "garbled figures: $path line $number is at \"$place\", not at $corner"
        }
        if {[dict exists $result $row]} {
            return -code error "garbled figures: $path gives $row twice"
        }
        dict set result $row [expr {double($value)}]
    }
    return $result
}

# Verdict words that signoff printed for each row, from the run's log
proc ::amiflatgm::crossings::read_verdicts {path} {
    set result [dict create]
    foreach line [lines_of $path "run log $path is missing"] {
        if {![regexp {^row ([A-Za-z0-9_]+), ([a-z ]+):} $line -> row word]} {
            continue
        }
        if {$word ni {met missed measured}} {
            return -code error "run log $path says row $row is \"$word\": $line"
        }
        dict set result $row $word
    }
    return $result
}

# Figures of one run of a bench at one corner
#
# Every row of the block that the bench measures must have a figure and a
# verdict from signoff, and the verdict must agree with the margin. The
# result holds block, corner, bench, rows (a dict of row to value, margin
# and status) and printed (the deck's own figures, for an unsampled bench).
proc ::amiflatgm::crossings::read_run {dir config block corner bench} {
    set values [read_values $dir [file join $dir sim spec values.csv] $corner]
    set verdicts [read_verdicts [file join $dir run.log]]
    set rows [dict create]
    foreach spec [bench_rows $config] {
        set name [dict get $spec name]
        if {[lindex [split [dict get $spec figure] .] 0] ne $bench} {
            continue
        }
        if {![dict exists $values $name]} {
            return -code error "run folder $dir holds no figure of row $name at $corner"
        }
        if {![dict exists $verdicts $name]} {
            return -code error "run log [file join $dir run.log] gives no verdict on row $name"
        }
        set value [dict get $values $name]
        set margin [margin $spec $value]
        set word [dict get $verdicts $name]
        set expected [expr {$margin eq "" ? "measured" : ($margin >= 0 ? "met" : "missed")}]
        if {$word ne $expected} {
            return -code error "row $name at $corner is $word in signoff's words, but its margin is [expr {$margin eq "" ? "none" : $margin}]"
        }
        dict set rows $name [dict create value $value margin $margin status $word]
    }
    set printed [dict create]
    set own [file join $dir sim spec $bench $corner run.log]
    if {[file exists $own]} {
        set printed [::amiflatgm::fit::read_printed $own]
    }
    return [dict create block $block corner $corner bench $bench rows $rows printed $printed]
}

# Every run of a block read back into one record a corner
#
# A record holds corner, process, temp, vdd, cap, crossing (1 for a
# corner of the crossing file), rows and printed, the latter keyed by
# BENCH.NAME.
proc ::amiflatgm::crossings::read_block {folder block config} {
    set records [dict create]
    foreach corner [dict get $config corners] {
        set name [dict get $corner name]
        set record [dict create corner $name process [dict get $corner process] \
            temp [dict get $corner temp] vdd [dict get $corner vdd] \
            cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : ""}] \
            crossing [dict get $corner own] rows [dict create] printed [dict create]]
        dict set records $name $record
    }
    foreach item [plan $block $config] {
        lassign $item block corner bench
        set run [read_run [file join $folder [run_name {*}$item]] $config $block $corner $bench]
        dict with records $corner {
            set rows [dict merge $rows [dict get $run rows]]
            dict for {key value} [dict get $run printed] {
                dict set printed $bench.$key $value
            }
        }
    }
    return [dict values $records]
}

# Worst figure of a row over some records
#
# For a row with a limit it is the least margin, for one without the
# greatest magnitude. Ties go to the first. The result is {record entry}, or
# empty when no record holds the row.
proc ::amiflatgm::crossings::worst {records name} {
    set best ""
    foreach record $records {
        if {![dict exists $record rows $name]} {
            continue
        }
        set entry [dict get $record rows $name]
        if {$best eq ""} {
            set best [list $record $entry]
            continue
        }
        set other [lindex $best 1]
        if {[dict get $entry margin] ne ""} {
            set worse [expr {[dict get $entry margin] < [dict get $other margin]}]
        } else {
            set worse [expr {abs([dict get $entry value]) > abs([dict get $other value])}]
        }
        if {$worse} {
            set best [list $record $entry]
        }
    }
    return $best
}

# Rows missed at the crossings, as {record name entry}
proc ::amiflatgm::crossings::misses {records} {
    set result {}
    foreach record $records {
        if {![dict get $record crossing]} {
            continue
        }
        dict for {name entry} [dict get $record rows] {
            if {[dict get $entry status] eq "missed"} {
                lappend result [list $record $name $entry]
            }
        }
    }
    return $result
}

proc ::amiflatgm::crossings::pending_key {block corner} {
    return amiflatgm:crossings:$block:$corner
}

# Rows of the pending list, as {key reason} pairs, and their keys alone
proc ::amiflatgm::crossings::read_pending {path} {
    set result {}
    set number 0
    foreach line [lines_of $path "pending list $path is missing"] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            return -code error "pending list $path line $number is not a key and a reason: $line"
        }
        lappend result [list $key $reason]
    }
    return $result
}

proc ::amiflatgm::crossings::pending_keys {path} {
    lmap row [read_pending $path] {lindex $row 0}
}

# Tool's figures and errors at every record of the cell
#
# Both errors are (tool - measured) / measured in percent, for the tool's
# corrected model, which the sizing uses, and for the closed form at the
# fit table's kappa. A measured range at the sweep end is a lower bound and
# is never scored.
proc ::amiflatgm::crossings::predict {records parameters points fits} {
    variable band
    variable sweep_end_mv
    variable measured_gm0
    variable measured_range
    set m [dict get $parameters ratio]
    set ib [dict get $parameters ib_a]
    set result {}
    foreach record $records {
        set process [dict get $record process]
        set temp [dict get $record temp]
        if {![dict exists $record printed $measured_gm0]} {
            return -code error "the run at [dict get $record corner] printed no $measured_gm0"
        }
        set gm0 [dict get $record printed $measured_gm0]
        if {![dict exists $record printed $measured_range]} {
            return -code error "the run at [dict get $record corner] printed no $measured_range"
        }
        set range [dict get $record printed $measured_range]
        if {$gm0 <= 0 || $range <= 0} {
            return -code error "the run at [dict get $record corner] gives no positive Gm0 and range ($gm0 nS, $range mV)"
        }
        set bound [expr {$range >= $sweep_end_mv - 1e-6}]

        # Supply-aware model at the operating point of the run's own supply
        set point [::amiflatgm::point::lookup $points $process $temp [dict get $record vdd]]
        set found [::amiflatgm::range::supply_band $m $point $band]
        set tool_range [expr {1e3 * [dict get $found half]}]
        set tool_gm0 [expr {1e9 * [::amiflatgm::size::supply_gm0 $point $m $ib]}]

        # Corrected model at the typical supply's operating point, as the sizing takes it
        set typical [::amiflatgm::point::lookup $points $process $temp]
        set corrected_range [expr {1e3 * [dict get [::amiflatgm::range::corrected_band $m $typical $band] half]}]
        set corrected_gm0 [expr {1e9 * [::amiflatgm::size::corrected_gm0 $typical $m $ib]}]

        # Closed form at the fit table's kappa
        set fit [::amiflatgm::fit::lookup $fits nfet_01v8 $process $temp]
        set electrical [::amiflatgm::range::electrical ut [dict get $fit ut_v] kappa [dict get $fit kappa]]
        set closed [::amiflatgm::range::band_range symmetric_diffusors $electrical \
            [dict create kappa [dict get $fit kappa] m $m] $band]
        set closed_range [expr {1e3 * [dict get $closed half]}]
        set closed_gm0 [expr {1e9 * [::amiflatgm::size::gm0 $fit $m $ib]}]

        lappend result [dict create corner [dict get $record corner] process $process temp $temp \
            vdd [dict get $record vdd] crossing [dict get $record crossing] \
            gm0_ns $gm0 range_mv $range bound $bound \
            tool_gm0_ns $tool_gm0 tool_range_mv $tool_range tool_edge [dict get $found edge] \
            tool_side [dict get $found side] \
            corrected_gm0_ns $corrected_gm0 corrected_range_mv $corrected_range \
            closed_gm0_ns $closed_gm0 closed_range_mv $closed_range \
            gm0_error_pct [expr {100.0 * ($tool_gm0 - $gm0) / $gm0}] \
            range_error_pct [expr {$bound ? "" : 100.0 * ($tool_range - $range) / $range}] \
            corrected_gm0_error_pct [expr {100.0 * ($corrected_gm0 - $gm0) / $gm0}] \
            corrected_range_error_pct [expr {$bound ? "" : 100.0 * ($corrected_range - $range) / $range}] \
            closed_gm0_error_pct [expr {100.0 * ($closed_gm0 - $gm0) / $gm0}] \
            closed_range_error_pct [expr {$bound ? "" : 100.0 * ($closed_range - $range) / $range}]]
    }
    return $result
}

# Prediction of the largest absolute error of a key, skipping empty values
proc ::amiflatgm::crossings::worst_error {predictions key} {
    ::amiflatgm::sweep::worst $predictions $key
}

# Numbers as the report prints them
proc ::amiflatgm::crossings::figure {value} {
    if {$value eq ""} {
        return "none"
    }
    return [format %.5g $value]
}

proc ::amiflatgm::crossings::signed {value} {
    if {$value eq ""} {
        return "not scored"
    }
    return [format %+.2f $value]
}

proc ::amiflatgm::crossings::status_text {spec status} {
    if {$status eq "missed" && [is_stretch $spec]} {
        return "missed (stretch)"
    }
    return $status
}

proc ::amiflatgm::crossings::setting {record} {
    set text [format "%s, %g C, %g V" [dict get $record process] [dict get $record temp] [dict get $record vdd]]
    if {[dict get $record cap] ne ""} {
        append text ", capacitors [dict get $record cap]"
    }
    return $text
}

# Table of every record, a corner a line, with each row's figure and margin
proc ::amiflatgm::crossings::corner_table {records specs} {
    set head "| Corner | Setting |"
    set rule "|---|---|"
    foreach spec $specs {
        set unit [expr {[dict exists $spec unit] ? " ([dict get $spec unit])" : ""}]
        append head " [dict get $spec name]$unit | Margin |"
        append rule "---|---|"
    }
    set lines [list $head $rule]
    foreach record $records {
        set cells [list [dict get $record corner] [setting $record]]
        foreach spec $specs {
            set name [dict get $spec name]
            if {![dict exists $record rows $name]} {
                lappend cells "not run" ""
                continue
            }
            set entry [dict get $record rows $name]
            set text [figure [dict get $entry value]]
            if {[dict get $entry status] eq "missed"} {
                set text "**$text**"
            }
            lappend cells $text [figure [dict get $entry margin]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# The code that the trim bench found and held at each record, and the cutoff there
#
# The result is empty when no record ran the trim bench. A record whose
# trim run printed no code is given as none, for its search found no cutoff.
proc ::amiflatgm::crossings::code_table {records} {
    set ran 0
    set lines [list "| Corner | Setting | Code | Trimmed fc (Hz) |" "|---|---|---|---|"]
    foreach record $records {
        if {![dict exists $record rows cutoff_trimmed]} {
            lappend lines "| [dict get $record corner] | [setting $record] | not run | not run |"
            continue
        }
        set ran 1
        set code none
        if {[dict exists $record printed trim.trim_code]} {
            set value [dict get $record printed trim.trim_code]
            if {$value != round($value) || $value < 0} {
                return -code error "the trim run at [dict get $record corner] printed the code $value, which is no code"
            }
            set code [expr {int(round($value))}]
        }
        lappend lines "| [dict get $record corner] | [setting $record] | $code | [figure [dict get $record rows cutoff_trimmed value]] |"
    }
    return [expr {$ran ? $lines : {}}]
}

# Worst of every row over some records
proc ::amiflatgm::crossings::worst_table {records specs} {
    set lines [list "| Row | Limit | Unit | Worst | Where | Margin | Status |" "|---|---|---|---|---|---|---|"]
    foreach spec $specs {
        set name [dict get $spec name]
        set found [worst $records $name]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set limit [limit_text $spec]
        if {[is_stretch $spec]} {
            append limit " (stretch)"
        }
        if {$found eq ""} {
            lappend lines "| $name | $limit | $unit | not run | | | |"
            continue
        }
        lassign $found record entry
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" $name $limit $unit \
            [figure [dict get $entry value]] [dict get $record corner] [figure [dict get $entry margin]] \
            [status_text $spec [dict get $entry status]]]
    }
    return $lines
}

# Crossing records and the block's own records
proc ::amiflatgm::crossings::split_records {records} {
    set crossings {}
    set own {}
    foreach record $records {
        if {[dict get $record crossing]} {
            lappend crossings $record
        } else {
            lappend own $record
        }
    }
    return [list $crossings $own]
}

# Report text in Markdown
#
# results maps each block to {config records}. The facts hold command,
# commit, dirty, runs, jobs, seconds, pending (the keys of the pending list)
# and plot.
proc ::amiflatgm::crossings::format_report {results predictions facts} {
    variable band
    variable sweep_end_mv
    dict with facts {}
    set state [expr {$dirty ? "with uncommitted changes in the tree" : "with a clean tree"}]
    set lines [list "<!-- generated by $command, do not edit -->" "# Corner crossings" "" \
        "The five corners of the specification pair slow with the low supply and fast with the high one. This report runs every bench of both blocks once more at the crossings that the specification's ranges allow, on the extracted netlists: slow and cold at the high supply, fast and hot at the low supply, sf and fs at both temperatures and both supplies, and for the filter the MiM capacitor corners paired the other way. The crossing corners are defined in `signoff/crossings/symdiff_ota.toml` and `signoff/crossings/gmc_lowpass.toml`, each of which includes its block's own configuration, so every row of the block is judged there. The offset row keeps the specification's 40 fixed-seed samples at every crossing." \
        "" \
        "Each bench ran through `signoff sim CONFIG BENCH --corner CORNER -j 1` in its own folder, with one ngspice thread a run. The block's own corners ran in the same way, as a reference. A margin is the distance from the figure to the nearer limit of its row, in the row's unit, and it is negative for a miss. Misses are in bold." \
        "" \
        "The $runs runs were made with `$command` on commit $commit $state. They took [format %.0f $seconds] s with $jobs jobs at once. You can repeat them with `make crossings JOBS=$jobs`, which needs the layouts of `make layout`, signoff, ngspice, gnuplot and git."]

    # Misses at the crossings
    set all_misses {}
    dict for {block result} $results {
        lassign $result config records
        foreach miss [misses $records] {
            lappend all_misses [list $block {*}$miss]
        }
    }
    lappend lines "" "## Misses" ""
    if {![llength $all_misses]} {
        lappend lines "Every row of both blocks is met at every crossing."
    } else {
        lappend lines "| Block | Crossing | Row | Figure | Margin | Pending row |" "|---|---|---|---|---|---|"
        foreach miss $all_misses {
            lassign $miss block record name entry
            set config [lindex [dict get $results $block] 0]
            set spec [find [dict get $config specs] $name]
            set key [pending_key $block [dict get $record corner]]
            set listed [expr {$key in $pending ? "`$key`" : "not listed"}]
            set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
            lappend lines [format "| %s | %s | %s%s | %s%s | %s | %s |" $block [dict get $record corner] $name \
                [expr {[is_stretch $spec] ? " (stretch)" : ""}] [figure [dict get $entry value]] $unit \
                [figure [dict get $entry margin]] $listed]
        }
    }

    dict for {block result} $results {
        lassign $result config records
        lassign [split_records $records] crossings own
        set specs [bench_rows $config]
        lappend lines "" "## $block" "" \
            "Worst figure of every row over the [llength $crossings] crossings:" "" \
            {*}[worst_table $crossings $specs] "" \
            "Every crossing:" "" \
            {*}[corner_table $crossings $specs] "" \
            "The block's own corners, from the same run:" "" \
            {*}[corner_table $own $specs]
        set codes [code_table [concat $crossings $own]]
        if {[llength $codes]} {
            lappend lines "" "The code that the trim bench found at 27 C and 1.8 V and held at each crossing and corner:" "" {*}$codes
        }
        foreach sentence [other_text [other_rows $config]] {
            lappend lines "" $sentence
        }
    }

    # Predictions of the tool
    set band_pct [format %g [expr {100.0 * $band}]]
    lappend lines "" "## Predictions of the tool" "" \
        "The tool predicts Gm0 and the linear range of the cell at each process, temperature and supply. Its model is the supply-aware one: the closed form at the effective ratio m rho / sigma, with kappa, sigma and rho from the operating-point table `benches/fit/point.tsv` at the run's own supply and the gate at vdd/2, its curve centred where the drains of the input devices put it, and its Gm0 at the tails' current. Its range is the band range at the specification's $band_pct % on the worse side. The corrected model that the sizing takes, the same closed form at the typical supply's operating point, and the closed form at the fit table's kappa (`benches/fit/fits.tsv`) are given beside it. The measured Gm0 is the one that the gmtool bench prints, and the measured range is the linear_range row's figure, in the dc bench's 0.5 mV steps. Every error is (model - measured) / measured." \
        "" "The picture `$plot` draws the measured figures and the tool's at every corner and crossing." "" \
        "| Corner | Setting | Measured Gm0 (nS) | Tool (nS) | Error (%) | Corrected (nS) | Error (%) | Closed form (nS) | Error (%) | Measured range (mV) | Tool (mV) | Side | Error (%) | Corrected (mV) | Error (%) | Closed form (mV) | Error (%) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $predictions {
        set measured [format %.1f [dict get $row range_mv]]
        if {[dict get $row bound]} {
            set measured ">= $measured"
        }
        lappend lines [format "| %s%s | %s, %g C, %g V | %.2f | %.2f | %s | %.2f | %s | %.2f | %s | %s | %.2f | %s | %s | %.2f | %s | %.2f | %s |" \
            [dict get $row corner] [expr {[dict get $row crossing] ? "" : " (own)"}] \
            [dict get $row process] [dict get $row temp] [dict get $row vdd] \
            [dict get $row gm0_ns] [dict get $row tool_gm0_ns] [signed [dict get $row gm0_error_pct]] \
            [dict get $row corrected_gm0_ns] [signed [dict get $row corrected_gm0_error_pct]] \
            [dict get $row closed_gm0_ns] [signed [dict get $row closed_gm0_error_pct]] \
            $measured [dict get $row tool_range_mv] [dict get $row tool_side] [signed [dict get $row range_error_pct]] \
            [dict get $row corrected_range_mv] [signed [dict get $row corrected_range_error_pct]] \
            [dict get $row closed_range_mv] [signed [dict get $row closed_range_error_pct]]]
    }
    lappend lines ""
    lassign [split_records $predictions] crossing_rows own_rows
    foreach {label rows} [list "the crossings" $crossing_rows "every corner and crossing" $predictions] {
        foreach {model prefix} {"the tool" "" "the corrected model" corrected_} {
            set parts {}
            foreach {key what} {gm0_error_pct Gm0 range_error_pct range} {
                set found [worst_error $rows $prefix$key]
                if {$found eq ""} {
                    lappend parts "no $what error was scored"
                } else {
                    lappend parts [format "%s %+.2f %% at %s" $what [dict get $found $prefix$key] [dict get $found corner]]
                }
            }
            lappend lines "Over $label the worst errors of $model are [join $parts { and }]."
        }
    }
    set bounds [lsearch -all -exact [lmap row $predictions {dict get $row bound}] 1]
    if {[llength $bounds]} {
        lappend lines "A range given as >= reached the end of the dc bench's +/-$sweep_end_mv mV sweep, so it is a lower bound and is not scored."
    }
    return "[join $lines \n]\n"
}

# Plot data of the predictions, a corner a line
proc ::amiflatgm::crossings::format_data {predictions command} {
    set lines [list "# generated by $command, do not edit" \
        "# index, corner, measured Gm0 (nS), tool Gm0 (nS), measured range (mV), tool range (mV), lower bound, crossing"]
    set index 0
    foreach row $predictions {
        lappend lines [format "%d %s %.4f %.4f %.4f %.4f %d %d" $index [dict get $row corner] \
            [dict get $row gm0_ns] [dict get $row tool_gm0_ns] [dict get $row range_mv] \
            [dict get $row tool_range_mv] [dict get $row bound] [dict get $row crossing]]
        incr index
    }
    return "[join $lines \n]\n"
}

# Gnuplot script of two panels, Gm0 and range, measured against the tool at every corner
#
# range_min is the least range of the specification's row, drawn as a line.
proc ::amiflatgm::crossings::format_script {predictions data png command range_min} {
    variable band
    set count [llength $predictions]
    set own [llength [lsearch -all -exact [lmap row $predictions {dict get $row crossing}] 0]]
    set curves [list \
        "'$data' using 1:5:xticlabels(2) with points pointtype 7 pointsize 1.4 linecolor rgb '#0060ad' title \"measured\"" \
        "'$data' using 1:6 with points pointtype 6 pointsize 1.8 linecolor rgb '#dd181f' title \"tool\""]
    if {[lsearch -exact [lmap row $predictions {dict get $row bound}] 1] >= 0} {
        lappend curves "'$data' using 1:(\$7 > 0 ? \$5 : 1/0) with points pointtype 9 pointsize 2 linecolor rgb '#7f7f7f' title \"lower bound\""
    }
    set lines [list "# generated by $command, do not edit" \
        "set terminal pngcairo noenhanced size 1100,800 font \"sans,11\"" \
        "set output '$png'" \
        "set multiplot layout 2,1 title \"symdiff_ota: measured against the tool's prediction, at the block's corners (left of the line) and the crossings\"" \
        "set lmargin 10" \
        "set rmargin 22" \
        "set grid ytics" \
        "set key at screen 0.99, graph 1 right top box" \
        [format "set xrange \[-0.5:%g\]" [expr {$count - 0.5}]] \
        "set xtics rotate by -35 left font \",9\"" \
        "set arrow 1 from [expr {$own - 0.5}], graph 0 to [expr {$own - 0.5}], graph 1 nohead dashtype 2 linecolor rgb '#7f7f7f'" \
        "set ylabel \"Gm0 (nS)\"" \
        "plot '$data' using 1:3:xticlabels(2) with points pointtype 7 pointsize 1.4 linecolor rgb '#0060ad' title \"measured\", \\" \
        "     '$data' using 1:4 with points pointtype 6 pointsize 1.8 linecolor rgb '#dd181f' title \"tool\"" \
        [format "set ylabel \"one-sided %g %% range (mV)\"" [expr {100.0 * $band}]] \
        [format "set yrange \[%g:*\]" [expr {$range_min - 5}]] \
        [format "set arrow 2 from graph 0, first %g to graph 1, first %g nohead linewidth 2 linecolor rgb '#e69f00'" $range_min $range_min] \
        [format "set label 1 \"specification's least range, %g mV\" at graph 0.01, first %g offset 0, 0.6 textcolor rgb '#e69f00'" $range_min $range_min] \
        "plot [join $curves ", \\\n     "]" \
        "unset multiplot"]
    return "[join $lines \n]\n"
}

# Run every bench of every block at every corner, at most jobs at once
#
# Each run is one signoff sim in its own folder, which signoff empties, with
# one core. The result is the number of runs.
proc ::amiflatgm::crossings::run {folder jobs} {
    variable root
    variable blocks
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "jobs must be a whole number of at least 1, got \"$jobs\""
    }
    foreach tool {signoff ngspice} {
        if {[auto_execok $tool] eq ""} {
            return -code error "$tool is not installed"
        }
    }
    set queue {}
    dict for {block path} $blocks {
        set config [read_config $path]
        foreach item [plan $block $config] {
            lassign $item block corner bench
            set name [run_name {*}$item]
            set dir [file normalize [file join $folder $name]]
            file delete -force $dir
            file mkdir $dir
            lappend queue [list $name $dir \
                [list signoff sim $path $bench --corner $corner -j 1 --out [file join $dir sim]] $root]
            dict set configs $name $config
        }
    }
    set outcome [::amiflatgm::fit::schedule $queue $jobs crossings [list ::apply {{configs name dir progress} {
        lassign [split $name /] block corner bench
        set run [::amiflatgm::crossings::read_run $dir [dict get $configs $name] $block $corner $bench]
        set parts {}
        dict for {row entry} [dict get $run rows] {
            lappend parts "$row [::amiflatgm::crossings::figure [dict get $entry value]] [dict get $entry status]"
        }
        puts "crossings: $progress $name ended, [join $parts {, }]"
    }} $configs]]
    set failures [dict get $outcome failures]
    if {[llength $failures]} {
        return -code error "[llength $failures] of [llength $queue] runs failed:\n[join $failures \n]"
    }
    return [llength $queue]
}
