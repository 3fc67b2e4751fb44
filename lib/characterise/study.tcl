# Scheme study

namespace eval ::amiflatgm::study {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # The ratio sweep's dc bench, and the configuration of the offset runs
    variable bench benches/ratio_sweep/dcspan.spice
    variable config signoff/schemes.toml
    variable samples 40

    # The specification's band, and the MMGR of the paper's linear range
    variable band 0.1
    variable mmgrs {0.9 0.99}

    # Constants of the paper's table
    variable paper {ut 0.0257 kappa 0.7}
}

# Cells of the study: each scheme's own, followed by its band-sized cell where it has a free ratio
proc ::amiflatgm::study::cells {} {
    set result {}
    foreach scheme [::amiflatgm::schemes::names] {
        lappend result $scheme
        if {[::amiflatgm::flat::has_ratio $scheme]} {
            lappend result ${scheme}_band
        }
    }
    return $result
}

# Sizing of a parameter file, flat when it names none
proc ::amiflatgm::study::sizing {parameters} {
    expr {[dict exists $parameters sizing] ? [dict get $parameters sizing] : "flat"}
}

# Whole number of a parameter file's entry, or an error that names it
proc ::amiflatgm::study::whole {what entry value} {
    if {![string is integer -strict $value] || $value < 1} {
        return -code error "$what gives $entry as \"$value\", not a whole number of units"
    }
    return $value
}

# Drawn ratio of a cell as text, p:q and for three pairs the tail split, or none
#
# The units must give the ratio entry to its six digits, and the tail
# units of three pairs the drawn plain-pair share r, so that a garbled
# entry stops the study before its model takes the wrong ratio.
proc ::amiflatgm::study::drawn_ratio {what scheme parameters} {
    if {![::amiflatgm::flat::has_ratio $scheme]} {
        return none
    }
    foreach key {units ratio} {
        if {![dict exists $parameters $key]} {
            return -code error "$what gives no $key"
        }
    }
    set keys [expr {$scheme in {two_pairs three_pairs} ? {wide narrow} : {diffusor input}}]
    set units [dict get $parameters units]
    if {[catch {dict keys $units} names] || [lsort $names] ne [lsort $keys]} {
        return -code error "$what gives the units as \"$units\", not [join $keys { and }]"
    }
    set p [whole $what "[lindex $keys 0] units" [dict get $units [lindex $keys 0]]]
    set q [whole $what "[lindex $keys 1] units" [dict get $units [lindex $keys 1]]]
    set ratio [dict get $parameters ratio]
    set drawn [expr {double($p) / $q}]
    if {![::amiflatgm::fit::is_number $ratio] || abs($ratio - $drawn) > 1e-5 * $drawn} {
        return -code error "$what gives the ratio as \"$ratio\", not the $p:$q of its units"
    }
    set text $p:$q
    if {$scheme eq "three_pairs"} {
        if {[catch {dict get $parameters tail_units sa} a] || [catch {dict get $parameters tail_units sb} b]
                || [catch {dict get $parameters tail_units sc} c] || [catch {dict get $parameters rounding r drawn} r]} {
            return -code error "$what gives no tail units sa, sb and sc and drawn r of three pairs"
        }
        foreach entry {sa sb sc} value [list $a $b $c] {
            whole $what "tail units $entry" $value
        }
        if {$a != $b || ![::amiflatgm::fit::is_number $r] || abs($r - double($c) / $a) > 1e-5 * double($c) / $a} {
            return -code error "$what gives the tails as $a:$b:$c and r as \"$r\", which disagree"
        }
        append text ", tails $a:$c"
    }
    return $text
}

# Scheme cell's figures that the runs take, from its committed parameter file
#
# The folder holds one folder a cell, cells/schemes by default. A band
# cell must name its scheme and band sizing and carry the _band suffix.
proc ::amiflatgm::study::cell {name {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root cells schemes]
    }
    set path [file join $folder $name $name.params]
    set what "parameter file $path"
    set parameters [::amiflatgm::views::read_parameters $path]
    foreach key {cell scheme reference_a common_mode} {
        if {![dict exists $parameters $key]} {
            return -code error "$what gives no $key"
        }
    }
    set scheme [dict get $parameters scheme]
    if {$scheme ni [::amiflatgm::schemes::names]} {
        return -code error "$what gives the scheme as \"$scheme\""
    }
    set sizing [sizing $parameters]
    if {$sizing ni {flat band}} {
        return -code error "$what gives the sizing as \"$sizing\", not flat or band"
    }
    set expected [expr {$sizing eq "band" ? "${scheme}_band" : $scheme}]
    if {[dict get $parameters cell] ne $name || $name ne $expected} {
        return -code error "$what names the cell [dict get $parameters cell] of $scheme under $sizing sizing, not $name"
    }
    set reference [dict get $parameters reference_a]
    if {![::amiflatgm::fit::is_number $reference] || $reference <= 0} {
        return -code error "$what gives the reference current as \"$reference\""
    }
    if {[catch {dict get $parameters common_mode vcm} vcm]} {
        return -code error "$what gives no common mode vcm"
    }
    if {$vcm ne "vdd/2" && ![::amiflatgm::fit::is_number $vcm]} {
        return -code error "$what gives the common mode as \"$vcm\""
    }
    set ratio [drawn_ratio $what $scheme $parameters]
    if {$sizing eq "band"} {
        band_entries $what $parameters
    }
    return [dict create path $path netlist [file join $folder $name $name.spice] name $name scheme $scheme \
        sizing $sizing ratio $ratio reference $reference vcm $vcm parameters $parameters]
}

# Check the sizing's entries of a band cell that the report quotes
#
# The model claim must give its band and peak, and the verified band the
# same or none where the sizing ran on the model alone.
proc ::amiflatgm::study::band_entries {what parameters} {
    foreach {key fields} {model_band {band_mv corner peak_pct peak_corner} verified_band {band_mv corner peak_pct peak_corner}} {
        if {![dict exists $parameters $key]} {
            return -code error "$what gives no $key"
        }
        set entry [dict get $parameters $key]
        if {$key eq "verified_band" && $entry eq "none"} {
            continue
        }
        foreach field $fields {
            if {[catch {dict get $entry $field} value]} {
                return -code error "$what gives $key as \"$entry\", without $field"
            }
            set good [expr {[string match *_mv $field] || [string match *_pct $field]
                ? [::amiflatgm::fit::is_number $value] : [dict exists $::amiflatgm::verify::corners $value]}]
            if {!$good} {
                return -code error "$what gives $key $field as \"$value\""
            }
        }
    }
}

# Runs of the study: a dc run of every cell at every corner, then an offset run of each
proc ::amiflatgm::study::plan {} {
    set result {}
    foreach name [cells] {
        foreach corner [dict keys $::amiflatgm::sweep::corners] {
            lappend result [list dc $name $corner]
        }
    }
    foreach name [cells] {
        lappend result [list offset $name tt]
    }
    return $result
}

proc ::amiflatgm::study::run_name {kind name corner} {
    return [expr {$kind eq "dc" ? "$name/$corner" : "$name/offset"}]
}

# The dc bench's body for a scheme cell
#
# The cell, its reference current and its common mode replace the
# symmetric-diffusor cell's, and the curve is written out for the ranges
# that the bench itself does not print. A cell that names no scheme is
# taken as its scheme's own.
proc ::amiflatgm::study::body {text name cell} {
    set scheme [expr {[dict exists $cell scheme] ? [dict get $cell scheme] : $name}]
    set lines [split [::amiflatgm::verify::body $text $name $scheme [dict get $cell reference] [dict get $cell vcm]] \n]

    # Keep every tail's current through the sweep, for the efficiency
    set tails {}
    dict for {name device} [dict get $cell parameters devices] {
        if {[dict get $device role] eq "tail"} {
            lappend tails "@m.xdut.[string tolower $name].msky130_fd_pr__nfet_01v8\[id\]"
        }
    }
    if {![llength $tails]} {
        return -code error "the parameter file of $name names no tail"
    }
    set sweep [lsearch -all -glob $lines "dc Vdm *"]
    if {[llength $sweep] != 1} {
        return -code error "the dc bench has [llength $sweep] sweeps of Vdm, not one"
    }
    set lines [linsert $lines $sweep "save all [join $tails]"]
    set end [lsearch -exact $lines .endc]
    if {$end < 0} {
        return -code error "the dc bench has no .endc"
    }
    set lines [linsert $lines $end "* write the curve for the ranges and the efficiency" \
        "let tails = [join $tails { + }]" \
        "set wr_singlescale" "set wr_vecnames" "wrdata curve.txt gm i(vout) tails"]
    return [join $lines \n]
}

# Deck of one dc run
proc ::amiflatgm::study::deck {name corner cell body kit} {
    ::amiflatgm::verify::deck "amiflatgm study, $name at $corner" $corner ".include [dict get $cell netlist]" $body $kit
}

# Follower deck of the offset runs, which signoff samples
proc ::amiflatgm::study::offset_deck {name cell} {
    set scheme [expr {[dict exists $cell scheme] ? [dict get $cell scheme] : $name}]
    set gate [expr {$scheme eq "single_diffusor" ? " inp" : ""}]
    set vcm [expr {[dict get $cell vcm] eq "vdd/2" ? "{vdd/2}" : [dict get $cell vcm]}]
    set lines [list \
        "* generated by amiflatgm study, $name as a follower at its common mode" \
        "Vvdd vdd GND {vdd}" \
        "Vidd vdd vdd_cell 0" \
        [format "Ibias vdd nbias %g" [dict get $cell reference]] \
        "XMbias nbias nbias GND GND sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 mult=1 m=1" \
        "xdut vdd_cell GND inp out out nbias$gate $name" \
        "Vinp inp GND $vcm" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let vos_mv = (v(out) - v(inp)) * 1e3" \
        {echo "vos_mv = $&vos_mv"} \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

# Points of a written curve, each {vdm gm iout tails}
proc ::amiflatgm::study::read_curve {path} {
    if {![file readable $path]} {
        return -code error "curve $path is missing"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 4 || [lindex $header 1] ne "gm"} {
        return -code error "garbled curve $path: header \"[lindex $lines 0]\""
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            return -code error "garbled curve $path: line $number reads \"$line\""
        }
        foreach field $fields {
            if {![::amiflatgm::fit::is_number $field]} {
                return -code error "garbled curve $path: line $number reads \"$line\""
            }
        }
        lappend result [lmap field $fields {expr {double($field)}}]
    }
    if {[llength $result] < 3} {
        return -code error "curve $path holds [llength $result] points"
    }
    return $result
}

# Index of the point nearest zero input
proc ::amiflatgm::study::middle {curve} {
    set best 0
    set index 0
    foreach point $curve {
        if {abs([lindex $point 0]) < abs([lindex $curve $best 0])} {
            set best $index
        }
        incr index
    }
    return $best
}

# Full-width MMGR range of a curve: twice the largest input v at which the
# least Gm over [-v, v] stays at least mmgr of the greatest
#
# The curve is taken symmetric in its steps about its middle point, and the
# crossing is placed inside the last step by the ratio's straight line. The
# result holds lr (V) and open, set when the ratio never fell below mmgr.
proc ::amiflatgm::study::mmgr_range {curve mmgr} {
    set mid [middle $curve]
    set gm0 [lindex $curve $mid 1]
    set least $gm0
    set greatest $gm0
    set reach 0.0
    set ratio 1.0
    set steps [expr {min($mid, [llength $curve] - 1 - $mid)}]
    for {set k 1} {$k <= $steps} {incr k} {
        foreach point [list [lindex $curve [expr {$mid + $k}]] [lindex $curve [expr {$mid - $k}]]] {
            set least [expr {min($least, [lindex $point 1])}]
            set greatest [expr {max($greatest, [lindex $point 1])}]
        }
        set next [expr {abs([lindex $curve [expr {$mid + $k}] 0] - [lindex $curve [expr {$mid - $k}] 0]) / 2.0}]
        set now [expr {$least / $greatest}]
        if {$now < $mmgr} {
            set fraction [expr {($ratio - $mmgr) / ($ratio - $now)}]
            return [dict create lr [expr {2.0 * ($reach + $fraction * ($next - $reach))}] open 0]
        }
        set reach $next
        set ratio $now
    }
    return [dict create lr [expr {2.0 * $reach}] open 1]
}

# Efficiency: the differential output current at the one-sided edge of a
# range over the total tail current at zero input
proc ::amiflatgm::study::efficiency {curve half} {
    set mid [middle $curve]
    set total [lindex $curve $mid 3]
    if {$total <= 0} {
        return -code error "the curve gives no tail current at zero input"
    }
    set high ""
    set low ""
    foreach point $curve {
        if {$high eq "" || abs([lindex $point 0] - $half) < abs([lindex $high 0] - $half)} {
            set high $point
        }
        if {$low eq "" || abs([lindex $point 0] + $half) < abs([lindex $low 0] + $half)} {
            set low $point
        }
    }
    return [expr {([lindex $high 2] - [lindex $low 2]) / 2.0 / $total}]
}

# Figures of one dc run from its folder
proc ::amiflatgm::study::read_dc {dir} {
    variable mmgrs
    set log [::amiflatgm::verify::read_log [file join $dir run.log]]
    set curve [read_curve [file join $dir curve.txt]]
    set result [dict create gm0_ns [dict get $log gm0_ns] band_mv [dict get $log flat_mv] \
        band_bound [dict get $log bound] lower_mv [dict get $log lower_mv] upper_mv [dict get $log upper_mv] \
        peak_pct [dict get $log peak_pct]]
    foreach mmgr $mmgrs {
        set found [mmgr_range $curve $mmgr]
        dict set result lr_$mmgr [expr {1e3 * [dict get $found lr]}]
        dict set result lr_${mmgr}_open [dict get $found open]
    }
    set half [expr {[dict get $result lr_0.99] / 2e3}]
    dict set result efficiency_pct [expr {100.0 * [efficiency $curve $half]}]
    dict set result tail_na [expr {1e9 * [lindex $curve [middle $curve] 3]}]
    return $result
}

# Offset of the samples of one offset run: mean and sigma in mV over the samples
proc ::amiflatgm::study::read_offset {dir} {
    variable samples
    set values {}
    for {set k 1} {$k <= $samples} {incr k} {
        set path [file join $dir tt_sample_$k run.log]
        set printed [::amiflatgm::fit::read_printed $path]
        if {![dict exists $printed vos_mv]} {
            return -code error "offset sample $k prints no vos_mv ($path)"
        }
        lappend values [dict get $printed vos_mv]
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($samples)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [dict create mean_mv $mean sigma_mv [expr {sqrt($sum / ($samples - 1))}] values $values]
}

# Drawn design of a scheme cell at a kappa, from its parameter file
proc ::amiflatgm::study::design {scheme parameters kappa} {
    set design [dict create kappa $kappa]
    if {[dict exists $parameters ratio]} {
        dict set design m [dict get $parameters ratio]
    }
    if {$scheme eq "three_pairs"} {
        dict set design r [dict get $parameters rounding r drawn]
    }
    return $design
}

# Figures of a model: Gm0 (nS), band (mV), full LR at each MMGR (mV) and the efficiency at 0.99 (%)
#
# A centre (V) other than zero moves the curve off zero input, and the tail
# ratio scales the tails' current from Ib.
proc ::amiflatgm::study::model {scheme design ut kappa {center 0.0} {tail 1.0}} {
    variable band
    variable mmgrs
    set ib [expr {$::amiflatgm::sweep::ib * $tail}]
    set electrical [::amiflatgm::range::electrical ut $ut kappa $kappa]
    set shift [expr {$center * $kappa / $ut}]
    set result [dict create \
        gm0_ns [expr {1e9 * $ib * $kappa / $ut * [::amiflatgm::schemes::gm $scheme $shift $design]}] \
        band_mv [expr {1e3 * [dict get [::amiflatgm::range::centred_band $scheme $electrical $design $band $center] half]}]]
    foreach mmgr $mmgrs {
        set found [::amiflatgm::range::centred_measure $scheme [dict replace $electrical mmgr $mmgr] $design $center]
        dict set result lr_$mmgr [expr {1e3 * [dict get $found lr]}]
        if {$mmgr == 0.99} {
            dict set result efficiency_pct [expr {100.0 * [dict get $found efficiency]}]
        }
    }
    return $result
}

# The paper's figures: the closed form at its constants and the flat ratio, MMGR 0.99
proc ::amiflatgm::study::paper {scheme} {
    variable paper
    set electrical [::amiflatgm::range::electrical ut [dict get $paper ut] kappa [dict get $paper kappa] mmgr 0.99]
    set found [::amiflatgm::range::measure $scheme $electrical]
    return [dict create lr_0.99 [expr {1e3 * [dict get $found lr]}] efficiency_pct [expr {100.0 * [dict get $found efficiency]}]]
}

# Predictions of one scheme at one corner
#
# The closed form takes the fit's kappa and Ut at the corner. The tool's
# corrected model takes the typical supply's operating point, its kappa and
# Ut, and for the diffusor schemes the effective ratio m rho / sigma, the
# correction found for the cell. The supply-aware model, the tool's, takes
# the same at the operating point of the corner's own supply, centres the
# curve where the drains of the input devices put it and scales Gm0 by the
# tails' current. The pair schemes have no correction of their ratio. A
# band cell takes every model at its own drawn ratio and tail split, and
# has no paper's figures, which belong to the flat ratio.
proc ::amiflatgm::study::predict {scheme corner parameters fits points} {
    lassign [dict get $::amiflatgm::sweep::corners $corner] process vdd temp
    set fit [::amiflatgm::fit::lookup $fits nfet_01v8 $process $temp]
    set closed [model $scheme [design $scheme $parameters [dict get $fit kappa]] [dict get $fit ut_v] [dict get $fit kappa]]
    set result [dict create closed $closed]
    if {[sizing $parameters] ne "band"} {
        dict set result paper [paper $scheme]
    }
    foreach {name point} [list corrected [::amiflatgm::point::lookup $points $process $temp] \
            tool [::amiflatgm::point::lookup $points $process $temp $vdd]] {
        set design [design $scheme $parameters [dict get $point kappa]]
        if {$scheme in {single_diffusor symmetric_diffusors}} {
            dict set design m [::amiflatgm::range::corrected_ratio [dict get $design m] $point]
        }
        if {$name eq "corrected"} {
            dict set result $name [model $scheme $design [dict get $point ut_v] [dict get $point kappa]]
        } else {
            dict set result $name [model $scheme $design [dict get $point ut_v] [dict get $point kappa] \
                [expr {1e-3 * [dict get $point center_mv]}] [dict get $point tail_ratio]]
            dict set result $name tail_na [expr {1e9 * $::amiflatgm::sweep::ib * [dict get $point tail_ratio]}]
        }
    }
    return $result
}

# Error in percent of a prediction against a measured figure
proc ::amiflatgm::study::error {predicted measured} {
    return [expr {100.0 * ($predicted - $measured) / $measured}]
}

# Records of every cell and corner with the measured figures, the predictions and their errors
#
# The measured figures and offsets go by cell name, and the parameters of
# each cell give its scheme. A range whose sweep never left its band or
# MMGR is a lower bound and is never scored, so its errors are empty, as
# are the paper's errors of a band cell.
proc ::amiflatgm::study::score {measured offsets fits points parameters} {
    set records {}
    dict for {key figures} $measured {
        lassign $key name corner
        set own [dict get $parameters $name]
        set scheme [expr {[dict exists $own scheme] ? [dict get $own scheme] : $name}]
        set predicted [predict $scheme $corner $own $fits $points]
        set errors [dict create]
        foreach model {closed corrected tool} {
            foreach figure {gm0_ns band_mv lr_0.9 lr_0.99 efficiency_pct} {
                set open [expr {($figure eq "band_mv" && [dict get $figures band_bound])
                    || ($figure in {lr_0.9 lr_0.99} && [dict get $figures ${figure}_open])
                    || ($figure eq "efficiency_pct" && [dict get $figures lr_0.99_open])}]
                dict set errors $model $figure [expr {$open ? "" : [error [dict get $predicted $model $figure] [dict get $figures $figure]]}]
            }
        }
        # The corrected model's Gm0 at the tails' measured current, which it takes as Ib
        dict set errors corrected gm0_at_tail [error [expr {[dict get $predicted corrected gm0_ns] \
            * [dict get $figures tail_na] / (1e9 * $::amiflatgm::sweep::ib)}] [dict get $figures gm0_ns]]
        foreach figure {lr_0.99 efficiency_pct} {
            set open [expr {[dict get $figures lr_0.99_open] || ![dict exists $predicted paper]}]
            dict set errors paper $figure [expr {$open ? "" : [error [dict get $predicted paper $figure] [dict get $figures $figure]]}]
        }
        set record [dict create scheme $name corner $corner sizing [sizing $own] \
            ratio [drawn_ratio "the parameter file of $name" $scheme $own] measured $figures predicted $predicted errors $errors]
        if {$corner eq "tt" && [dict exists $offsets $name]} {
            dict set record offset [dict get $offsets $name]
        }
        lappend records $record
    }
    return $records
}

# Record of a scheme at its corner of least band range
#
# Ties go to the corner listed first.
proc ::amiflatgm::study::worst {records scheme} {
    set best ""
    foreach record $records {
        if {[dict get $record scheme] ne $scheme} {
            continue
        }
        if {$best eq "" || [dict get $record measured band_mv] < [dict get $best measured band_mv]} {
            set best $record
        }
    }
    if {$best eq ""} {
        return -code error "no record of $scheme"
    }
    return $best
}

# Greatest error in magnitude of a model's figure over some records, with its record
proc ::amiflatgm::study::worst_error {records model name} {
    set best ""
    foreach record $records {
        set value [dict get $record errors $model $name]
        if {$value eq ""} {
            continue
        }
        if {$best eq "" || abs($value) > abs([lindex $best 0])} {
            set best [list $value $record]
        }
    }
    return $best
}

# Run every dc and offset run, at most jobs at once, and read them back
proc ::amiflatgm::study::run {folder kit jobs} {
    variable root
    variable bench
    variable config
    variable samples
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "jobs must be a whole number of at least 1, got \"$jobs\""
    }
    ::amiflatgm::fit::library $kit
    foreach tool {ngspice signoff} {
        if {[auto_execok $tool] eq ""} {
            return -code error "$tool is not installed"
        }
    }
    set text [::amiflatgm::verify::bench_body [file join $root $bench]]

    # Every cell must have its offset bench in the configuration
    set benches [config_benches [file join $root $config]]
    foreach name [cells] {
        if {"offset_$name" ni $benches} {
            return -code error "$config has no bench offset_$name"
        }
    }

    # Write every deck before the first run starts
    set queue {}
    set cells [dict create]
    foreach name [cells] {
        dict set cells $name [cell $name]
        set decks [file join $root build schemes-study decks]
        file mkdir $decks
        set channel [open [file join $decks ${name}_offset.spice] w]
        puts -nonewline $channel [offset_deck $name [dict get $cells $name]]
        close $channel
    }
    foreach item [plan] {
        lassign $item kind name corner
        set run [run_name $kind $name $corner]
        set dir [file join $folder $run]
        file delete -force $dir
        file mkdir $dir
        if {$kind eq "dc"} {
            set channel [open [file join $dir run.spice] w]
            puts -nonewline $channel [deck $name $corner [dict get $cells $name] \
                [body $text $name [dict get $cells $name]] $kit]
            close $channel
            lappend queue [list $run $dir]
        } else {
            set command [list signoff sim $config offset_$name --corner tt --schematic \
                --samples $samples -j 1 --out [file join [file normalize $dir] sim]]
            lappend queue [list $run $dir $command $root]
        }
    }

    # Run them and read every run as it ends
    set outcome [::amiflatgm::fit::schedule $queue $jobs schemes [list ::apply {{name dir progress} {
        if {[string match */offset $name]} {
            set found [::amiflatgm::study::read_offset [::amiflatgm::study::offset_folder $dir]]
            puts [format "schemes: %s %s ended, offset %.3f mV sigma, %.3f mV mean" $progress $name \
                [dict get $found sigma_mv] [dict get $found mean_mv]]
            return [list $name $found]
        }
        set found [::amiflatgm::study::read_dc $dir]
        puts [format "schemes: %s %s ended, Gm0 %.2f nS, band %.2f mV, LR(0.99) %.2f mV" $progress $name \
            [dict get $found gm0_ns] [dict get $found band_mv] [dict get $found lr_0.99]]
        return [list $name $found]
    }}]]
    set failures [dict get $outcome failures]
    if {[llength $failures]} {
        return -code error "[llength $failures] of [llength $queue] runs failed:\n[join $failures \n]"
    }
    return [llength $queue]
}

# Names of the benches of a signoff configuration
proc ::amiflatgm::study::config_benches {path} {
    set lines [::amiflatgm::crossings::lines_of $path "configuration $path is missing"]
    set result {}
    set inside 0
    foreach line $lines {
        if {[regexp {^\s*\[} $line]} {
            set inside [regexp {^\s*\[\[bench\]\]\s*$} $line]
        } elseif {$inside && [regexp {^\s*name\s*=\s*"([^"]*)"} $line -> name]} {
            lappend result $name
        }
    }
    return $result
}

# Folder of the samples of an offset run
proc ::amiflatgm::study::offset_folder {dir} {
    set scheme [file tail [file dirname $dir]]
    return [file join $dir sim spec offset_$scheme]
}

# Every run of a folder read back: measured figures by {scheme corner} and offsets by scheme
proc ::amiflatgm::study::read_folder {folder} {
    set measured [dict create]
    set offsets [dict create]
    foreach item [plan] {
        lassign $item kind scheme corner
        set dir [file join $folder [run_name $kind $scheme $corner]]
        if {$kind eq "dc"} {
            dict set measured [list $scheme $corner] [read_dc $dir]
        } else {
            dict set offsets $scheme [read_offset [offset_folder $dir]]
        }
    }
    return [list $measured $offsets]
}

# A figure for a table, or a dash for none
proc ::amiflatgm::study::show {value {format %.2f}} {
    if {$value eq ""} {
        return "-"
    }
    return [format $format $value]
}

proc ::amiflatgm::study::signed {value} {
    if {$value eq ""} {
        return "-"
    }
    return [format %+.1f $value]
}

# Names and units of the figures the report compares
proc ::amiflatgm::study::figures {} {
    return {
        gm0_ns {Gm0 nS}
        band_mv {{10 % band range, one-sided} mV}
        lr_0.9 {{LR at MMGR 0.9, full width} mV}
        lr_0.99 {{LR at MMGR 0.99, full width} mV}
        efficiency_pct {{Efficiency at the 0.99 edge} %}
    }
}

# A model's figure of a record for the report, none for a band cell's paper figure
proc ::amiflatgm::study::predicted {record model name {format %.2f}} {
    if {$model eq "paper" && [dict get $record sizing] eq "band"} {
        return none
    }
    show [expr {[dict exists $record predicted $model $name] ? [dict get $record predicted $model $name] : ""}] $format
}

# Report of the study
#
# The facts hold the run's provenance and cells, each cell's dict as cell
# gives it.
proc ::amiflatgm::study::format_report {records facts} {
    set cells [dict get $facts cells]
    set names [dict keys $cells]
    set bands [lmap name $names {expr {[dict get $cells $name sizing] eq "band" ? $name : [continue]}}]
    set listed [join [lmap name $bands {format "%s (%s)" $name [dict get $cells $name ratio]}] ", "]
    set lines [list "<!-- generated by [dict get $facts command], do not edit -->" "# Scheme study" "" \
        "This report measures a cell of each of the paper's six schemes on the kit's transistors and holds the paper's figures, the closed form and the tool's model against it. Each cell is the tool's own (\`amiflatgm size --scheme NAME\`, committed in \`cells/schemes/\`), with the committed cell's unit, tails and load, at the common mode that the tool names for it. Beside them stand the [llength $bands] band-sized cells of the schemes with a free ratio (\`amiflatgm size --scheme NAME --sizing band\`, committed in \`cells/schemes/NAME_band/\`), whose whole-unit ratio was picked for the widest band whose Gm peaks at most 5 % over Gm0: $listed. A ratio is written p:q, the diffusor to one input device for the diffusor schemes and the wide to the narrow device for the pair schemes, and for three pairs the tails of each asymmetric pair to that of the plain pair. Each cell runs on its schematic at the five corners of the specification with the ratio sweep's dc bench (\`benches/ratio_sweep/dcspan.spice\`) over +/-250 mV in 0.1 mV steps, the output held at vdd/2. The offset of each is the follower's over 40 fixed-seed mismatch samples at tt, from \`signoff sim signoff/schemes.toml\`." \
        "" \
        "The band range is the specification's: the input on the worse side up to which Gm stays within 10 % of Gm0. LR is the paper's full width over which the least Gm stays at least MMGR of the greatest. The efficiency is the differential output current at the one-sided edge of LR at 0.99 over the total tail current at zero input. The paper's figures are its closed form at Ut = 25.7 mV, kappa = 0.7 and the flat ratio, which are the paper's own 14.7, 35.8, 116.8, 58.4, 58.4 and 98.1 mV. The closed form is taken at the drawn ratio with the fit's kappa and Ut at each corner. The corrected model takes the kit's operating point (\`benches/fit/point.tsv\`) at the typical 1.8 V, and for the diffusor schemes the effective ratio m rho / sigma; it was the tool's model before the supply entered. The tool's model, the supply-aware one, takes the operating point at the corner's own supply with the gate at vdd/2, centres the curve where the drains of the input devices put it (one on the load's diode, the other on the output at vdd/2), and scales Gm0 by the tails' current at their drain's voltage. The pair schemes have no correction of their ratio. Each error is (model - measured) / measured." \
        "" \
        "Every model takes a band cell at its own drawn ratio and, for three pairs, its own tail split. The paper gives figures only at the flat ratio, so a band cell has none, and its paper columns read none." \
        "" \
        "\`[dict get $facts command]\` ran [dict get $facts runs] runs, [dict get $facts jobs] at once, on commit [dict get $facts commit][expr {[dict get $facts dirty] ? " with uncommitted changes" : ""}], in [format %.0f [dict get $facts seconds]] s. The table is in \`[dict get $facts table]\`." \
        "" "## Each cell at its corner of least band range" "" \
        "| Cell | Ratio | Corner | Band (mV) | Tool | LR 0.99 (mV) | Paper | Tool | Efficiency (%) | Paper | Gm0 (nS) | Tool | Offset sigma at tt (mV) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach name $names {
        set record [worst $records $name]
        set offset [offset_of $records $name]
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" $name \
            [expr {[dict get $record ratio] eq "none" ? "-" : [dict get $record ratio]}] [dict get $record corner] \
            [show [dict get $record measured band_mv]] [predicted $record tool band_mv] \
            [show [dict get $record measured lr_0.99]] [predicted $record paper lr_0.99] [predicted $record tool lr_0.99] \
            [show [dict get $record measured efficiency_pct] %.1f] [predicted $record paper efficiency_pct %.1f] \
            [show [dict get $record measured gm0_ns] %.1f] [predicted $record tool gm0_ns %.1f] \
            [show [dict get $offset sigma_mv] %.3f]]
    }

    # Band cells beside their flat ones
    lappend lines "" "## Band cells beside the flat cells" "" \
        "The study's least band and greatest peak of Gm over Gm0 are taken over its five corners. The sizing's model claim and its verified band and peak are those that the band cell's parameter file records, each the least band or the greatest peak over the five corners and the ten crossings, so the verified band can lie under the study's where a crossing is worse. The verified figures come from the verification run of \`amiflatgm size --scheme NAME --sizing band\` that wrote the committed cell, on the same dc bench." "" \
        "| Band cell | Ratio | Flat ratio | Least band (mV) | Corner | Flat cell's (mV) | Model claim (mV) | Verified (mV) | Greatest peak (%) | Verified peak (%) | Gm0 at tt (nS) | Flat cell's (nS) | Offset sigma (mV) | Flat cell's (mV) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach name $bands {
        set scheme [dict get $cells $name scheme]
        set parameters [dict get $cells $name parameters]
        set record [worst $records $name]
        set flat [worst $records $scheme]
        set peak ""
        foreach row $records {
            if {[dict get $row scheme] eq $name && ($peak eq "" || [dict get $row measured peak_pct] > $peak)} {
                set peak [dict get $row measured peak_pct]
            }
        }
        set claim [dict get $parameters model_band]
        set verified [dict get $parameters verified_band]
        if {$verified eq "none"} {
            lassign {none none} verified_band verified_peak
        } else {
            set verified_band "[dict get $verified band_mv] ([dict get $verified corner])"
            set verified_peak "[dict get $verified peak_pct] ([dict get $verified peak_corner])"
        }
        lappend lines [format "| %s | %s | %s | %.2f | %s | %.2f | %.2f (%s) | %s | %.2f | %s | %.1f | %.1f | %.3f | %.3f |" $name \
            [dict get $cells $name ratio] [dict get $cells $scheme ratio] [dict get $record measured band_mv] [dict get $record corner] \
            [dict get $flat measured band_mv] [dict get $claim band_mv] [dict get $claim corner] $verified_band $peak $verified_peak \
            [dict get [tt_record $records $name] measured gm0_ns] [dict get [tt_record $records $scheme] measured gm0_ns] \
            [dict get [offset_of $records $name] sigma_mv] [dict get [offset_of $records $scheme] sigma_mv]]
    }

    lappend lines "" "## The tool's worst errors" "" \
        "| Cell | Model | Gm0 | Band | LR 0.9 | LR 0.99 |" "|---|---|---|---|---|---|"
    foreach name $names {
        set own [lmap record $records {expr {[dict get $record scheme] eq $name ? $record : [continue]}}]
        foreach model {corrected tool} label {"corrected, before" "tool, supply-aware"} {
            set texts {}
            foreach figure {gm0_ns band_mv lr_0.9 lr_0.99} {
                set found [worst_error $own $model $figure]
                lappend texts [expr {$found eq "" ? "-" : "[signed [lindex $found 0]] % ([dict get [lindex $found 1] corner])"}]
            }
            lappend lines "| $name | $label | [join $texts { | }] |"
        }
    }
    dict for {figure label} [figures] {
        lassign $label title unit
        lappend lines "" "## $title" "" \
            "| Cell | Corner | Measured ($unit) | Paper | Closed form | Corrected | Tool | Paper error (%) | Closed-form error (%) | Corrected error (%) | Tool error (%) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|"
        foreach record $records {
            set paper_error [expr {[dict exists $record errors paper $figure] ? [signed [dict get $record errors paper $figure]] : "-"}]
            if {[dict get $record sizing] eq "band"} {
                set paper_error none
            }
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" [dict get $record scheme] [dict get $record corner] \
                [show [dict get $record measured $figure]] [predicted $record paper $figure] [predicted $record closed $figure] \
                [predicted $record corrected $figure] [predicted $record tool $figure] $paper_error \
                [signed [dict get $record errors closed $figure]] [signed [dict get $record errors corrected $figure]] \
                [signed [dict get $record errors tool $figure]]]
        }
    }
    lappend lines "" "## Tail current" "" \
        "The corrected model takes the tails' current as Ib, and the tool takes it from the operating point's tail at the corner's supply, whose drain sits at the symmetric-diffusor cell's source. The runs measure it from the tail devices at zero input. The last column gives the corrected model's Gm0 error once its Gm0 is scaled to the measured current." "" \
        "| Cell | Corner | Tails (nA) | Against Ib (%) | Tool's tails (nA) | Corrected model's Gm0 error (%) | At the measured current (%) | Tool's Gm0 error (%) |" "|---|---|---|---|---|---|---|---|"
    foreach record $records {
        set tail [dict get $record measured tail_na]
        lappend lines [format "| %s | %s | %.3f | %+.2f | %.3f | %s | %s | %s |" [dict get $record scheme] [dict get $record corner] $tail \
            [expr {100.0 * ($tail / (1e9 * $::amiflatgm::sweep::ib) - 1.0)}] [dict get $record predicted tool tail_na] \
            [signed [dict get $record errors corrected gm0_ns]] \
            [signed [dict get $record errors corrected gm0_at_tail]] [signed [dict get $record errors tool gm0_ns]]]
    }
    lappend lines "" "## Offset" "" "| Cell | Sigma (mV) | Mean (mV) | Tool's estimate, worst corner (mV) |" "|---|---|---|---|"
    foreach name $names {
        set offset [offset_of $records $name]
        set estimate [dict get $cells $name parameters offset_mv]
        lappend lines [format "| %s | %.3f | %+.3f | %.3f (%s, %s C) |" $name [dict get $offset sigma_mv] [dict get $offset mean_mv] \
            [dict get $estimate sigma] [dict get $estimate process] [dict get $estimate temp_c]]
    }
    lappend lines "" "## Transconductance against input at tt" "" \
        "Each band cell is drawn dashed in its flat cell's colour." "" \
        "!\[G/G0 against the differential input at tt for the [llength $names] cells\]([dict get $facts plot])" ""
    return [join $lines \n]
}

# Record of a cell at tt
proc ::amiflatgm::study::tt_record {records name} {
    foreach record $records {
        if {[dict get $record scheme] eq $name && [dict get $record corner] eq "tt"} {
            return $record
        }
    }
    return -code error "no record of $name at tt"
}

# Offset of a scheme from its tt record
proc ::amiflatgm::study::offset_of {records scheme} {
    foreach record $records {
        if {[dict get $record scheme] eq $scheme && [dict exists $record offset]} {
            return [dict get $record offset]
        }
    }
    return -code error "no offset of $scheme"
}

# Columns of the study's table, and those that may be empty
proc ::amiflatgm::study::columns {} {
    set header {scheme corner}
    dict for {name label} [figures] {
        lappend header $name paper_$name closed_$name corrected_$name tool_$name closed_error_$name corrected_error_$name tool_error_$name
    }
    lappend header band_bound lr_0.9_open lr_0.99_open tail_na tool_tail_na corrected_error_gm0_at_tail offset_sigma_mv offset_mean_mv \
        peak_pct sizing ratio
    return $header
}

proc ::amiflatgm::study::blank_columns {} {
    lmap name [columns] {expr {[string match {*_error_*} $name] || [string match paper_* $name]
        || [string match offset_* $name] ? $name : [continue]}}
}

# Table of the study, one line a cell and corner
proc ::amiflatgm::study::format_table {records command {commit ""}} {
    set header [columns]
    set made [expr {$commit eq "" ? "" : " on commit $commit"}]
    set lines [list "# generated by $command$made, do not edit" [join $header \t]]
    foreach record $records {
        set row [list [dict get $record scheme] [dict get $record corner]]
        dict for {name label} [figures] {
            set paper [expr {[dict exists $record predicted paper $name] ? [format %.4f [dict get $record predicted paper $name]] : ""}]
            lappend row [format %.4f [dict get $record measured $name]] $paper \
                [format %.4f [dict get $record predicted closed $name]] [format %.4f [dict get $record predicted corrected $name]] \
                [format %.4f [dict get $record predicted tool $name]]
            foreach model {closed corrected tool} {
                set value [dict get $record errors $model $name]
                lappend row [expr {$value eq "" ? "" : [format %.3f $value]}]
            }
        }
        foreach flag {band_bound lr_0.9_open lr_0.99_open} {
            lappend row [dict get $record measured $flag]
        }
        lappend row [format %.4f [dict get $record measured tail_na]] [format %.4f [dict get $record predicted tool tail_na]] \
            [format %.3f [dict get $record errors corrected gm0_at_tail]]
        if {[dict exists $record offset]} {
            lappend row [format %.4f [dict get $record offset sigma_mv]] [format %.4f [dict get $record offset mean_mv]]
        } else {
            lappend row "" ""
        }
        lappend row [format %.4f [dict get $record measured peak_pct]] [dict get $record sizing] [dict get $record ratio]
        lappend lines [join $row \t]
    }
    return "[join $lines \n]\n"
}

# Curves of G/G0 at tt, one column a cell, for the plot
proc ::amiflatgm::study::format_data {folder command} {
    set names [cells]
    set columns {}
    foreach name $names {
        set curve [read_curve [file join $folder $name tt curve.txt]]
        set gm0 [lindex $curve [middle $curve] 1]
        lappend columns [lmap point $curve {list [lindex $point 0] [expr {[lindex $point 1] / $gm0}]}]
    }
    set lines [list "# generated by $command, do not edit" "# vdm_mv [join $names { }]"]
    set count [llength [lindex $columns 0]]
    for {set k 0} {$k < $count} {incr k 10} {
        set row [format %.1f [expr {1e3 * [lindex $columns 0 $k 0]}]]
        foreach column $columns {
            append row " " [format %.5f [lindex $column $k 1]]
        }
        lappend lines $row
    }
    return "[join $lines \n]\n"
}

# Plot script, each band cell dashed in its scheme's colour
proc ::amiflatgm::study::format_script {data png command {commit ""}} {
    set schemes [::amiflatgm::schemes::names]
    set curves {}
    set column 2
    foreach name [cells] {
        set scheme [regsub {_band$} $name ""]
        set style "linecolor [expr {[lsearch -exact $schemes $scheme] + 1}][expr {$scheme eq $name ? "" : " dashtype 2"}]"
        lappend curves "'$data' using 1:$column with lines linewidth 2 $style title \"$name\""
        incr column
    }
    set lines [list "# generated by $command, do not edit" \
        "set terminal pngcairo noenhanced size 1200,650 font \"sans,11\"" \
        "set output '$png'" \
        "set title \"Scheme cells at tt, 27 C, 1.8 V: G/G0 against the differential input ($command[expr {$commit eq "" ? "" : " on commit $commit"}])\"" \
        "set xlabel \"differential input (mV)\"" \
        "set ylabel \"G/G0\"" \
        "set grid" \
        "set xrange \[-250:250\]" \
        "set yrange \[0:1.2\]" \
        "set key outside right top" \
        "set arrow 1 from -250, 0.9 to 250, 0.9 nohead dashtype 2 linecolor rgb '#7f7f7f'" \
        "set arrow 2 from -250, 1.1 to 250, 1.1 nohead dashtype 2 linecolor rgb '#7f7f7f'" \
        "plot [join $curves ", \\\n     "]"]
    return "[join $lines \n]\n"
}

# Rows of the study's table, each a dict by column
#
# A band cell's row must leave the paper's figures blank, since the paper
# gives none at its ratio.
proc ::amiflatgm::study::read_table {path} {
    set rows [::amiflatgm::fit::read_generated $path "study table" [columns] {scheme corner sizing ratio} [blank_columns]]
    if {![llength $rows]} {
        return -code error "study table $path holds no row"
    }
    set number 2
    foreach row $rows {
        incr number
        set sizing [dict get $row sizing]
        if {$sizing ni {flat band}} {
            return -code error "garbled study table $path: line $number has sizing \"$sizing\""
        }
        if {$sizing eq "band"} {
            foreach name [dict keys $row paper_*] {
                if {[dict get $row $name] ne ""} {
                    return -code error "garbled study table $path: line $number gives the band cell [dict get $row scheme] a figure in $name"
                }
            }
        }
    }
    return $rows
}

# Figures of a scheme where the tool lies further than limit percent from the circuit
#
# Every corner must give every figure. A range that was only a lower bound
# has no error and judges nothing, and an error missing for any other
# figure fails. The result holds one text a miss.
proc ::amiflatgm::study::goal {rows scheme limit} {
    set misses {}
    set corners {}
    foreach row $rows {
        if {[dict get $row scheme] ne $scheme} {
            continue
        }
        lappend corners [dict get $row corner]
        foreach {name flag} {gm0_ns "" band_mv band_bound lr_0.9 lr_0.9_open lr_0.99 lr_0.99_open} {
            set value [dict get $row tool_error_$name]
            if {$value eq ""} {
                if {$flag eq "" || [dict get $row $flag] != 1} {
                    return -code error "the study table gives no error of $name for $scheme at [dict get $row corner], and that figure is no lower bound"
                }
                continue
            }
            if {abs($value) > $limit} {
                lappend misses [format "%s %+.2f %% at %s" $name $value [dict get $row corner]]
            }
        }
    }
    set missing [lmap corner [dict keys $::amiflatgm::sweep::corners] {expr {$corner in $corners ? [continue] : $corner}}]
    if {[llength $missing]} {
        return -code error "the study table has no row of $scheme at [join $missing {, }]"
    }
    return $misses
}
