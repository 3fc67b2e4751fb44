# Device fits

package require math::statistics

namespace eval ::amiflatgm::fit {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable devices {nfet_01v8 pfet_01v8}
    variable processes {tt ss ff sf fs}
    variable temperatures {-20 27 85}

    # Boltzmann constant over the electron charge, in V/K
    variable k_over_q 8.617333262e-5

    # A point belongs to the fit only if its drain current is this many times
    # the bulk leakage, so that the leakage moves ln(ID) by at most 1 %.
    variable leakage_margin 100.0

    # steps over which the weak-inversion slope is taken
    variable span 4

    variable minimum_points 20

    # Drain current of each fit device at the current density that its
    # device has in the cell at Ib = 20 nA. The 1 um by 4 um nfet unit
    # carries 2.5 nA and the 5 um by 8 um pfet load 10 nA, and the fit
    # devices are 2 um by 4 um and 2 um by 8 um.
    variable operating {nfet_01v8 5e-9 pfet_01v8 4e-9}

    # The operating window is the decade of drain current centred on it
    variable operating_minimum 10
    variable operating_limit_pct 10.0

    variable columns [concat \
        {device process temp_c ut_v kappa i0_a ispec_a vlow_v vhigh_v points residual_pct w_um l_um} \
        {op_id_a op_kappa op_i0_a op_vlow_v op_vhigh_v op_points op_residual_pct}]

    variable finished {}

    # Channel of the runs' progress
    variable output stdout
}

# Check a device or process name and return it
proc ::amiflatgm::fit::one_of {kind value allowed} {
    if {$value ni $allowed} {
        return -code error "unknown $kind \"$value\", expected one of [join $allowed {, }]"
    }
    return $value
}

proc ::amiflatgm::fit::check_device {device} {
    variable devices
    one_of device $device $devices
}

proc ::amiflatgm::fit::check_process {process} {
    variable processes
    one_of process $process $processes
}

proc ::amiflatgm::fit::check_temperature {temp} {
    if {![string is double -strict $temp] || $temp <= -273.15} {
        return -code error "temperature must be in degrees C above absolute zero, got \"$temp\""
    }
    return $temp
}

proc ::amiflatgm::fit::thermal_voltage {temp} {
    variable k_over_q
    check_temperature $temp
    return [expr {$k_over_q * ($temp + 273.15)}]
}

# Model library of a kit under PDK_ROOT
proc ::amiflatgm::fit::library {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set"
    }
    set kitdir [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $kitdir]} {
        return -code error "no kit \"$kit\" under PDK_ROOT ($::env(PDK_ROOT))"
    }
    set path [file join $kitdir libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        return -code error "kit \"$kit\" has no model library $path"
    }
    return $path
}

proc ::amiflatgm::fit::bench {device} {
    variable root
    return [file join $root benches fit [check_device $device].spice]
}

# Unit width and length in um from the bench's .param line
proc ::amiflatgm::fit::geometry {device} {
    set path [bench $device]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s.*\mw_unit\s*=\s*([0-9.eE+-]+)} $text -> width]
            || ![regexp -line {^\.param\s.*\ml_unit\s*=\s*([0-9.eE+-]+)} $text -> length]
            || ![string is double -strict $width] || ![string is double -strict $length]
            || $width <= 0 || $length <= 0} {
        return -code error "bench $path does not give w_unit and l_unit on a .param line"
    }
    return [dict create w $width l $length]
}

proc ::amiflatgm::fit::run_name {device process temp} {
    return ${device}_${process}_${temp}C
}

# Run run.spice in a folder on one ngspice thread, its output in run.log
proc ::amiflatgm::fit::ngspice {folder {what ""}} {
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.spice > run.log 2>@1} message]
    cd $here
    if {$status} {
        set on [expr {$what eq "" ? "" : " on $what"}]
        return -code error "ngspice failed$on ($message), see [file join $folder run.log]"
    }
}

# Take a decimal number and refuse anything else, Inf and NaN included
proc ::amiflatgm::fit::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    expr {abs(double($text)) <= 1.7976931348623157e308}
}

# Figures that a run's deck printed as "name = number"
proc ::amiflatgm::fit::read_printed {path} {
    if {![file isfile $path]} {
        return -code error "deck log $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set result [dict create]
    foreach line $lines {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![is_number $value]} {
                return -code error "deck log $path gives $name \"$value\""
            }
            if {[dict exists $result $name]} {
                return -code error "deck log $path prints $name twice"
            }
            dict set result $name [expr {double($value)}]
        }
    }
    return $result
}

# Deck that runs one bench at one process and temperature
proc ::amiflatgm::fit::deck {device process temp kit} {
    check_process $process
    check_temperature $temp
    set lines [list \
        "* [run_name $device $process $temp], written by amiflatgm fit" \
        ".lib [library $kit] $process" \
        ".temp $temp" \
        ".include [bench $device]"]
    return "[join $lines \n]\n"
}

# Read the gate voltage, drain current and bulk current that the bench wrote
proc ::amiflatgm::fit::read_sweep {path} {
    if {![file exists $path]} {
        return -code error "ngspice wrote no sweep: $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set sweep {}
    set heading 0
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index $line 0] eq "#"} {
            continue
        }
        if {!$heading} {
            if {$words ne {v-sweep id ib}} {
                return -code error "garbled sweep $path: line $number should name v-sweep, id and ib"
            }
            set heading 1
            continue
        }
        if {[llength $words] != 3} {
            return -code error "garbled sweep $path: line $number holds [llength $words] values, not 3"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *n* $word]} {
                return -code error "garbled sweep $path: line $number has \"$word\""
            }
        }
        if {[llength $sweep] && [lindex $words 0] <= [lindex $sweep end 0]} {
            return -code error "garbled sweep $path: gate voltage does not rise at line $number"
        }
        lappend sweep $words
    }
    if {[llength $sweep] < 3} {
        return -code error "sweep $path holds [llength $sweep] points, too few to fit"
    }
    return $sweep
}

# Weak-inversion window of a sweep, as indices into it
#
# The specific current comes from the strong-inversion asymptote,
# Ispec = (n Ut)^2 max(gm^2 / ID), with n Ut from the steepest slope of
# ln(ID) in weak inversion.
proc ::amiflatgm::fit::window {sweep} {
    variable leakage_margin
    variable minimum_points
    variable span
    set count [llength $sweep]

    # points whose drain current clears the leakage
    set clear {}
    foreach point $sweep {
        lassign $point voltage current leakage
        lappend clear [expr {$current > 0 && $current >= $leakage_margin * abs($leakage)}]
    }

    # steepest slope of ln(ID) over a few steps, so that one kink of the model counts little
    set peak 0.0
    for {set k 0} {$k + $span < $count} {incr k} {
        if {[lsearch [lrange $clear $k $k+$span] 0] >= 0} {
            continue
        }
        lassign [lindex $sweep $k] v1 i1
        lassign [lindex $sweep $k+$span] v2 i2
        set slope [expr {(log($i2) - log($i1)) / ($v2 - $v1)}]
        if {$slope > $peak} {
            set peak $slope
        }
    }
    if {$peak <= 0} {
        return -code error "the drain current never rises clear of the leakage"
    }

    # greatest gm^2 / ID, which strong inversion must pass
    set greatest 0.0
    set greatest_at -1
    for {set k 1} {$k < $count - 1} {incr k} {
        if {![lindex $clear $k-1] || ![lindex $clear $k] || ![lindex $clear $k+1]} {
            continue
        }
        set gm [expr {([lindex $sweep $k+1 1] - [lindex $sweep $k-1 1])
            / ([lindex $sweep $k+1 0] - [lindex $sweep $k-1 0])}]
        set ratio [expr {$gm * $gm / [lindex $sweep $k 1]}]
        if {$ratio > $greatest} {
            set greatest $ratio
            set greatest_at $k
        }
    }
    if {$greatest_at >= $count - 2} {
        return -code error "the sweep ends before the device reaches strong inversion"
    }
    set ispec [expr {$greatest / ($peak * $peak)}]

    # top at one tenth of the specific current, bottom where the leakage takes over
    set top -1
    for {set k 0} {$k < $greatest_at} {incr k} {
        if {[lindex $sweep $k 1] <= $ispec / 10.0} {
            set top $k
        }
    }
    if {$top < 0 || ![lindex $clear $top]} {
        return -code error [format "no point lies between the leakage and one tenth of the specific current (%.4g A)" \
            [expr {$ispec / 10.0}]]
    }
    set bottom $top
    while {$bottom > 0 && [lindex $clear $bottom-1]} {
        incr bottom -1
    }

    set points [expr {$top - $bottom + 1}]
    if {$points < $minimum_points} {
        return -code error [format "weak-inversion window from %.4g to %.4g V holds %d points, fewer than %d" \
            [lindex $sweep $bottom 0] [lindex $sweep $top 0] $points $minimum_points]
    }
    return [dict create bottom $bottom top $top points $points ispec $ispec]
}

# Straight-line fit of ln(ID) against the gate voltage over the window
proc ::amiflatgm::fit::fit_sweep {sweep ut ratio} {
    if {![string is double -strict $ut] || $ut <= 0} {
        return -code error "thermal voltage must be above zero, got \"$ut\""
    }
    if {![string is double -strict $ratio] || $ratio <= 0} {
        return -code error "W/L must be above zero, got \"$ratio\""
    }
    set window [window $sweep]
    set inside [lrange $sweep [dict get $window bottom] [dict get $window top]]
    return [dict replace [line $inside $ut $ratio] ispec [dict get $window ispec]]
}

# Straight line through ln(ID) of some points, with its worst residual in percent
proc ::amiflatgm::fit::line {points ut ratio} {
    set voltages {}
    set logs {}
    foreach point $points {
        lappend voltages [lindex $point 0]
        lappend logs [expr {log([lindex $point 1])}]
    }
    lassign [math::statistics::linear-model $voltages $logs] intercept slope
    set worst 0.0
    foreach voltage $voltages value $logs {
        set worst [expr {max($worst, abs($value - ($intercept + $slope * $voltage)))}]
    }
    return [dict create kappa [expr {$slope * $ut}] i0 [expr {exp($intercept) / $ratio}] \
        vlow [lindex $voltages 0] vhigh [lindex $voltages end] points [llength $points] \
        residual [expr {100.0 * (exp($worst) - 1.0)}]]
}

# Fit over the decade of drain current centred on a device's operating current
proc ::amiflatgm::fit::fit_operating {sweep ut ratio current} {
    variable operating_minimum
    if {![string is double -strict $current] || $current <= 0} {
        return -code error "operating current must be above zero, got \"$current\""
    }
    set low [expr {$current / sqrt(10.0)}]
    set high [expr {$current * sqrt(10.0)}]
    set inside {}
    foreach point $sweep {
        if {[lindex $point 1] >= $low && [lindex $point 1] <= $high} {
            lappend inside $point
        }
    }
    if {[llength $inside] < $operating_minimum} {
        return -code error [format "the decade from %.4g to %.4g A holds %d points, fewer than %d" \
            $low $high [llength $inside] $operating_minimum]
    }
    return [line $inside $ut $ratio]
}

# Operating-window fits whose worst residual lies above the limit
proc ::amiflatgm::fit::operating_misses {rows device} {
    variable operating_limit_pct
    set misses {}
    foreach row $rows {
        if {[dict get $row device] eq $device && [dict get $row op_residual_pct] > $operating_limit_pct} {
            lappend misses [format "%s at %s, %s C: operating-window residual %.3f %%, above %g %%" \
                $device [dict get $row process] [dict get $row temp_c] \
                [dict get $row op_residual_pct] $operating_limit_pct]
        }
    }
    return $misses
}

# Every run of the devices, processes and temperatures given
proc ::amiflatgm::fit::runs {{devices ""} {processes ""} {temperatures ""}} {
    foreach name {devices processes temperatures} {
        if {[set $name] eq ""} {
            set $name [set [namespace current]::$name]
        }
    }
    set result {}
    foreach device $devices {
        check_device $device
        foreach process $processes {
            check_process $process
            foreach temp $temperatures {
                check_temperature $temp
                lappend result [list $device $process $temp]
            }
        }
    }
    return $result
}

# Collect the output of one run into its log
proc ::amiflatgm::fit::collect {channel log name} {
    variable finished
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status $message
    }
    close $log
    lappend finished [list $name $status]
}

# Run every run in its own folder, at most jobs at once
#
# Runs are {name folder ?command? ?start?} lists. Without a command, ngspice
# runs the folder's run.spice in the folder; a command given runs in the
# start folder (default the folder). Either way its output goes to run.log
# in the run's folder. finish is called with the name, the folder and the
# progress "done/total" of every run that ended well, and what it returns is
# kept. A run that failed, or whose finish raised an error, is counted with
# its reason. The result holds failures and results.
proc ::amiflatgm::fit::schedule {runs jobs label finish} {
    variable finished
    variable output
    set total [llength $runs]
    set ::env(OMP_NUM_THREADS) 1
    set finished {}
    set queue $runs
    set folders [dict create]
    set active 0
    set started 0
    set done 0
    set failures {}
    set results {}
    while {[llength $queue] || $active} {
        while {$active < $jobs && [llength $queue]} {
            lassign [lindex $queue 0] name dir command start
            set queue [lrange $queue 1 end]
            if {$command eq ""} {
                set command {ngspice -b run.spice}
            }
            if {$start eq ""} {
                set start $dir
            }
            dict set folders $name [list $dir [lindex $command 0]]
            set log [open [file join $dir run.log] w]
            set here [pwd]
            cd $start
            set channel [open |[list {*}$command 2>@1] r]
            cd $here
            fconfigure $channel -blocking 0
            fileevent $channel readable [list [namespace current]::collect $channel $log $name]
            incr active
            incr started
            puts $output "$label: $started/$total $name started"
            flush $output
        }
        vwait [namespace current]::finished
        while {[llength $finished]} {
            lassign [lindex $finished 0] name status
            set finished [lrange $finished 1 end]
            incr active -1
            incr done
            lassign [dict get $folders $name] dir program
            if {$status ne "ok"} {
                lappend failures "$name: $program failed ($status), see [file join $dir run.log]"
                puts $output "$label: $done/$total $name failed"
                continue
            }
            if {[catch {{*}$finish $name $dir "$done/$total"} result]} {
                lappend failures "$name: $result"
                puts $output "$label: $done/$total $name failed: $result"
                continue
            }
            lappend results $result
        }
        flush $output
    }
    return [dict create failures $failures results $results]
}

# Run the benches, at most jobs at once, and fit every sweep
proc ::amiflatgm::fit::run {runs folder kit jobs} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "jobs must be a whole number of at least 1, got \"$jobs\""
    }
    library $kit
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not installed"
    }

    # Write every deck before the first run starts
    set total [llength $runs]
    set queue {}
    foreach item $runs {
        lassign $item device process temp
        set name [run_name $device $process $temp]
        set dir [file join $folder $name]
        file delete -force $dir
        file mkdir $dir
        set channel [open [file join $dir run.spice] w]
        puts -nonewline $channel [deck $device $process $temp $kit]
        close $channel
        dict set where $name [list $device $process $temp $dir]
        lappend queue $name
    }

    # Run them and fit every sweep as its run ends
    set folders [lmap name $queue {list $name [lindex [dict get $where $name] 3]}]
    set outcome [schedule $folders $jobs fit [list ::apply {{where name dir progress} {
        lassign [dict get $where $name] device process temp
        set row [::amiflatgm::fit::fit_device $device $process $temp [file join $dir sweep.txt]]
        puts [format "fit: %s %s kappa %.4f, I0 %.4g A, %.3f to %.3f V, %d points, residual %.2f %%" \
            $progress $name [dict get $row kappa] [dict get $row i0_a] \
            [dict get $row vlow_v] [dict get $row vhigh_v] [dict get $row points] [dict get $row residual_pct]]
        puts [format "fit: %s %s at %.3g A: kappa %.4f, I0 %.4g A, %.3f to %.3f V, %d points, residual %.2f %%" \
            $progress $name [dict get $row op_id_a] [dict get $row op_kappa] [dict get $row op_i0_a] \
            [dict get $row op_vlow_v] [dict get $row op_vhigh_v] [dict get $row op_points] \
            [dict get $row op_residual_pct]]
        return $row
    }} $where]]
    set failures [dict get $outcome failures]
    set results [dict get $outcome results]
    if {[llength $failures]} {
        return -code error "[llength $failures] of $total fits failed:\n[join $failures \n]"
    }
    return [order $results]
}

# Fit one sweep into a table row
proc ::amiflatgm::fit::fit_device {device process temp path} {
    variable operating
    set size [geometry $device]
    set ut [thermal_voltage $temp]
    set ratio [expr {double([dict get $size w]) / [dict get $size l]}]
    set sweep [read_sweep $path]
    set fitted [fit_sweep $sweep $ut $ratio]
    set current [dict get $operating $device]
    set near [fit_operating $sweep $ut $ratio $current]
    return [dict create device $device process $process temp_c $temp ut_v $ut \
        kappa [dict get $fitted kappa] i0_a [dict get $fitted i0] ispec_a [dict get $fitted ispec] \
        vlow_v [dict get $fitted vlow] vhigh_v [dict get $fitted vhigh] points [dict get $fitted points] \
        residual_pct [dict get $fitted residual] w_um [dict get $size w] l_um [dict get $size l] \
        op_id_a $current op_kappa [dict get $near kappa] op_i0_a [dict get $near i0] \
        op_vlow_v [dict get $near vlow] op_vhigh_v [dict get $near vhigh] op_points [dict get $near points] \
        op_residual_pct [dict get $near residual]]
}

# Rows in the order of devices, processes and temperatures
proc ::amiflatgm::fit::order {rows} {
    variable devices
    variable processes
    set keyed {}
    foreach row $rows {
        lappend keyed [list [lsearch $devices [dict get $row device]] \
            [lsearch $processes [dict get $row process]] [dict get $row temp_c] $row]
    }
    set result {}
    foreach item [lsort -integer -index 0 [lsort -integer -index 1 [lsort -real -index 2 $keyed]]] {
        lappend result [lindex $item 3]
    }
    return $result
}

# Table text, with the command that wrote it in its first line
proc ::amiflatgm::fit::format_table {rows command} {
    variable columns
    set lines [list "# generated by $command, do not edit" [join $columns \t]]
    foreach row $rows {
        lappend lines [join [list [dict get $row device] [dict get $row process] [dict get $row temp_c] \
            [format %.6f [dict get $row ut_v]] [format %.5f [dict get $row kappa]] \
            [format %.5g [dict get $row i0_a]] [format %.4g [dict get $row ispec_a]] \
            [format %.3f [dict get $row vlow_v]] [format %.3f [dict get $row vhigh_v]] \
            [dict get $row points] [format %.3f [dict get $row residual_pct]] \
            [dict get $row w_um] [dict get $row l_um] \
            [format %.4g [dict get $row op_id_a]] [format %.5f [dict get $row op_kappa]] \
            [format %.5g [dict get $row op_i0_a]] [format %.3f [dict get $row op_vlow_v]] \
            [format %.3f [dict get $row op_vhigh_v]] [dict get $row op_points] \
            [format %.3f [dict get $row op_residual_pct]]] \t]
    }
    return "[join $lines \n]\n"
}

# Read a table that the tool wrote back into a list of row dicts
#
# The first line must name the command that wrote it, the second the
# columns. Every column but those named in words must hold a number, and
# those named in blank may also be empty.
proc ::amiflatgm::fit::read_generated {path label columns words {blank {}}} {
    if {![file readable $path]} {
        return -code error "$label $path is missing"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {![string match "# generated by *" [lindex $lines 0]]} {
        return -code error "$label $path does not begin with the command that wrote it"
    }
    if {[split [lindex $lines 1] \t] ne $columns} {
        return -code error "$label $path has the wrong columns"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set values [split $line \t]
        if {[llength $values] != [llength $columns]} {
            return -code error "garbled $label $path: line $number holds [llength $values] values"
        }
        set row [dict create]
        foreach column $columns value $values {
            if {$column ni $words && !($column in $blank && $value eq "") && ![string is double -strict $value]} {
                return -code error "garbled $label $path: line $number has $column \"$value\""
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    return $rows
}

# Read a fit table back into a list of rows
proc ::amiflatgm::fit::read_table {path} {
    variable columns
    set rows [read_generated $path "fit table" $columns {device process}]
    foreach row $rows {
        check_device [dict get $row device]
        check_process [dict get $row process]
    }
    if {![llength $rows]} {
        return -code error "fit table $path holds no fits"
    }
    return $rows
}

proc ::amiflatgm::fit::lookup {rows device process temp} {
    foreach row $rows {
        if {[dict get $row device] eq $device && [dict get $row process] eq $process
                && [dict get $row temp_c] == $temp} {
            return $row
        }
    }
    return -code error "no fit of $device at $process, $temp C"
}

# Fit of a device at its coldest temperature, of the process given
proc ::amiflatgm::fit::coldest {rows device process} {
    set best ""
    foreach row $rows {
        if {[dict get $row device] ne $device || [dict get $row process] ne $process} {
            continue
        }
        if {$best eq "" || [dict get $row temp_c] < [dict get $best temp_c]} {
            set best $row
        }
    }
    if {$best eq ""} {
        return -code error "no fit of $device at $process"
    }
    return $best
}

# Fit of a device whose Ut / kappa is least, so its linear range the narrowest
proc ::amiflatgm::fit::narrowest {rows device} {
    set best ""
    foreach row $rows {
        if {[dict get $row device] ne $device} {
            continue
        }
        set scale [expr {[dict get $row ut_v] / [dict get $row kappa]}]
        if {$best eq "" || $scale < $least} {
            set best $row
            set least $scale
        }
    }
    if {$best eq ""} {
        return -code error "no fit of $device"
    }
    return $best
}
