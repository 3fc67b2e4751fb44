# Operating point of the input-side nfet, with the cell's tail and load, at each supply

namespace eval ::amiflatgm::point {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable columns {device process temp_c vdd_v ut_v source_v kappa sigma rho tail_ratio load_v center_mv
        unit_ratio stack_2 stack_4 stack_8 stack_16}
    variable figures {source_v source_slope gate_slope channel_ratio tail_ratio load_v drain_ratio
        unit_ratio stack_2 stack_4 stack_8 stack_16}

    # Series stacks of the filter trim array's unit that the bench measures
    variable stacks {2 4 8 16}

    # Supplies of the specification's corners and crossings, the gate at half of each
    variable supplies {1.62 1.8 1.98}
    variable typical 1.8
}

proc ::amiflatgm::point::bench {} {
    variable root
    return [file join $root benches fit nfet_point.spice]
}

# The operating-point bench's path and text
proc ::amiflatgm::point::bench_text {} {
    set path [bench]
    if {![file readable $path]} {
        return -code error "operating-point bench $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [list $path $text]
}

# Gate voltage at the typical supply and current density of the bench's
# operating point, the latter in A per unit W/L
proc ::amiflatgm::point::conditions {} {
    variable typical
    lassign [bench_text] path text
    set values [dict create]
    foreach {name pattern} {
        w {^\.param\s.*\mw_unit\s*=\s*(\S+)}
        l {^\.param\s.*\ml_unit\s*=\s*(\S+)}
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
    if {![regexp -line {^\.param\s.*\mvcm\s*=\s*\{vdd/2\}} $text]} {
        return -code error "operating-point bench $path does not set its gate at vdd/2"
    }
    dict with values {}
    return [dict create gate [expr {$typical / 2.0}] density [expr {$current / ($w / double($l))}]]
}

# Width and length in um of the filter trim array's unit, as the bench measures it
proc ::amiflatgm::point::trim_unit {} {
    lassign [bench_text] path text
    set result [dict create]
    foreach {name key} {w trim_w l trim_l} {
        if {![regexp -line "^\\.param\\s.*\\m$key\\s*=\\s*(\\S+)" $text -> value]
                || ![string is double -strict $value] || $value <= 0} {
            return -code error "operating-point bench $path gives no trim unit $key"
        }
        dict set result $name $value
    }
    return $result
}

proc ::amiflatgm::point::run_name {process temp vdd} {
    return nfet_01v8_point_${process}_${temp}C_${vdd}V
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

# Turn the bench's slopes, in 1/V, into coefficients at a temperature and supply
#
# The tail ratio is the tail's current with its drain at the source over
# its share of Ib. The centre is the input at which the output current of a
# cell with the device's drain on the load's diode (d1) and its twin's on
# vdd/2 is zero: the drain scales the device's current as a gate shift of
# Ut / kappa times the log of the drain ratio would, so the centre lies
# that far the other way. The unit ratio is the filter trim array's unit
# current over the tail's share at the tail's gate, and each stack the
# current of that many units in series over one unit.
proc ::amiflatgm::point::row {process temp vdd output} {
    set ut [::amiflatgm::fit::thermal_voltage $temp]
    set kappa [expr {$ut * [dict get $output gate_slope]}]
    return [dict create device nfet_01v8 process $process temp_c $temp vdd_v $vdd ut_v $ut \
        source_v [dict get $output source_v] \
        kappa $kappa \
        sigma [expr {$ut * [dict get $output source_slope]}] \
        rho [expr {$ut * [dict get $output channel_ratio]}] \
        tail_ratio [dict get $output tail_ratio] \
        load_v [dict get $output load_v] \
        center_mv [expr {-1e3 * $ut / $kappa * log([dict get $output drain_ratio])}] \
        {*}[dict filter $output key unit_ratio stack_*]]
}

# Run the bench at every process, temperature and supply given, one after another
proc ::amiflatgm::point::run {folder kit {processes ""} {temperatures ""} {vdds ""}} {
    variable supplies
    if {$vdds eq ""} {
        set vdds $supplies
    }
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
            foreach vdd $vdds {
                check_supply $vdd
                set name [run_name $process $temp $vdd]
                set dir [file join $folder $name]
                file delete -force $dir
                file mkdir $dir
                set channel [open [file join $dir run.spice] w]
                puts $channel "* $name, written by amiflatgm point\n.lib $library $process\n.temp $temp"
                puts $channel ".param vdd=$vdd\n.csparam vdd=$vdd\n.include [bench]\n.end"
                close $channel
                ::amiflatgm::fit::ngspice $dir $name
                set fitted [row $process $temp $vdd [read_output [file join $dir run.log]]]
                puts [format "point: %s source %.4f V, kappa %.4f, sigma %.4f, rho %.4f, tail %.4f, centre %+.3f mV" \
                    $name [dict get $fitted source_v] [dict get $fitted kappa] [dict get $fitted sigma] \
                    [dict get $fitted rho] [dict get $fitted tail_ratio] [dict get $fitted center_mv]]
                flush stdout
                lappend rows $fitted
            }
        }
    }
    return $rows
}

proc ::amiflatgm::point::format_table {rows command} {
    variable columns
    set lines [list "# generated by $command, do not edit" [join $columns \t]]
    foreach row $rows {
        lappend lines [join [list [dict get $row device] [dict get $row process] [dict get $row temp_c] \
            [dict get $row vdd_v] [format %.6f [dict get $row ut_v]] [format %.4f [dict get $row source_v]] \
            [format %.5f [dict get $row kappa]] [format %.5f [dict get $row sigma]] \
            [format %.5f [dict get $row rho]] [format %.5f [dict get $row tail_ratio]] \
            [format %.4f [dict get $row load_v]] [format %.4f [dict get $row center_mv]] \
            {*}[lmap name {unit_ratio stack_2 stack_4 stack_8 stack_16} {format %.5f [dict get $row $name]}]] \t]
    }
    return "[join $lines \n]\n"
}

proc ::amiflatgm::point::read_table {path} {
    variable columns
    set rows [::amiflatgm::fit::read_generated $path "operating-point table" [lrange $columns 0 end] {device process}]
    if {![llength $rows]} {
        return -code error "operating-point table $path holds no rows"
    }
    set seen [dict create]
    foreach row $rows {
        ::amiflatgm::fit::check_process [dict get $row process]
        set where "[dict get $row process], [dict get $row temp_c] C, [dict get $row vdd_v] V"
        foreach name {kappa sigma rho tail_ratio unit_ratio stack_2 stack_4 stack_8 stack_16} {
            if {[dict get $row $name] <= 0 || [dict get $row $name] > 1.5} {
                return -code error "operating-point table $path gives $name [dict get $row $name] at $where"
            }
        }
        if {[dict get $row load_v] <= 0 || [dict get $row load_v] >= [dict get $row vdd_v]} {
            return -code error "operating-point table $path gives load_v [dict get $row load_v] at $where"
        }
        set key [list [dict get $row process] [expr {double([dict get $row temp_c])}] [expr {double([dict get $row vdd_v])}]]
        if {[dict exists $seen $key]} {
            return -code error "operating-point table $path gives $where twice"
        }
        dict set seen $key 1
    }
    return $rows
}

proc ::amiflatgm::point::check_supply {vdd} {
    if {![string is double -strict $vdd] || $vdd < 1.0 || $vdd > 2.5} {
        return -code error "supply must be a number of volts from 1 to 2.5, got \"$vdd\""
    }
}

# Row of a process and temperature at a supply, the typical one unless given
proc ::amiflatgm::point::lookup {rows process temp {vdd ""}} {
    variable typical
    if {$vdd eq ""} {
        set vdd $typical
    }
    foreach row $rows {
        if {[dict get $row process] eq $process && [dict get $row temp_c] == $temp
                && abs([dict get $row vdd_v] - $vdd) < 1e-9} {
            return $row
        }
    }
    return -code error "no operating point at $process, $temp C, $vdd V"
}

# Rows at one supply, the typical one unless given
proc ::amiflatgm::point::at_supply {rows {vdd ""}} {
    variable typical
    if {$vdd eq ""} {
        set vdd $typical
    }
    set result [lmap row $rows {
        expr {abs([dict get $row vdd_v] - $vdd) < 1e-9 ? $row : [continue]}
    }]
    if {![llength $result]} {
        return -code error "no operating point at $vdd V"
    }
    return $result
}
