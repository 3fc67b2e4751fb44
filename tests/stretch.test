# Stretch row tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm
package require amiflatgm::characterise

set cases tests/cases/stretch
set config [::amiflatgm::crossings::read_config $cases/gmc_lowpass.toml]
set tool [file join [pwd] bin amiflatgm]

# Make a run folder under the system's temporary folder
close [file tempfile run_folder stretch]
file delete $run_folder
file mkdir $run_folder

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Lines of values.csv for the filter's rows, cutoff given at tt and ss_cold
proc csv_lines {cutoff_tt cutoff_cold {netlist layout}} {
    set lines [list row,where,value,unit,netlist \
        "peaking,tt,1e-05,dB,$netlist" "peaking,ss_cold,2e-05,dB,$netlist" \
        "cutoff,tt,$cutoff_tt,Hz,$netlist" "cutoff,ss_cold,$cutoff_cold,Hz,$netlist" \
        "thd,tt,0.12,%,$netlist" "thd,ss_cold,0.16,%,$netlist"]
    return "[join $lines \n]\n"
}

# Write a values file and return its records
proc values {name text} {
    global run_folder
    set path [file join $run_folder $name values.csv]
    spit $path $text
    ::amiflatgm::stretch::read_values $path
}

# Own rows of a pending list, the trim row always among them
proc pending {args} {
    set rows [list {amiflatgm:filter:trim {the trim and its bench (row cutoff_trimmed) are not yet built}}]
    foreach {key reason} $args {
        lappend rows [list $key $reason]
    }
    return $rows
}

# Judge a run and return its problems
proc problems {values pending} {
    global config
    dict get [::amiflatgm::stretch::check $config $values $pending] problems
}

# Limits

test stretch-limit-1 {a cutoff at either end of its window is met, and one just past either end is a miss} -body {
    set at_ends [problems [values ends [csv_lines 900 1100]] [pending]]
    set past_low [problems [values low [csv_lines 899.99 1000]] [pending]]
    set past_high [problems [values high [csv_lines 1000 1100.01]] [pending]]
    list [llength $at_ends] $past_low $past_high
} -result {0 {{cutoff missed at tt with 899.99 Hz (900 to 1100), and no row amiflatgm:filter:cutoff:tt is listed}} {{cutoff missed at ss_cold with 1100.01 Hz (900 to 1100), and no row amiflatgm:filter:cutoff:ss_cold is listed}}}

test stretch-limit-2 {a thd just over its bound is a miss, and one at its bound is met} -body {
    set over [string map {0.16,% 1.01,%} [csv_lines 1000 1000]]
    set at [string map {0.16,% 1,%} [csv_lines 1000 1000]]
    list [problems [values thd_over $over] [pending]] [llength [problems [values thd_at $at] [pending]]]
} -result {{{thd missed at ss_cold with 1.01 % (at most 1), and no row amiflatgm:filter:thd:ss_cold is listed}} 0}

test stretch-limit-3 {a binding row past its limit is left to signoff} -body {
    problems [values binding [string map {2e-05,dB 3.57,dB} [csv_lines 1000 1000]]] [pending]
} -result {}

# Listed misses and stale rows

test stretch-listed-1 {a listed miss that gives the run's figure passes, with its shortfall against a hand value} -body {
    set outcome [::amiflatgm::stretch::check $config [values listed [csv_lines 1000 885.114]] \
        [pending amiflatgm:filter:cutoff:ss_cold {cutoff (stretch) 885.11 Hz at ss, -20 C, 1.62 V}]]
    set hand [format %.2f [expr {900 - 885.114}]]
    list [dict get $outcome problems] [lsearch -inline [dict get $outcome lines] {cutoff at ss_cold *}] $hand
} -result {{} {cutoff at ss_cold 885.11 Hz, missed by 14.89 Hz (900 to 1100), listed as amiflatgm:filter:cutoff:ss_cold} 14.89}

test stretch-listed-2 {a listed row whose corner now meets the window is stale} -body {
    problems [values stale [csv_lines 1000 905]] \
        [pending amiflatgm:filter:cutoff:ss_cold {cutoff (stretch) 885.11 Hz at ss, -20 C, 1.62 V}]
} -result {{amiflatgm:filter:cutoff:ss_cold is listed, but cutoff meets its window at ss_cold with 905.00 Hz}}

test stretch-listed-3 {a listed row that gives another figure than the run's fails} -body {
    problems [values moved [csv_lines 1000 880.5]] \
        [pending amiflatgm:filter:cutoff:ss_cold {cutoff (stretch) 885.11 Hz at ss, -20 C, 1.62 V}]
} -result {{amiflatgm:filter:cutoff:ss_cold does not give the run's figure 880.50 Hz}}

test stretch-listed-4 {a row of an unknown stretch row or corner fails} -body {
    problems [values unknown [csv_lines 1000 1000]] [pending \
        amiflatgm:filter:cutoff:ff_cold {cutoff 1200 Hz} amiflatgm:filter:gain:tt {gain 1 dB} \
        amiflatgm:filter:peaking:tt {a binding row}]
} -result {{amiflatgm:filter:cutoff:ff_cold names no bounded stretch row and corner of gmc_lowpass} {amiflatgm:filter:gain:tt names no bounded stretch row and corner of gmc_lowpass} {amiflatgm:filter:peaking:tt names no bounded stretch row and corner of gmc_lowpass}}

test stretch-listed-5 {two misses, each listed, in either order of the pending list} -body {
    set records [values both [csv_lines 1100.5 885.114]]
    set tt {amiflatgm:filter:cutoff:tt {cutoff (stretch) 1100.50 Hz at tt}}
    set cold {amiflatgm:filter:cutoff:ss_cold {cutoff (stretch) 885.11 Hz at ss_cold}}
    list [problems $records [pending {*}$tt {*}$cold]] [problems $records [pending {*}$cold {*}$tt]] \
        [problems $records [pending {*}$cold]]
} -result {{} {} {{cutoff missed at tt with 1100.50 Hz (900 to 1100), and no row amiflatgm:filter:cutoff:tt is listed}}}

# Unmeasured rows

test stretch-unmeasured-1 {a stretch row that no bench measures must be named by an own row} -body {
    set records [values unmeasured [csv_lines 1000 1000]]
    set covered [dict get [::amiflatgm::stretch::check $config $records [pending]] lines]
    set uncovered [problems $records {}]
    list [lindex $covered end] $uncovered
} -result {{cutoff_trimmed not measured, listed under amiflatgm:filter:trim} {{cutoff_trimmed is measured by no bench, and no amiflatgm:filter row names it as row cutoff_trimmed}}}

test stretch-unmeasured-4 {an own row that stands for a stretch row is stale once a bench measures that row} -body {
    set text "[csv_lines 1000 1000]cutoff_trimmed,tt,995.82,Hz,layout\ncutoff_trimmed,ss_cold,951.48,Hz,layout\n"
    set records [values trimmed $text]
    list [problems $records [pending]] [problems $records {}]
} -result {{{amiflatgm:filter:trim still stands for row cutoff_trimmed, which is now measured}} {}}

test stretch-unmeasured-2 {a measured stretch row without a figure at one corner fails} -body {
    set text [join [lsearch -all -inline -not [split [csv_lines 1000 1000] \n] cutoff,ss_cold,*] \n]
    problems [values one_corner $text] [pending]
} -result {{cutoff has no figure at ss_cold}}

test stretch-unmeasured-3 {figures of the schematic are refused} -body {
    lsort -unique [lmap problem [problems [values schematic [csv_lines 1000 1000 schematic]] [pending]] {
        regsub {^\S+ at \S+ } $problem {}
    }]
} -result {{comes from the schematic netlist, not after extraction}}

# Missing and garbled inputs

test stretch-input-1 {a run that left no values.csv fails} -body {
    ::amiflatgm::stretch::read_values [file join $run_folder nowhere values.csv]
} -returnCodes error -match glob -result {the sign-off run left no figures (*nowhere/values.csv is missing)}

test stretch-input-2 {a values.csv with another header fails} -body {
    values header "row,value\ncutoff,1000\n"
} -returnCodes error -match glob -result {garbled figures: * begins "row,value"}

test stretch-input-3 {a figure that is not a number fails} -body {
    values nan [string map {cutoff,tt,1000 cutoff,tt,NaN} [csv_lines 1000 1000]]
} -returnCodes error -match glob -result {garbled figures: * line 4 gives cutoff "NaN"}

test stretch-input-4 {a line of another shape fails} -body {
    values short "[csv_lines 1000 1000]cutoff,tt\n"
} -returnCodes error -match glob -result {garbled figures: * line 8 reads "cutoff,tt"}

test stretch-input-5 {a row given twice at one corner fails} -body {
    values twice "[csv_lines 1000 1000]cutoff,tt,990,Hz,layout\n"
} -returnCodes error -match glob -result {garbled figures: * gives cutoff at tt twice}

test stretch-input-6 {a block without own stretch rows is refused} -body {
    ::amiflatgm::stretch::check [::amiflatgm::crossings::read_config $cases/symdiff_ota.toml] \
        [values cell [csv_lines 1000 1000]] [pending]
} -returnCodes error -result {block symdiff_ota has no own pending rows for its stretch rows}

test stretch-input-8 {a configuration without a bounded stretch row has nothing to judge and fails} -body {
    ::amiflatgm::stretch::check [::amiflatgm::crossings::read_config $cases/no_stretch.toml] \
        [values bare [csv_lines 1000 1000]] [pending]
} -returnCodes error -result {configuration of gmc_lowpass has no stretch row with a limit, so there is nothing to judge}

test stretch-listed-6 {the count of listed misses follows the run} -body {
    set tt {amiflatgm:filter:cutoff:tt {cutoff (stretch) 1100.50 Hz at tt}}
    set cold {amiflatgm:filter:cutoff:ss_cold {cutoff (stretch) 885.11 Hz at ss_cold}}
    list [dict get [::amiflatgm::stretch::check $config [values count_two [csv_lines 1100.5 885.114]] [pending {*}$tt {*}$cold]] misses] \
        [dict get [::amiflatgm::stretch::check $config [values count_none [csv_lines 1000 1000]] [pending]] misses]
} -result {2 0}

test stretch-input-7 {a pending list line without a reason fails} -body {
    set path [file join $run_folder garbled_pending]
    spit $path "# rows\namiflatgm:filter:trim\n"
    ::amiflatgm::crossings::read_pending $path
} -returnCodes error -match glob -result {pending list * line 2 is not a key and a reason: amiflatgm:filter:trim}

# The command

# Run the tool and return its exit code and the last line it printed
proc tool {args} {
    global tool
    set status [catch {exec tclsh $tool {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [lindex [split [string trimright $output \n] \n] end]
}

test stretch-command-1 {the command passes a run whose misses are listed and fails one with a stale row} -body {
    set run [file join $run_folder command]
    spit [file join $run spec values.csv] [csv_lines 1000 885.114]
    set listed [file join $run_folder listed_pending]
    spit $listed "amiflatgm:filter:trim  the trim (row cutoff_trimmed)\namiflatgm:filter:cutoff:ss_cold  cutoff 885.11 Hz\n"
    set passing [tool stretch --config $cases/gmc_lowpass.toml --run $run --pending $listed]
    spit [file join $run spec values.csv] [csv_lines 1000 950]
    set stale [tool stretch --config $cases/gmc_lowpass.toml --run $run --pending $listed]
    list $passing $stale
} -result {{0 {stretch: 1 misses, each listed in the pending list with its figure}} {1 {amiflatgm:filter:cutoff:ss_cold is listed, but cutoff meets its window at ss_cold with 950.00 Hz}}}

test stretch-command-2 {the command fails on a run folder without figures} -body {
    tool stretch --config $cases/gmc_lowpass.toml --run [file join $run_folder empty] --pending signoff/pending
} -match glob -result {1 {amiflatgm: the sign-off run left no figures (*empty/spec/values.csv is missing)}}

file delete -force $run_folder
cleanupTests
