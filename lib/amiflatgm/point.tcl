# Operating point of the input-side nfet

namespace eval ::amiflatgm::point {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable columns {device process temp_c ut_v source_v kappa sigma rho}
    variable figures {source_v source_slope gate_slope channel_ratio}
}

proc ::amiflatgm::point::bench {} {
    variable root
    return [file join $root benches fit nfet_point.spice]
}

# Gate voltage and current density of the bench's operating point, the latter in A per unit W/L
proc ::amiflatgm::point::conditions {} {
    set path [bench]
    if {![file readable $path]} {
        return -code error "operating-point bench $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach {name pattern} {
        w {^\.param\s.*\mw_unit\s*=\s*(\S+)}
        l {^\.param\s.*\ml_unit\s*=\s*(\S+)}
        gate {^\.csparam\s.*\mvcm\s*=\s*(\S+)}
        current {^\.csparam\s.*\mid_unit\s*=\s*(\S+)}
    } {
        if {![regexp -line $pattern $text -> value]} {
            return -code error "operating-point bench $path gives no $name"
        }
        set value [string map {n e-9} $value]
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "operating-point bench $path gives $name as \"$value\""
        }
        dict set values $name $value
    }
    dict with values {}
    return [dict create gate $gate density [expr {$current / ($w / double($l))}]]
}

proc ::amiflatgm::point::run_name {process temp} {
    return nfet_01v8_point_${process}_${temp}C
}

# Read the figures that one run printed, each exactly once
proc ::amiflatgm::point::read_output {path} {
    variable figures
    if {![file readable $path]} {
        return -code error "ngspice wrote no log: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set errors [lsearch -all -inline -regexp [split $text \n] {(?i)^\s*error|failed}]
    if {[llength $errors]} {
        return -code error "ngspice reported \"[string trim [lindex $errors 0]]\" in $path"
    }
    set result [dict create]
    foreach name $figures {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            return -code error "$path gives $name [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
            return -code error "$path gives $name as \"$value\", not a positive number"
        }
        dict set result $name $value
    }
    return $result
}

# Turn the bench's slopes, in 1/V, into coefficients at a temperature
proc ::amiflatgm::point::row {process temp output} {
    set ut [::amiflatgm::fit::thermal_voltage $temp]
    return [dict create device nfet_01v8 process $process temp_c $temp ut_v $ut \
        source_v [dict get $output source_v] \
        kappa [expr {$ut * [dict get $output gate_slope]}] \
        sigma [expr {$ut * [dict get $output source_slope]}] \
        rho [expr {$ut * [dict get $output channel_ratio]}]]
}

# Run the bench at every process and temperature given, one after another
proc ::amiflatgm::point::run {folder kit {processes ""} {temperatures ""}} {
    if {$processes eq ""} {
        set processes $::amiflatgm::fit::processes
    }
    if {$temperatures eq ""} {
        set temperatures $::amiflatgm::fit::temperatures
    }
    set library [::amiflatgm::fit::library $kit]
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not installed"
    }
    set ::env(OMP_NUM_THREADS) 1
    set rows {}
    foreach process $processes {
        ::amiflatgm::fit::check_process $process
        foreach temp $temperatures {
            ::amiflatgm::fit::check_temperature $temp
            set name [run_name $process $temp]
            set dir [file join $folder $name]
            file delete -force $dir
            file mkdir $dir
            set channel [open [file join $dir run.spice] w]
            puts $channel "* $name, written by amiflatgm point\n.lib $library $process\n.temp $temp\n.include [bench]\n.end"
            close $channel
            set here [pwd]
            cd $dir
            set status [catch {exec ngspice -b run.spice > run.log 2>@1} message]
            cd $here
            if {$status} {
                return -code error "ngspice failed on $name ($message), see [file join $dir run.log]"
            }
            set fitted [row $process $temp [read_output [file join $dir run.log]]]
            puts [format "point: %s source %.4f V, kappa %.4f, sigma %.4f, rho %.4f" $name \
                [dict get $fitted source_v] [dict get $fitted kappa] [dict get $fitted sigma] [dict get $fitted rho]]
            flush stdout
            lappend rows $fitted
        }
    }
    return $rows
}

proc ::amiflatgm::point::format_table {rows command} {
    variable columns
    set lines [list "# generated by $command, do not edit" [join $columns \t]]
    foreach row $rows {
        lappend lines [join [list [dict get $row device] [dict get $row process] [dict get $row temp_c] \
            [format %.6f [dict get $row ut_v]] [format %.4f [dict get $row source_v]] \
            [format %.5f [dict get $row kappa]] [format %.5f [dict get $row sigma]] \
            [format %.5f [dict get $row rho]]] \t]
    }
    return "[join $lines \n]\n"
}

proc ::amiflatgm::point::read_table {path} {
    variable columns
    set rows [::amiflatgm::fit::read_generated $path "operating-point table" $columns {device process}]
    if {![llength $rows]} {
        return -code error "operating-point table $path holds no rows"
    }
    foreach row $rows {
        ::amiflatgm::fit::check_process [dict get $row process]
        foreach name {kappa sigma rho} {
            if {[dict get $row $name] <= 0 || [dict get $row $name] > 1.5} {
                return -code error "operating-point table $path gives $name [dict get $row $name] at [dict get $row process], [dict get $row temp_c] C"
            }
        }
    }
    return $rows
}

proc ::amiflatgm::point::lookup {rows process temp} {
    foreach row $rows {
        if {[dict get $row process] eq $process && [dict get $row temp_c] == $temp} {
            return $row
        }
    }
    return -code error "no operating point at $process, $temp C"
}
