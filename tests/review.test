# Design review table tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

# The rows of a list table, each as its identifier and its count of cells
proc table_rows {path} {
    if {![file isfile $path]} {
        error "no design review table at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    foreach line $lines {
        if {[regexp {^   \* - (.*)$} $line -> first]} {
            lappend rows [list [string trim $first] 1]
        } elseif {[regexp {^     - } $line]} {
            if {![llength $rows]} {
                error "$path has a cell before its first row"
            }
            lset rows end 1 [expr {[lindex $rows end 1] + 1}]
        }
    }
    if {![llength $rows]} {
        error "$path holds no list table"
    }
    return $rows
}

# Rows whose count of cells differs from the header's
proc uneven_rows {path} {
    set rows [table_rows $path]
    set width [lindex $rows 0 1]
    set uneven {}
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 1] != $width} {
            lappend uneven $row
        }
    }
    return $uneven
}

test review-table-1 {every finding of the design review has the header's five cells} -body {
    list [lindex [table_rows doc/design_review.rst] 0] [uneven_rows doc/design_review.rst]
} -result {{ID 5} {}}

test review-table-2 {a finding whose identifier line was lost is found, in either of two places} -body {
    list [uneven_rows tests/cases/review/lost_first.rst] [uneven_rows tests/cases/review/lost_last.rst]
} -result {{{A1 9}} {{A2 9}}}

test review-table-3 {a missing or garbled table fails} -body {
    list [catch {table_rows tests/cases/review/none.rst} message] [string match {no design review table at *} $message] \
        [catch {table_rows tests/cases/review/garbled.rst} message] $message
} -result {1 1 1 {tests/cases/review/garbled.rst holds no list table}}

cleanupTests
