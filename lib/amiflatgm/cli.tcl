# Command line

namespace eval ::amiflatgm::cli {
    variable usage {usage: amiflatgm COMMAND ?OPTIONS?

commands:
  schemes ?--ut V? ?--kappa K? ?--mmgr M? ?--scheme NAME? ?--target MV?
      flat ratio, linear range and efficiency of each linearisation scheme.
      Ut is in volts (default 0.0257), kappa defaults to 0.7 and MMGR to 0.99.
      --target is a one-sided range in mV (40 means +/-40 mV), held against
      half the linear range.
  fit ?--jobs N? ?--out FILE? ?--folder DIR? ?--kit NAME?
      ?--device NAME? ?--process NAME? ?--temp C?
      runs the benches of benches/fit at every process and temperature, at
      most N at once (default 1), each in its own folder under DIR (default
      build/fit), fits kappa and I0 over the weak-inversion window and writes
      the table to FILE (default build/fit/fits.tsv). The kit defaults to
      $PDK, else sky130A.
  help
      this text}
}

# Read --name value pairs into a dict of the names allowed
#
# cmdline takes single-dash options only, so the double-dash ones are read
# here.
proc ::amiflatgm::cli::options {arguments allowed} {
    set result [dict create]
    set count [llength $arguments]
    for {set k 0} {$k < $count} {incr k} {
        set word [lindex $arguments $k]
        if {![regexp {^--([a-z]+)$} $word -> name] || $name ni $allowed} {
            return -code error "unknown option \"$word\", expected one of --[join $allowed {, --}]"
        }
        if {$k + 1 >= $count} {
            return -code error "option $word needs a value"
        }
        incr k
        dict set result $name [lindex $arguments $k]
    }
    return $result
}

# Print the table of schemes
proc ::amiflatgm::cli::schemes {arguments} {
    set given [options $arguments {ut kappa mmgr scheme target}]
    set names [::amiflatgm::schemes::names]
    if {[dict exists $given scheme]} {
        set names [list [::amiflatgm::schemes::check [dict get $given scheme]]]
    }
    set target ""
    if {[dict exists $given target]} {
        set target [dict get $given target]
        if {![string is double -strict $target]} {
            return -code error "target must be a one-sided range in mV, got \"$target\""
        }
        ::amiflatgm::range::check_target $target
    }
    set electrical [::amiflatgm::range::electrical {*}[dict remove $given scheme target]]

    # Heading
    puts [format "schemes at Ut = %.4g mV, kappa = %.4g, MMGR = %.6g" \
        [expr {1e3 * [dict get $electrical ut]}] [dict get $electrical kappa] [dict get $electrical mmgr]]
    set heading [format "%-20s %-24s %8s %15s" scheme "flat ratio" "LR (mV)" "efficiency (%)"]
    if {$target ne ""} {
        append heading [format "  %s" "meets +/-$target mV"]
    }
    puts $heading

    # One row a scheme
    foreach scheme $names {
        set result [::amiflatgm::range::measure $scheme $electrical]
        set design [dict get $result design]
        if {![::amiflatgm::flat::has_ratio $scheme]} {
            set ratio none
        } elseif {[dict exists $design r]} {
            set ratio [format "m = %.6g, r = %.4g" [dict get $design m] [dict get $design r]]
        } else {
            set ratio [format "m = %.6g" [dict get $design m]]
        }
        set row [format "%-20s %-24s %8.1f %15.1f" $scheme $ratio \
            [expr {1e3 * [dict get $result lr]}] [expr {100.0 * [dict get $result efficiency]}]]
        if {$target ne ""} {
            set met [::amiflatgm::range::reaches $result [expr {$target / 1e3}]]
            append row [format "  %s" [expr {$met ? "yes" : "no"}]]
        }
        puts $row
    }
}

# Fit the device model at every process and temperature
proc ::amiflatgm::cli::fit {arguments} {
    set given [options $arguments {jobs out folder kit device process temp}]
    set kit sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set kit $::env(PDK)
    }
    set jobs 1
    set out [file join build fit fits.tsv]
    set folder [file join build fit]
    set device ""
    set process ""
    set temp ""
    dict with given {}

    # Name the kit and subset, never the folders, in the table's first line
    set command "amiflatgm fit"
    foreach name {kit device process temp} {
        if {[dict exists $given $name]} {
            append command " --$name [dict get $given $name]"
        }
    }

    set runs [::amiflatgm::fit::runs $device $process $temp]
    set started [clock milliseconds]
    set rows [::amiflatgm::fit::run $runs $folder $kit $jobs]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel [::amiflatgm::fit::format_table $rows $command]
    close $channel
    puts [format "fit: %d runs with %d jobs in %.1f s, table in %s" \
        [llength $runs] $jobs [expr {([clock milliseconds] - $started) / 1e3}] $out]
}

proc ::amiflatgm::cli::main {arguments} {
    variable usage
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    if {[catch {
        switch -- $command {
            schemes {schemes $rest}
            fit {fit $rest}
            help {puts $usage}
            "" {return -code error "no command given\n$usage"}
            default {return -code error "unknown command \"$command\"\n$usage"}
        }
    } message]} {
        puts stderr "amiflatgm: $message"
        return 1
    }
    return 0
}
