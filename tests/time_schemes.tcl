# Scheme table timing

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require amiflatgm

set runs 20
set electrical [::amiflatgm::range::electrical]

proc table {electrical} {
    foreach scheme [::amiflatgm::schemes::names] {
        ::amiflatgm::range::measure $scheme $electrical
    }
}

# Warm up once, then time the whole table and each scheme
table $electrical
puts [format "whole table: %.1f ms a run over %d runs" \
    [expr {[lindex [time {table $electrical} $runs] 0] / 1e3}] $runs]
foreach scheme [::amiflatgm::schemes::names] {
    puts [format "%-20s %.1f ms" $scheme \
        [expr {[lindex [time {::amiflatgm::range::measure $scheme $electrical} $runs] 0] / 1e3}]]
}
