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
proc runs {name corners {bench ac} {response bode.txt} {cutoff 1000.0}} {
    global run_folder
    set folder [file join $run_folder $name]
    foreach corner $corners {
        set dir [file join $folder spec $bench $corner]
        file mkdir $dir
        set channel [open [file join $dir $response] w]
        foreach point [first_order $cutoff] {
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

test bode-read-3 {the trim bench's held responses are read from its own folders, and not the ac bench's} -body {
    set folder [runs trimmed {ss_cold ss_cold_caphigh} trim trimmed.txt 950.0]
    runs trimmed {ss_cold ss_cold_caphigh} ac bode.txt 800.0
    set found [bode::read_corners $folder trim {ss_cold ss_cold_caphigh}]
    list [dict keys $found] [format %.1f [bode::cutoff [dict get $found ss_cold_caphigh] trimmed]] \
        [catch {bode::read_corners [runs acs {ss_cold} ac bode.txt] trim {ss_cold}} message] \
        [string match {corner ss_cold has no response in *trimmed.txt is missing)} $message]
} -result {{ss_cold ss_cold_caphigh} 950.0 1 1}

test bode-read-4 {a bench that writes no response fails} -body {
    bode::read_corners [runs thd {tt}] thd {tt}
} -returnCodes error -result {bench thd writes no response; the plot reads ac and trim}

test bode-main-1 {a plot of no corner, or of more corners than it has colours, fails} -body {
    set folder [runs many {c1 c2 c3 c4 c5 c6 c7 c8}]
    set work [file join $run_folder work]
    list [bode::main [list --runs $folder --corners {} --work $work --png [file join $work none.png]]] \
        [bode::main [list --runs $folder --corners {c1 c2 c3 c4 c5 c6 c7 c8} --work $work --png [file join $work many.png]]] \
        [file exists [file join $work many.png]]
} -result {1 1 0}

file delete -force $run_folder
cleanupTests
