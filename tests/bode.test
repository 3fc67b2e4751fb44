# Bode plot tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

source [file join doc plots bode.tcl]

# Make a run folder under the system's temporary folder
close [file tempfile run_folder bode]
file delete $run_folder
file mkdir $run_folder

# First-order response of a cutoff, 200 points a decade from 1 Hz to 100 kHz
proc first_order {cutoff} {
    set points {}
    for {set k 0} {$k <= 1000} {incr k} {
        set f [expr {10.0 ** ($k / 200.0)}]
        lappend points [list $f [expr {-10.0 * log10(1.0 + ($f / $cutoff) ** 2)}]]
    }
    return $points
}

# Write a response for each corner named into a signoff-like run folder
proc runs {name corners} {
    global run_folder
    set folder [file join $run_folder $name]
    foreach corner $corners {
        set dir [file join $folder spec ac $corner]
        file mkdir $dir
        set channel [open [file join $dir bode.txt] w]
        foreach point [first_order 1000.0] {
            puts $channel [join $point " "]
        }
        close $channel
    }
    return $folder
}

test bode-cutoff-1 {the cutoff of a first-order response equals its hand value} -body {
    set found [bode::cutoff [first_order 1000.0] rc]
    puts [format "  cutoff %.3f Hz" $found]
    expr {abs($found - 1000.0) < 1.0}
} -result 1

test bode-cutoff-2 {a response that never falls 3 dB fails} -body {
    bode::cutoff [first_order 1e7] flat
} -returnCodes error -result {flat never falls 3 dB under its first point}

test bode-read-1 {the three corners of the plot are read and a missing one fails} -body {
    set good [bode::read_corners [runs good {tt ss_cold_caphigh ff_hot_caplow}]]
    list [dict keys $good] [llength [dict get $good tt]] \
        [catch {bode::read_corners [runs short {tt ss_cold_caphigh}]} message] \
        [string match {corner ff_hot_caplow has no response in *} $message]
} -result {{tt ss_cold_caphigh ff_hot_caplow} 1001 1 1}

test bode-read-2 {a garbled response fails} -body {
    set folder [runs garbled {tt ss_cold_caphigh ff_hot_caplow}]
    set channel [open [file join $folder spec ac tt bode.txt] a]
    puts $channel "1e6 nan"
    close $channel
    catch {bode::read_corners $folder} message
    string match {garbled sweep file *: line 1002 is not two numbers: "1e6 nan"} $message
} -result 1

file delete -force $run_folder
cleanupTests
