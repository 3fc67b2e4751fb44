# Diffusor ratio sweep

namespace eval ::amiflatgm::sweep {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable bench [file join $root benches ratio_sweep dcspan.spice]

    # Ratios p:q of diffusor to input units
    variable ratios {{1 4} {3 10} {1 3} {2 5} {2 4} {3 5} {2 3} {7 10}}

    # The five corners of the specification, the first of the verification's:
    # process, supply (V) and temperature (C)
    variable corners [lrange $::amiflatgm::verify::corners 0 9]

    # Bias of the verification's dc bench, which the sweep's decks take
    variable ib $::amiflatgm::verify::ib
    variable band 0.1

    # Range errors are summarised over this window of m as well as over every line
    variable window {0.3 0.7}

    variable columns [concat \
        {p q m corner process vdd_v temp_c kappa ut_v gm0_ns flat_mv lower_mv upper_mv} \
        {open_lower open_upper bound peak_pct tool_mv tool_edge range_error_pct tool_gm0_ns gm0_error_pct} \
        {corrected_m corrected_mv corrected_edge corrected_error_pct corrected_gm0_ns corrected_gm0_error_pct} \
        {supply_mv supply_side supply_error_pct supply_gm0_ns supply_gm0_error_pct}]

    # Tool curves closer than this fraction at every ratio are named as coinciding in the report
    variable coincide 0.005
}

proc ::amiflatgm::sweep::ratio_text {p q} {
    return $p:$q
}

proc ::amiflatgm::sweep::run_name {p q corner} {
    return ${p}_${q}_$corner
}

# Every run of the sweep, as {p q corner}
proc ::amiflatgm::sweep::plan {} {
    variable ratios
    variable corners
    set result {}
    foreach ratio $ratios {
        foreach corner [dict keys $corners] {
            lappend result [list {*}$ratio $corner]
        }
    }
    return $result
}

# Sizing of the cell with other units of diffusor and input
proc ::amiflatgm::sweep::resized {sizing p q} {
    set m [expr {double($p) / $q}]
    foreach key {cell ratio} {
        dict set sizing $key p $p
        dict set sizing $key q $q
        dict set sizing $key m $m
    }
    return $sizing
}

# Cell netlist at one ratio, from the tool's own netlist view
proc ::amiflatgm::sweep::cell_netlist {sizing p q} {
    set command "amiflatgm ratio-sweep (ratio [ratio_text $p $q] of the sized cell)"
    return [::amiflatgm::views::netlist [resized $sizing $p $q] $command]
}

# Deck of one run
proc ::amiflatgm::sweep::deck {p q corner cell body kit} {
    variable corners
    if {![dict exists $corners $corner]} {
        return -code error "unknown corner \"$corner\", expected one of [join [dict keys $corners] {, }]"
    }
    ::amiflatgm::verify::deck "amiflatgm ratio-sweep, ratio [ratio_text $p $q] at $corner" $corner $cell $body $kit
}

# Figures of every run of the sweep from a run folder
proc ::amiflatgm::sweep::read_folder {folder} {
    variable corners
    set rows {}
    foreach item [plan] {
        lassign $item p q corner
        set path [file join $folder [run_name $p $q $corner] run.log]
        if {![file exists $path]} {
            return -code error "ratio [ratio_text $p $q] at $corner has no run in $folder ($path is missing)"
        }
        lassign [dict get $corners $corner] process vdd temp
        lappend rows [dict merge [dict create p $p q $q m [expr {double($p) / $q}] \
            corner $corner process $process vdd_v $vdd temp_c $temp] [::amiflatgm::verify::read_log $path]]
    }
    return $rows
}

# Tool figures and errors of every measured row
#
# Both errors are (tool - measured) / measured in percent. A row whose range
# is a lower bound keeps an empty range error, so it is never scored.
proc ::amiflatgm::sweep::score {rows fits {points ""}} {
    variable ib
    variable band
    variable root
    if {$points eq ""} {
        set points [::amiflatgm::point::read_table [file join $root benches fit point.tsv]]
    }
    set result {}
    foreach row $rows {
        set fit [::amiflatgm::fit::lookup $fits nfet_01v8 [dict get $row process] [dict get $row temp_c]]
        set kappa [dict get $fit kappa]
        set electrical [::amiflatgm::range::electrical ut [dict get $fit ut_v] kappa $kappa]
        set design [dict create kappa $kappa m [dict get $row m]]
        set found [::amiflatgm::range::band_range symmetric_diffusors $electrical $design $band]
        set tool_mv [expr {1e3 * [dict get $found half]}]
        set tool_gm0 [expr {1e9 * [::amiflatgm::size::gm0 $fit [dict get $row m] $ib]}]
        set measured [dict get $row flat_mv]
        dict set row kappa $kappa
        dict set row ut_v [dict get $fit ut_v]
        dict set row tool_mv $tool_mv
        dict set row tool_edge [dict get $found edge]
        dict set row range_error_pct [expr {[dict get $row bound] ? "" : 100.0 * ($tool_mv - $measured) / $measured}]
        dict set row tool_gm0_ns $tool_gm0
        dict set row gm0_error_pct [expr {100.0 * ($tool_gm0 - [dict get $row gm0_ns]) / [dict get $row gm0_ns]}]

        # Corrected model at the corner's operating point
        set point [::amiflatgm::point::lookup $points [dict get $row process] [dict get $row temp_c]]
        set corrected [::amiflatgm::range::corrected_band [dict get $row m] $point $band]
        set corrected_mv [expr {1e3 * [dict get $corrected half]}]
        set corrected_gm0 [expr {1e9 * [::amiflatgm::size::corrected_gm0 $point [dict get $row m] $ib]}]
        dict set row corrected_m [dict get $corrected m]
        dict set row corrected_mv $corrected_mv
        dict set row corrected_edge [dict get $corrected edge]
        dict set row corrected_error_pct [expr {[dict get $row bound] ? "" : 100.0 * ($corrected_mv - $measured) / $measured}]
        dict set row corrected_gm0_ns $corrected_gm0
        dict set row corrected_gm0_error_pct [expr {100.0 * ($corrected_gm0 - [dict get $row gm0_ns]) / [dict get $row gm0_ns]}]

        # Supply-aware model at the operating point of the corner's own supply
        set point [::amiflatgm::point::lookup $points [dict get $row process] [dict get $row temp_c] [dict get $row vdd_v]]
        set aware [::amiflatgm::range::supply_band [dict get $row m] $point $band]
        set aware_mv [expr {1e3 * [dict get $aware half]}]
        set aware_gm0 [expr {1e9 * [::amiflatgm::size::supply_gm0 $point [dict get $row m] $ib]}]
        dict set row supply_mv $aware_mv
        dict set row supply_side [dict get $aware side]
        dict set row supply_error_pct [expr {[dict get $row bound] ? "" : 100.0 * ($aware_mv - $measured) / $measured}]
        dict set row supply_gm0_ns $aware_gm0
        dict set row supply_gm0_error_pct [expr {100.0 * ($aware_gm0 - [dict get $row gm0_ns]) / [dict get $row gm0_ns]}]
        lappend result $row
    }
    return $result
}

# Row of the largest absolute value of a key, skipping empty values
#
# Ties go to the first. An empty result means that no row was scored.
proc ::amiflatgm::sweep::worst {rows key} {
    set best ""
    foreach row $rows {
        set value [dict get $row $key]
        if {$value eq ""} {
            continue
        }
        if {$best eq "" || abs($value) > abs([dict get $best $key])} {
            set best $row
        }
    }
    return $best
}

# Rows inside the window of m
proc ::amiflatgm::sweep::inside {rows} {
    variable window
    lassign $window low high
    set result {}
    foreach row $rows {
        set m [dict get $row m]
        if {$m >= $low - 1e-9 && $m <= $high + 1e-9} {
            lappend result $row
        }
    }
    return $result
}

# Worst errors of the scored rows
#
# The result holds corners (a dict from corner to its worst row inside the
# window), range and gm0, each worst row empty where nothing was scored.
proc ::amiflatgm::sweep::summary {rows} {
    variable corners
    set result [dict create corners [dict create]]
    foreach corner [dict keys $corners] {
        set own {}
        foreach row $rows {
            if {[dict get $row corner] eq $corner} {
                lappend own $row
            }
        }
        dict set result corners $corner [worst [inside $own] range_error_pct]
        dict set result corrected_corners $corner [worst [inside $own] corrected_error_pct]
        dict set result supply_corners $corner [worst [inside $own] supply_error_pct]
    }
    dict set result range [worst $rows range_error_pct]
    dict set result gm0 [worst $rows gm0_error_pct]
    dict set result corrected_range [worst $rows corrected_error_pct]
    dict set result corrected_gm0 [worst $rows corrected_gm0_error_pct]
    dict set result supply_range [worst $rows supply_error_pct]
    dict set result supply_gm0 [worst $rows supply_gm0_error_pct]
    return $result
}

# Commit of a work tree and whether it holds changes besides the outputs
proc ::amiflatgm::sweep::provenance {root outputs} {
    if {[auto_execok git] eq ""} {
        return -code error "git is not installed, so the commit cannot be named"
    }
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return -code error "cannot name the commit of $root: $commit"
    }
    if {[catch {exec git -C $root status --porcelain} status]} {
        return -code error "cannot read the state of $root: $status"
    }

    # Leave out the outputs, which a run before this one may have changed
    set own [lmap path $outputs {
        set full [file normalize $path]
        set prefix [file normalize $root]/
        expr {[string match $prefix* $full] ? [string range $full [string length $prefix] end] : $full}
    }]
    set changes 0
    foreach line [split $status \n] {
        if {$line ne "" && [string range $line 3 end] ni $own} {
            incr changes
        }
    }
    return [dict create commit $commit dirty [expr {$changes > 0}]]
}

# Number as the report prints it
proc ::amiflatgm::sweep::show {value format} {
    if {$value eq ""} {
        return "not scored"
    }
    return [format $format $value]
}

proc ::amiflatgm::sweep::measured_text {row} {
    set text [format %.1f [dict get $row flat_mv]]
    if {[dict get $row bound]} {
        set text ">= $text"
    }
    return $text
}

# Pairs of corners whose tool ranges agree within the coincide fraction at every ratio
proc ::amiflatgm::sweep::coinciding {rows} {
    variable corners
    variable coincide
    set ranges [dict create]
    foreach row $rows {
        dict set ranges [dict get $row corner] [dict get $row p]:[dict get $row q] [dict get $row tool_mv]
    }
    set names {}
    foreach corner [dict keys $corners] {
        if {[dict exists $ranges $corner]} {
            lappend names $corner
        }
    }
    set pairs {}
    foreach first $names {
        foreach second [lrange $names [lsearch -exact $names $first]+1 end] {
            set one [dict get $ranges $first]
            set other [dict get $ranges $second]
            if {[lsort [dict keys $one]] ne [lsort [dict keys $other]]} {
                continue
            }
            set close 1
            dict for {ratio value} $one {
                if {abs($value - [dict get $other $ratio]) > $coincide * abs([dict get $other $ratio])} {
                    set close 0
                    break
                }
            }
            if {$close} {
                lappend pairs [list $first $second]
            }
        }
    }
    return $pairs
}

# Short name of a row's ratio and corner
proc ::amiflatgm::sweep::where {row} {
    format "%s (m = %.4g) at %s" [ratio_text [dict get $row p] [dict get $row q]] \
        [dict get $row m] [dict get $row corner]
}

# Report text in Markdown
#
# The facts hold command, commit, dirty, runs, jobs, seconds, and the
# names of the table and plot.
proc ::amiflatgm::sweep::format_report {rows summary facts} {
    variable corners
    variable coincide
    variable band
    variable ib
    variable window
    dict with facts {}
    lassign $window low high
    set span_mv [format %g [expr {1e3 * $::amiflatgm::verify::span}]]
    set band_pct [format %g [expr {100.0 * $band}]]
    set state [expr {$dirty ? "with uncommitted changes in the tree" : "with a clean tree"}]
    set lines [list "<!-- generated by $command, do not edit -->" "# Diffusor ratio sweep" "" \
        [format "This report holds the sizing tool's closed form for symmetric diffusors, and its corrected model, against the circuit at %d ratios of diffusor to input units. Every cell keeps the unit (W = 1 um, L = 4 um), the tails and the load of the committed cell, and only the units p and q of the diffusors and inputs change, so m = p/q. The testbench `benches/ratio_sweep/dcspan.spice` holds the output at vdd/2 and sweeps the differential input over +/-%s mV in 0.1 mV steps with Ib = %g nA." \
            [llength [lsort -unique [lmap row $rows {list [dict get $row p] [dict get $row q]}]]] $span_mv [expr {1e9 * $ib}]] \
        "" \
        "The measured range is the one-sided input on the worse side up to which Gm stays within $band_pct % of its zero-input value. The closed form's range is its band range at the same $band_pct %, taken at the fitted nfet kappa and Ut of the corner's process and temperature, and its Gm0 is its zero-input Gm at the same fit. The corrected model is the same closed form at the effective ratio m rho / sigma, with kappa, sigma and rho from the operating-point table `benches/fit/point.tsv` of the corner's process and temperature, which is what the sizing now uses. The supply-aware model takes the same closed form at the operating point of the corner's own supply, with the gate at vdd/2, and moves the curve's centre to where the drains of the input devices put it, one on the load's diode and one on the output at vdd/2; its Gm0 takes the tails' current at their drain's voltage. Every error is (tool - measured) / measured. The edge names the side of the band that ends the closed form's range. It is upper where the closed form's Gm rises more than $band_pct % above its zero-input value before it falls, and the measured peak gives the greatest rise of the circuit's Gm inside the sweep. A range given as >= is a lower bound, because Gm stayed inside the band up to the end of the sweep on that side, and its line is not scored." \
        "" \
        "The $runs runs were made on commit $commit $state. They took [format %.0f $seconds] s with $jobs jobs at once. You can repeat them with `make ratio-sweep`, which needs gnuplot for the plot." \
        "" "## Summary" "" \
        "| Corner | Worst closed-form range error for m = $low to $high (%) | Ratio | Worst corrected range error (%) | Ratio | Worst supply-aware range error (%) | Ratio |" \
        "|---|---|---|---|---|---|---|"]
    dict for {corner row} [dict get $summary corners] {
        set cells {}
        foreach {key found} [list range_error_pct $row corrected_error_pct [dict get $summary corrected_corners $corner] \
                supply_error_pct [dict get $summary supply_corners $corner]] {
            if {$found eq ""} {
                lappend cells "none scored" ""
            } else {
                lappend cells [format %+.1f [dict get $found $key]] \
                    [format "%s (m = %.4g)" [ratio_text [dict get $found p] [dict get $found q]] [dict get $found m]]
            }
        }
        lappend lines "| $corner | [join $cells { | }] |"
    }
    lappend lines ""
    foreach {prefix lead range_key gm0_key} {
        "" "" range_error_pct gm0_error_pct
        corrected_ "With the corrected model the" corrected_error_pct corrected_gm0_error_pct
        supply_ "With the supply-aware model the" supply_error_pct supply_gm0_error_pct
    } {
        set lead [expr {$lead eq "" ? "The" : $lead}]
        set range [dict get $summary ${prefix}range]
        if {$range eq ""} {
            lappend lines "$lead worst range error: no line was scored for range."
        } else {
            lappend lines [format "%s worst range error over every scored line is %+.1f %%, at ratio %s." \
                $lead [dict get $range $range_key] [where $range]]
        }
        set gm0 [dict get $summary ${prefix}gm0]
        lappend lines [format "%s worst Gm0 error is %+.1f %%, at ratio %s." $lead [dict get $gm0 $gm0_key] [where $gm0]]
    }
    lappend lines "" "The plot `$plot` draws the measured range (solid), the closed form's range (dashed) and the corrected model's range (dotted) against m, one colour a corner, and `$table` holds every figure of the tables below for scripts."
    set pairs [coinciding $rows]
    if {[llength $pairs]} {
        lappend lines [format "At every ratio the closed form's ranges differ by less than %g %% between %s, because the fitted kappa and Ut of those corners are nearly equal, so their dashed curves lie on top of each other." \
            [expr {100.0 * $coincide}] [join [lmap pair $pairs {join $pair " and "}] " and between "]]
    }
    lappend lines "" "## Results"

    dict for {corner setting} $corners {
        lassign $setting process vdd temp
        set own {}
        foreach row $rows {
            if {[dict get $row corner] eq $corner} {
                lappend own $row
            }
        }
        if {![llength $own]} {
            continue
        }
        set first [lindex $own 0]
        lappend lines "" "### $corner" "" \
            [format "Process %s, %g V, %g C, fitted nfet kappa %.4f and Ut %.3f mV." $process $vdd $temp \
                [dict get $first kappa] [expr {1e3 * [dict get $first ut_v]}]] "" \
            "| Ratio | m | Measured range (mV) | Closed form (mV) | Edge | Error (%) | Corrected (mV) | Effective m | Error (%) | Supply-aware (mV) | Side | Error (%) | Measured peak (%) | Measured Gm0 (nS) | Closed form (nS) | Error (%) | Corrected (nS) | Error (%) | Supply-aware (nS) | Error (%) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
        foreach row $own {
            lappend lines [format "| %s | %.4g | %s | %.1f | %s | %s | %.1f | %.4f | %s | %.1f | %s | %s | %.2f | %.2f | %.2f | %s | %.2f | %s | %.2f | %s |" \
                [ratio_text [dict get $row p] [dict get $row q]] [dict get $row m] [measured_text $row] \
                [dict get $row tool_mv] [dict get $row tool_edge] [show [dict get $row range_error_pct] %+.1f] \
                [dict get $row corrected_mv] [dict get $row corrected_m] [show [dict get $row corrected_error_pct] %+.1f] \
                [dict get $row supply_mv] [dict get $row supply_side] [show [dict get $row supply_error_pct] %+.1f] \
                [dict get $row peak_pct] [dict get $row gm0_ns] [dict get $row tool_gm0_ns] [show [dict get $row gm0_error_pct] %+.1f] \
                [dict get $row corrected_gm0_ns] [show [dict get $row corrected_gm0_error_pct] %+.1f] \
                [dict get $row supply_gm0_ns] [show [dict get $row supply_gm0_error_pct] %+.1f]]
        }
    }
    return "[join $lines \n]\n"
}

# Table of every row, tab-separated, with the command that wrote it in its first line
proc ::amiflatgm::sweep::format_table {rows command} {
    variable columns
    set lines [list "# generated by $command, do not edit" [join $columns \t]]
    foreach row $rows {
        set values {}
        foreach column $columns {
            set value [dict get $row $column]
            if {$column in {m kappa ut_v gm0_ns flat_mv lower_mv upper_mv peak_pct tool_mv range_error_pct tool_gm0_ns gm0_error_pct
                    corrected_m corrected_mv corrected_error_pct corrected_gm0_ns corrected_gm0_error_pct
                    supply_mv supply_error_pct supply_gm0_ns supply_gm0_error_pct}
                    && $value ne ""} {
                set value [format %.6g $value]
            }
            lappend values $value
        }
        lappend lines [join $values \t]
    }
    return "[join $lines \n]\n"
}

# Read a table that format_table wrote
proc ::amiflatgm::sweep::read_table {path} {
    variable columns
    ::amiflatgm::fit::read_generated $path "ratio sweep table" [lrange $columns 0 end] \
        {corner process tool_edge range_error_pct corrected_edge corrected_error_pct supply_side supply_error_pct}
}

# Plot data, one block a corner of m, measured range, tool range and bound
proc ::amiflatgm::sweep::format_data {rows command} {
    variable corners
    set lines [list "# generated by $command, do not edit" "# m, measured range (mV), closed-form range (mV), lower bound, corrected range (mV)"]
    set first 1
    foreach corner [dict keys $corners] {
        if {!$first} {
            lappend lines "" ""
        }
        set first 0
        lappend lines "# $corner"
        foreach row $rows {
            if {[dict get $row corner] eq $corner} {
                lappend lines [format "%.6f %.4f %.4f %d %.4f" [dict get $row m] [dict get $row flat_mv] \
                    [dict get $row tool_mv] [dict get $row bound] [dict get $row corrected_mv]]
            }
        }
    }
    return "[join $lines \n]\n"
}

# Gnuplot script that draws the measured, closed-form and corrected ranges against m
proc ::amiflatgm::sweep::format_script {rows data png command} {
    variable corners
    variable band
    set colours {#000000 #0060ad #dd181f #009e73 #e69f00}

    # Give each corner its own marker, open for the tool, so that coinciding curves stay apart
    set markers {{7 6} {5 4} {9 8} {13 12} {11 10}}
    set curves {}
    set index 0
    foreach corner [dict keys $corners] {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        lassign [lindex $markers [expr {$index % [llength $markers]}]] filled open
        lappend curves \
            "'$data' index $index using 1:2 with linespoints linewidth 2 pointtype $filled pointsize 1.3 linecolor rgb '$colour' title \"$corner measured\"" \
            "'$data' index $index using 1:3 with linespoints linewidth 1 dashtype 2 pointtype $open pointsize 1.2 linecolor rgb '$colour' title \"$corner closed form\"" \
            "'$data' index $index using 1:5 with lines linewidth 2 dashtype 3 linecolor rgb '$colour' title \"$corner corrected\""
        incr index
    }
    set bounds [lsearch -exact [lmap row $rows {dict get $row bound}] 1]
    if {$bounds >= 0} {
        set blocks [expr {[dict size $corners] - 1}]
        lappend curves "for \[block=0:$blocks\] '$data' index block using 1:(\$4 > 0 ? \$2 : 1/0) with points pointtype 9 pointsize 2 linecolor rgb '#7f7f7f' notitle"
    }
    set lines [list "# generated by $command, do not edit" \
        "set terminal pngcairo noenhanced size 1000,650 font \"sans,11\"" \
        "set output '$png'" \
        [format "set title \"symdiff_ota: one-sided %g %% band range against the diffusor ratio m = p/q\"" [expr {100.0 * $band}]] \
        "set xlabel \"m\"" \
        "set ylabel \"range (mV)\"" \
        "set grid" \
        "set key outside right top box" \
        "set xrange \[0.2:0.75\]" \
        "set yrange \[0:*\]" \
        "plot [join $curves ", \\\n     "]"]
    if {$bounds >= 0} {
        lappend lines "# Grey triangles mark a measured range that is only a lower bound."
    }
    return "[join $lines \n]\n"
}

# Write every cell and deck and run them, at most jobs at once
#
# The sizing is the committed cell's, whose unit, tails and load every ratio keeps.
proc ::amiflatgm::sweep::run {sizing folder kit jobs} {
    variable bench
    variable ratios
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "jobs must be a whole number of at least 1, got \"$jobs\""
    }
    ::amiflatgm::fit::library $kit
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not installed"
    }
    set body [::amiflatgm::verify::bench_body $bench]

    # Write every cell and deck before the first run starts
    set cells [file join $folder cells]
    file mkdir $cells
    set netlists [dict create]
    foreach ratio $ratios {
        lassign $ratio p q
        set text [cell_netlist $sizing $p $q]
        set channel [open [file join $cells symdiff_ota_${p}_$q.spice] w]
        puts -nonewline $channel $text
        close $channel
        dict set netlists $p:$q $text
    }
    set queue {}
    set where [dict create]
    foreach item [plan] {
        lassign $item p q corner
        set cell [dict get $netlists $p:$q]
        set name [run_name $p $q $corner]
        set dir [file join $folder $name]
        file delete -force $dir
        file mkdir $dir
        set channel [open [file join $dir run.spice] w]
        puts -nonewline $channel [deck $p $q $corner $cell $body $kit]
        close $channel
        dict set where run $name $dir
        lappend queue $name
    }

    # Run them and read every log as its run ends
    set total [llength $queue]
    set folders [lmap name $queue {list $name [dict get $where run $name]}]
    set outcome [::amiflatgm::fit::schedule $folders $jobs ratio-sweep [list ::apply {{name dir progress} {
        set row [::amiflatgm::verify::read_log [file join $dir run.log]]
        puts [format "ratio-sweep: %s %s ended, Gm0 %.2f nS, range %s mV" $progress $name \
            [dict get $row gm0_ns] [::amiflatgm::sweep::measured_text $row]]
    }}]]
    set failures [dict get $outcome failures]
    if {[llength $failures]} {
        return -code error "[llength $failures] of $total runs failed:\n[join $failures \n]"
    }
    return $total
}
