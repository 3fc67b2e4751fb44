# Device fit tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm

set tool [file join [pwd] bin amiflatgm]
set cases [file join [pwd] tests cases fit]
set table [file join [pwd] benches fit fits.tsv]
set ut27 [::amiflatgm::fit::thermal_voltage 27]

# Make a run folder under the system's temporary folder
close [file tempfile run_folder fit]
file delete $run_folder
file mkdir $run_folder
set env(OMP_NUM_THREADS) 1

proc apart {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

proc synthetic {name} {
    global cases ut27
    ::amiflatgm::fit::fit_sweep [::amiflatgm::fit::read_sweep [file join $cases $name]] $ut27 0.5
}

# Run the tool and return its exit code and output
proc tool {args} {
    global tool
    set status [catch {exec tclsh $tool {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set code error
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc row {device process temp kappa} {
    dict create device $device process $process temp_c $temp \
        ut_v [::amiflatgm::fit::thermal_voltage $temp] kappa $kappa
}

# Synthetic sweeps
test fit-synthetic-1 {a synthetic sweep returns its kappa, I0, window and zero residual} -body {
    set fitted [synthetic known.txt]
    list [expr {[apart [dict get $fitted kappa] 0.7] < 1e-6}] \
        [expr {[apart [dict get $fitted i0] 2e-13] < 1e-6}] \
        [format %.3f [dict get $fitted vlow]] [format %.3f [dict get $fitted vhigh]] \
        [dict get $fitted points] [expr {[dict get $fitted residual] < 1e-4}]
} -result {1 1 0.090 0.415 66 1}

# The sweep's specific current is 1e-13 A * exp(0.7 / 0.0258649 V * 0.5025 V)
# = 1e-13 A * exp(13.5994) = 8.057e-8 A.
test fit-synthetic-2 {the specific current of a synthetic sweep agrees with its hand value} -body {
    expr {[apart [dict get [synthetic known.txt] ispec] 8.057e-8] < 0.01}
} -result 1

# One point raised by 10 % lies about 10 % off the line, less the small
# shift of the line itself.
test fit-synthetic-3 {one point raised by 10 % gives a worst residual near 10 %} -body {
    set residual [dict get [synthetic bumped.txt] residual]
    expr {$residual > 9.0 && $residual < 10.5}
} -result 1

# Window length
test fit-window-1 {a window of exactly 20 points passes} -body {
    dict get [synthetic window_20.txt] points
} -result 20

test fit-window-2 {a window of 19 points fails} -body {
    synthetic window_19.txt
} -returnCodes error -result {weak-inversion window from 0.325 to 0.415 V holds 19 points, fewer than 20}

test fit-window-3 {a sweep that ends in weak inversion fails} -body {
    synthetic weak_only.txt
} -returnCodes error -result {the sweep ends before the device reaches strong inversion}

# Operating-window fit
proc operating {name current} {
    global cases ut27
    ::amiflatgm::fit::fit_operating [::amiflatgm::fit::read_sweep [file join $cases $name]] $ut27 0.5 $current
}

test fit-operating-1 {the operating window of a synthetic sweep returns its kappa and I0 over the decade} -body {
    # The decade from 1.581 to 15.81 nA spans ln(10) Ut / kappa = 85 mV, 17 points of 5 mV
    set fitted [operating known.txt 5e-9]
    list [expr {[apart [dict get $fitted kappa] 0.7] < 1e-6}] \
        [expr {[apart [dict get $fitted i0] 2e-13] < 1e-6}] \
        [dict get $fitted points] [expr {[dict get $fitted residual] < 1e-4}]
} -result {1 1 17 1}

test fit-operating-2 {a decade of exactly the least number of points passes and one short fails} -body {
    set saved $::amiflatgm::fit::operating_minimum
    set ::amiflatgm::fit::operating_minimum 17
    set one [dict get [operating known.txt 5e-9] points]
    set ::amiflatgm::fit::operating_minimum 18
    set two [catch {operating known.txt 5e-9} message]
    set ::amiflatgm::fit::operating_minimum $saved
    list $one $two $message
} -result {17 1 {the decade from 1.581e-09 to 1.581e-08 A holds 17 points, fewer than 18}}

test fit-operating-3 {a bad operating current fails} -body {
    list [catch {operating known.txt 0} one] $one [catch {operating known.txt x} two] $two
} -result {1 {operating current must be above zero, got "0"} 1 {operating current must be above zero, got "x"}}

test fit-operating-4 {a residual just past 10 % is a miss and one at 10 % is not, wherever it stands} -body {
    set at [dict create device pfet_01v8 process tt temp_c 27 op_residual_pct 10.0]
    set past [dict create device pfet_01v8 process ss temp_c -20 op_residual_pct 10.001]
    set other [dict create device nfet_01v8 process ff temp_c 85 op_residual_pct 50.0]
    list [::amiflatgm::fit::operating_misses [list $past $at $other] pfet_01v8] \
        [::amiflatgm::fit::operating_misses [list $other $at $past] pfet_01v8] \
        [::amiflatgm::fit::operating_misses [list $at] pfet_01v8]
} -result {{{pfet_01v8 at ss, -20 C: operating-window residual 10.001 %, above 10 %}} {{pfet_01v8 at ss, -20 C: operating-window residual 10.001 %, above 10 %}} {}}

test fit-operating-5 {the operating currents give each fit device the current density of its device in the cell} -body {
    # Ib/(2q) in a unit and Ib/2 in the load, scaled by the W/L of the fit device
    set parameters [join [lsearch -all -inline -not -regexp \
        [split [::tcltest::viewFile [file join cells symdiff_ota symdiff_ota.params]] \n] {^#}] \n]
    set ib [dict get $parameters ib_a]
    set q [dict get $parameters units input]
    set unit [dict get $parameters unit_um]
    set load [dict get $parameters load_um]
    set nfet [::amiflatgm::fit::geometry nfet_01v8]
    set pfet [::amiflatgm::fit::geometry pfet_01v8]
    set unit_current [expr {$ib / (2.0 * $q) * ([dict get $nfet w] / double([dict get $nfet l])) \
        / ([dict get $unit w] / double([dict get $unit l]))}]
    set load_current [expr {$ib / 2.0 * ([dict get $pfet w] / double([dict get $pfet l])) \
        / ([dict get $load w] / double([dict get $load l]))}]
    puts "  nfet fit device at $unit_current A, pfet fit device at $load_current A"
    list [expr {[apart [dict get $::amiflatgm::fit::operating nfet_01v8] $unit_current] < 1e-9}] \
        [expr {[apart [dict get $::amiflatgm::fit::operating pfet_01v8] $load_current] < 1e-9}]
} -result {1 1}

# Broken ngspice output
test fit-inputs-1 {a missing sweep fails} -body {
    ::amiflatgm::fit::read_sweep [file join $cases absent.txt]
} -returnCodes error -match glob -result {ngspice wrote no sweep: *absent.txt is missing}

test fit-inputs-2 {a sweep with a word among its values fails} -body {
    ::amiflatgm::fit::read_sweep [file join $cases garbled.txt]
} -returnCodes error -match glob -result {garbled sweep *garbled.txt: line 3 has "stopped"}

test fit-inputs-3 {a sweep without its heading fails} -body {
    ::amiflatgm::fit::read_sweep [file join $cases no_heading.txt]
} -returnCodes error -match glob -result {garbled sweep *: line 1 should name v-sweep, id and ib}

test fit-inputs-4 {a sweep whose gate voltage falls fails} -body {
    ::amiflatgm::fit::read_sweep [file join $cases falling.txt]
} -returnCodes error -match glob -result {garbled sweep *: gate voltage does not rise at line 4}

# Command line
test fit-inputs-5 {an unknown process fails} -body {
    tool fit --process tf --folder $run_folder/unknown
} -result {1 {amiflatgm: unknown process "tf", expected one of tt, ss, ff, sf, fs}}

test fit-inputs-6 {the kit nokit fails} -body {
    lassign [tool fit --kit nokit --folder $run_folder/nokit] code output
    list $code [string match {amiflatgm: no kit "nokit" under PDK_ROOT*} $output]
} -result {1 1}

test fit-inputs-7 {no jobs fails} -body {
    tool fit --jobs 0 --folder $run_folder/jobs
} -result {1 {amiflatgm: jobs must be a whole number of at least 1, got "0"}}

test fit-inputs-8 {an unknown device fails} -body {
    tool fit --device nfet_03v3 --folder $run_folder/device
} -result {1 {amiflatgm: unknown device "nfet_03v3", expected one of nfet_01v8, pfet_01v8}}

test fit-inputs-9 {a temperature that is not a number fails} -body {
    tool fit --temp warm --folder $run_folder/warm
} -result {1 {amiflatgm: temperature must be in degrees C above absolute zero, got "warm"}}

test fit-inputs-10 {a missing PDK_ROOT fails} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        tool fit --folder $run_folder/root
    } finally {
        set env(PDK_ROOT) $saved
    }
} -result {1 {amiflatgm: PDK_ROOT is not set}}

test fit-inputs-11 {a missing fit table fails} -body {
    ::amiflatgm::fit::read_table [file join $cases absent.tsv]
} -returnCodes error -match glob -result {fit table *absent.tsv is missing}

test fit-inputs-12 {a fit table with a word for kappa fails} -body {
    set channel [open $table]
    set lines [split [read $channel] \n]
    close $channel
    set values [split [lindex $lines 2] \t]
    lset lines 2 [join [lreplace $values 4 4 high] \t]
    set path [file join $run_folder garbled.tsv]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    ::amiflatgm::fit::read_table $path
} -returnCodes error -match glob -result {garbled fit table *: line 3 has kappa "high"}

# Corner picks
test fit-pick-1 {the coldest fit is picked with the cold row first} -body {
    set rows [list [row nfet_01v8 ss -20 0.66] [row nfet_01v8 ss 85 0.67]]
    dict get [::amiflatgm::fit::coldest $rows nfet_01v8 ss] temp_c
} -result -20

test fit-pick-2 {the coldest fit is picked with the cold row last} -body {
    set rows [list [row nfet_01v8 ss 85 0.67] [row nfet_01v8 ss -20 0.66]]
    dict get [::amiflatgm::fit::coldest $rows nfet_01v8 ss] temp_c
} -result -20

test fit-pick-3 {the narrowest fit is picked with it first} -body {
    set rows [list [row nfet_01v8 tt 27 0.72] [row nfet_01v8 ff 27 0.66]]
    dict get [::amiflatgm::fit::narrowest $rows nfet_01v8] process
} -result tt

test fit-pick-4 {the narrowest fit is picked with it last} -body {
    set rows [list [row nfet_01v8 ff 27 0.66] [row nfet_01v8 tt 27 0.72]]
    dict get [::amiflatgm::fit::narrowest $rows nfet_01v8] process
} -result tt

test fit-pick-5 {a corner without a fit fails} -body {
    ::amiflatgm::fit::lookup [list [row nfet_01v8 tt 27 0.7]] nfet_01v8 sf 27
} -returnCodes error -result {no fit of nfet_01v8 at sf, 27 C}

# Runs through a stand-in ngspice
proc fake_fit {jobs sweep} {
    global env run_folder cases
    set folder [file join $run_folder fake_$jobs]
    set log [file join $run_folder fake_$jobs.log]
    file delete -force $folder $log
    set saved $env(PATH)
    set env(PATH) [file join $cases fake]:$env(PATH)
    set env(FIT_LOG) $log
    set env(FIT_SWEEP) $sweep
    try {
        set result [tool fit --device nfet_01v8 --temp 27 --jobs $jobs --folder $folder \
            --out [file join $folder fits.tsv]]
    } finally {
        set env(PATH) $saved
    }

    # most runs at once, from the starts and ends in the log
    set channel [open $log]
    set most 0
    set now 0
    foreach line [split [string trim [read $channel]] \n] {
        incr now [expr {[lindex $line 0] eq "start" ? 1 : -1}]
        set most [expr {max($most, $now)}]
    }
    close $channel
    return [list {*}$result $most $folder]
}

test fit-jobs-1 {two jobs run two at a time, each in its own folder} -body {
    lassign [fake_fit 2 [file join $cases known.txt]] code output most folder
    set folders [llength [glob -directory $folder -type d nfet_01v8_*_27C]]
    set rows [::amiflatgm::fit::read_table [file join $folder fits.tsv]]
    list $code $most $folders [llength $rows] [format %.4f [dict get [lindex $rows 0] kappa]]
} -result {0 2 5 5 0.7000}

test fit-jobs-2 {one job runs one at a time} -body {
    lassign [fake_fit 1 [file join $cases known.txt]] code output most
    list $code $most
} -result {0 1}

test fit-jobs-3 {a run that writes no sweep fails the command} -body {
    lassign [fake_fit 2 ""] code output
    list $code [regexp {5 of 5 fits failed} $output] [regexp {ngspice wrote no sweep} $output]
} -result {1 1 1}

# Kit sweeps at tt and 27 C, against hand calculations from two raw points
set kit_run [file join $run_folder kit]
set kit_result [tool fit --process tt --temp 27 --jobs 2 --folder $kit_run --out [file join $kit_run fits.tsv]]

proc raw_current {device voltage} {
    global kit_run
    foreach point [::amiflatgm::fit::read_sweep [file join $kit_run ${device}_tt_27C sweep.txt]] {
        if {abs([lindex $point 0] - $voltage) < 1e-6} {
            return [lindex $point 1]
        }
    }
    return -code error "no point at $voltage V"
}

proc kit_fit {device} {
    global kit_run kit_result
    if {[lindex $kit_result 0] != 0} {
        return -code error "fit at tt and 27 C failed: [lindex $kit_result 1]"
    }
    ::amiflatgm::fit::lookup [::amiflatgm::fit::read_table [file join $kit_run fits.tsv]] $device tt 27
}

# nfet_01v8: 3.34096e-9 A at 0.4 V over 1.82178e-11 A at 0.2 V is 183.39,
# ln(183.39) / 0.2 V = 26.058 /V, times Ut = 25.8649 mV gives kappa 0.6740.
# The line through 0.2 V meets 0 V at 1.82178e-11 A * exp(-5.2116)
# = 9.934e-14 A, over W/L = 0.5 gives I0 = 1.987e-13 A.
test fit-nfet_01v8-1 {the raw nfet sweep at tt and 27 C holds the two points of the hand calculation} -body {
    list [expr {[apart [raw_current nfet_01v8 0.2] 1.82178e-11] < 0.005}] \
        [expr {[apart [raw_current nfet_01v8 0.4] 3.34096e-9] < 0.005}]
} -result {1 1}

test fit-nfet_01v8-2 {the nfet kappa and I0 at tt and 27 C agree with the hand calculation} -body {
    set fitted [kit_fit nfet_01v8]
    list [expr {[apart [dict get $fitted kappa] 0.6740] < 0.02}] \
        [expr {[apart [dict get $fitted i0_a] 1.987e-13] < 0.05}]
} -result {1 1}

# pfet_01v8: 8.54829e-10 A at 0.8 V over 9.23294e-12 A at 0.6 V is 92.585,
# ln(92.585) / 0.2 V = 22.641 /V, times Ut gives kappa 0.5856. The line
# meets 0 V at 9.23294e-12 A * exp(-13.584) = 1.1634e-17 A, over W/L = 0.25
# gives I0 = 4.654e-17 A.
test fit-pfet_01v8-1 {the raw pfet sweep at tt and 27 C holds the two points of the hand calculation} -body {
    list [expr {[apart [raw_current pfet_01v8 0.6] 9.23294e-12] < 0.005}] \
        [expr {[apart [raw_current pfet_01v8 0.8] 8.54829e-10] < 0.005}]
} -result {1 1}

test fit-pfet_01v8-2 {the pfet kappa and I0 at tt and 27 C agree with the hand calculation} -body {
    set fitted [kit_fit pfet_01v8]
    list [expr {[apart [dict get $fitted kappa] 0.5856] < 0.02}] \
        [expr {[apart [dict get $fitted i0_a] 4.654e-17] < 0.05}]
} -result {1 1}

# nfet_01v8 near 5 nA: 1.27708e-8 A at 0.455 V over 2.02398e-9 A at 0.38 V
# is 6.3097, ln(6.3097) / 0.075 V = 24.561 /V, times Ut gives kappa 0.6353.
# The line meets 0 V at 2.02398e-9 A * exp(-9.3333) = 1.790e-13 A, over
# W/L = 0.5 gives I0 = 3.580e-13 A.
test fit-nfet_01v8-5 {the raw nfet sweep at tt and 27 C holds the two points of the operating-window hand calculation} -body {
    list [expr {[apart [raw_current nfet_01v8 0.38] 2.02398e-9] < 0.005}] \
        [expr {[apart [raw_current nfet_01v8 0.455] 1.27708e-8] < 0.005}]
} -result {1 1}

test fit-nfet_01v8-6 {the nfet operating-window kappa and I0 at tt and 27 C agree with the hand calculation} -body {
    set fitted [kit_fit nfet_01v8]
    puts "  operating window kappa [dict get $fitted op_kappa], I0 [dict get $fitted op_i0_a] A"
    list [expr {[apart [dict get $fitted op_kappa] 0.6353] < 0.02}] \
        [expr {[apart [dict get $fitted op_i0_a] 3.580e-13] < 0.05}]
} -result {1 1}

# pfet_01v8 near 4 nA: 1.13231e-8 A at 0.95 V over 1.45584e-9 A at 0.83 V
# is 7.7777, ln(7.7777) / 0.12 V = 17.094 /V, times Ut gives kappa 0.4421.
# The line meets 0 V at 1.45584e-9 A * exp(-14.188) = 1.003e-15 A, over
# W/L = 0.25 gives I0 = 4.013e-15 A.
test fit-pfet_01v8-5 {the raw pfet sweep at tt and 27 C holds the two points of the operating-window hand calculation} -body {
    list [expr {[apart [raw_current pfet_01v8 0.83] 1.45584e-9] < 0.005}] \
        [expr {[apart [raw_current pfet_01v8 0.95] 1.13231e-8] < 0.005}]
} -result {1 1}

test fit-pfet_01v8-6 {the pfet operating-window kappa and I0 at tt and 27 C agree with the hand calculation} -body {
    set fitted [kit_fit pfet_01v8]
    puts "  operating window kappa [dict get $fitted op_kappa], I0 [dict get $fitted op_i0_a] A"
    list [expr {[apart [dict get $fitted op_kappa] 0.4421] < 0.02}] \
        [expr {[apart [dict get $fitted op_i0_a] 4.013e-15] < 0.05}]
} -result {1 1}

# Committed table
proc committed {device} {
    global table
    set rows [::amiflatgm::fit::read_table $table]
    set found {}
    foreach process {tt ss ff} {
        foreach temp {-20 27 85} {
            set fitted [::amiflatgm::fit::lookup $rows $device $process $temp]
            if {[dict get $fitted kappa] > 0.4 && [dict get $fitted kappa] < 1.0
                    && [dict get $fitted i0_a] > 0 && [dict get $fitted points] >= 20} {
                lappend found $process/$temp
            }
        }
    }
    return [llength $found]
}

test fit-nfet_01v8-3 {the committed table holds the nfet at the nine corners of the specification} -body {
    committed nfet_01v8
} -result 9

test fit-pfet_01v8-3 {the committed table holds the pfet at the nine corners of the specification} -body {
    committed pfet_01v8
} -result 9

test fit-nfet_01v8-4 {the committed nfet fit at tt and 27 C equals a fresh one} -body {
    set fresh [kit_fit nfet_01v8]
    set kept [::amiflatgm::fit::lookup [::amiflatgm::fit::read_table $table] nfet_01v8 tt 27]
    list [expr {[dict get $kept kappa] == [dict get $fresh kappa]}] \
        [expr {[dict get $kept i0_a] == [dict get $fresh i0_a]}]
} -result {1 1}

# An operating-window fit above 10 % at any corner is a miss of its device
test fit_operating_nfet_01v8 {every committed nfet operating-window fit lies within 10 %} -body {
    join [::amiflatgm::fit::operating_misses [::amiflatgm::fit::read_table $table] nfet_01v8] \n
} -result {}

test fit_operating_pfet_01v8 {every committed pfet operating-window fit lies within 10 %} -body {
    join [::amiflatgm::fit::operating_misses [::amiflatgm::fit::read_table $table] pfet_01v8] \n
} -result {}

test review-DR5-1 {the committed table holds both devices at all five processes and three temperatures} -body {
    set rows [::amiflatgm::fit::read_table $table]
    set count 0
    foreach device {nfet_01v8 pfet_01v8} {
        foreach process {tt ss ff sf fs} {
            foreach temp {-20 27 85} {
                ::amiflatgm::fit::lookup $rows $device $process $temp
                incr count
            }
        }
    }
    list $count [llength $rows]
} -result {30 30}

file delete -force $run_folder
cleanupTests
