# amiflatgm test runner
#
# Usage: tclsh tests/all.tcl ?-dir FOLDER? ?-pending FILE? ?-files PATTERN?
#        tclsh tests/all.tcl -list ?-pending FILE?
#
# With -list the runner runs no test and prints every row of the pending
# list with its reason, and a list it cannot read fails.
# A failing test listed as amiflatgm:miss:NAME in the pending list is a miss
# and does not fail the run. A skipped test, a failing test that is not
# listed, a file that stops early and an own row whose tests all exist and
# pass (a stale row) each count as one failure in the last line. When
# -files picks some of the files, stale rows are not judged, because the
# tests of a row may lie in a file that did not run.

namespace eval runner {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Read the pending list into a list of {key reason} pairs
proc runner::read_pending {path} {
    if {![file readable $path]} {
        error "pending list $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_.*-]+(?::[A-Za-z0-9_.*/-]+)+)\s+(\S.*)$} $line -> key reason]} {
            error "pending list $path line $number is not a key and a reason: $line"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# Run one test file and collect the outcome of each test in it
proc runner::run_file {path outcomeVar} {
    upvar $outcomeVar outcome
    set command [list [info nameofexecutable] $path -verbose pse]
    set channel [open |[concat $command [list 2>@1]] r]
    set summary ""
    set seen {}
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            dict set outcome $name pass
            lappend seen $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: } $line -> name]} {
            dict set outcome $name skip
            lappend seen $name
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict set outcome $name fail
            lappend seen $name
        } elseif {[regexp {:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> total]} {
            set summary $total
        }
    }
    set status [catch {close $channel} message]

    # The file must end normally and account for every test it ran
    if {$status} {
        return "stopped early: $message"
    }
    if {$summary eq ""} {
        return "printed no tcltest summary"
    }
    if {$summary != [llength [lsort -unique $seen]]} {
        return "ran $summary tests but reported [llength [lsort -unique $seen]]"
    }
    return ""
}

# Print every row of the pending list with its reason
proc runner::list_pending {path} {
    if {[catch {read_pending $path} rows]} {
        puts "FAIL: $rows"
        return 1
    }
    set width 0
    foreach row $rows {
        set width [expr {max($width, [string length [lindex $row 0]])}]
    }
    puts "open list: [llength $rows] rows in [file tail [file dirname $path]]/[file tail $path]"
    foreach row $rows {
        puts [format "  %-*s  %s" $width {*}$row]
    }
    return 0
}

proc runner::main {arguments} {
    variable root
    set folder [file join $root tests]
    set pendingPath [file join $root signoff pending]
    set pattern *.test
    set at [lsearch -exact $arguments -list]
    set listing [expr {$at >= 0}]
    if {$listing} {
        set arguments [lreplace $arguments $at $at]
    }
    if {[llength $arguments] % 2} {
        puts "option [lindex $arguments end] needs a value"
        return 1
    }
    foreach {option value} $arguments {
        switch -- $option {
            -dir {set folder $value}
            -pending {set pendingPath $value}
            -files {set pattern $value}
            default {
                puts "unknown option $option"
                return 1
            }
        }
    }

    if {$listing} {
        return [list_pending $pendingPath]
    }

    set problems {}
    set outcome [dict create]

    # Read the pending list first, so a garbled one fails the run
    if {[catch {read_pending $pendingPath} rows]} {
        lappend problems $rows
        set rows {}
    }

    # Run every test file
    set files [lsort [glob -nocomplain -directory $folder $pattern]]
    if {[llength $files] == 0} {
        lappend problems "no test files in $folder"
    }
    foreach path $files {
        puts "== [file tail $path]"
        set trouble [run_file $path outcome]
        if {$trouble ne ""} {
            lappend problems "[file tail $path] $trouble"
        }
    }

    # Sort the own rows into misses and items
    set misses {}
    set items [dict create]
    foreach row $rows {
        lassign $row key reason
        set parts [split $key :]
        if {[lindex $parts 0] ne "amiflatgm"} {
            continue
        }
        if {[lindex $parts 1] eq "miss"} {
            set name [join [lrange $parts 2 end] :]
            if {$name eq "" || [string match {*[*?]*} $name]} {
                lappend problems "pending row $key must name one test"
                continue
            }
            dict set misses $name $reason
        } else {
            dict set items [join [lrange $parts 1 end] -] $key
        }
    }

    # Judge each test
    set passed 0
    set missed 0
    dict for {name result} $outcome {
        switch -- $result {
            pass {
                incr passed
                if {[dict exists $misses $name]} {
                    lappend problems "$name passes but is listed as amiflatgm:miss:$name"
                }
            }
            skip {
                lappend problems "$name was skipped"
            }
            fail {
                if {[dict exists $misses $name]} {
                    incr missed
                    puts "miss: amiflatgm:miss:$name [dict get $misses $name]"
                } else {
                    lappend problems "$name failed and is not listed in the pending list"
                }
            }
        }
    }

    # Judge stale rows only when every file ran
    set whole [expr {$pattern eq "*.test"}]

    # A miss row whose test is gone is stale
    foreach name [dict keys $misses] {
        if {$whole && ![dict exists $outcome $name]} {
            lappend problems "amiflatgm:miss:$name names a test that did not run"
        }
    }

    # An item row whose tests all exist and pass is stale
    dict for {prefix key} $items {
        set results [dict values [dict filter $outcome key "$prefix-*"]]
        if {$whole && [llength $results] > 0 && [lsearch -not -exact $results pass] < 0} {
            lappend problems "$key is listed but all its [llength $results] tests pass"
        }
    }

    foreach problem $problems {
        puts "FAIL: $problem"
    }
    if {$missed > 0} {
        puts "misses: $missed listed in the pending list"
    }
    puts "tests: $passed passed, [llength $problems] failed"
    return [expr {[llength $problems] > 0}]
}

exit [runner::main $argv]
