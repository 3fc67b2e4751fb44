# Output conductance tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm

set tool [file join [pwd] bin amiflatgm]
set cases [file join [pwd] tests cases early]
set table [file join [pwd] benches fit early.tsv]

# Make a run folder under the system's temporary folder
close [file tempfile run_folder early]
file delete $run_folder
file mkdir $run_folder
set env(OMP_NUM_THREADS) 1

proc apart {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

proc slurp {path} {
    set channel [open $path]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc case_output {name} {
    global cases
    ::amiflatgm::early::read_output [file join $cases $name]
}

proc case_table {name} {
    global cases
    ::amiflatgm::early::read_table [file join $cases $name]
}

# Row of a table for one device and length
proc table_row {rows device length} {
    foreach row $rows {
        if {[dict get $row device] eq $device && [dict get $row l_um] == $length} {
            return $row
        }
    }
    return -code error "no row of $device at L = $length um"
}

# Run the bench through a stand-in ngspice found first on PATH
proc stand_in {name} {
    global env cases run_folder
    set saved $env(PATH)
    set env(PATH) [file join $cases $name]:$env(PATH)
    try {
        ::amiflatgm::early::run [file join $run_folder $name] sky130A
    } finally {
        set env(PATH) $saved
    }
}

# Committed table
test early-table-1 {the committed table holds both devices at the five lengths, 2 um wide} -body {
    set rows [::amiflatgm::early::read_table $table]
    set widths {}
    foreach row $rows {
        lappend widths [dict get $row w_um]
    }
    list [llength $rows] [::amiflatgm::early::lengths $rows nfet_01v8] \
        [::amiflatgm::early::lengths $rows pfet_01v8] [lsort -unique $widths]
} -result {10 {1 2 4 8 16} {1 2 4 8 16} 2}

# The Early voltage is written to four digits, so it can stand off id/gds by
# half a unit in the fourth digit.
test early-table-2 {the Early voltage of every committed row is its id over its gds} -body {
    set rows [::amiflatgm::early::read_table $table]
    set agreed 0
    foreach row $rows {
        dict with row {}
        set early [::amiflatgm::early::voltage $rows $device $l_um]
        set quotient [expr {$id_a / $gds_s}]
        puts [format "early: %s L = %s um, Early voltage %s V, id/gds %.5g V" $device $l_um $early $quotient]
        if {[apart $early $quotient] < 1e-3} {
            incr agreed
        }
    }
    list $agreed [::amiflatgm::early::voltage $rows nfet_01v8 4]
} -result {10 7.375}

test early-table-3 {the committed table written out again is unchanged} -body {
    set rows [::amiflatgm::early::read_table $table]
    expr {[::amiflatgm::early::format_table $rows "amiflatgm early"] eq [slurp $table]}
} -result 1

# Own operating point of each device, with the kit's own gds
#
# The nfet source is fed from a 5 nA sink. The pfet gate is driven by a
# high-gain amplifier that holds the drain at 0.9 V while it carries 10 nA.
set own_deck {* single devices at the operating points of the output conductance bench
.lib @LIBRARY@ tt
.temp 27

Vgn gaten 0 0.9
Vdn drainn 0 0.9
In sourcen 0 5n
XM1 drainn gaten sourcen 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 mult=1 m=1

Vsupply supply 0 1.8
Ip drainp 0 10n
Vref ref 0 0.9
Egate gatep 0 drainp ref 1e5
XM2 drainp gatep supply supply sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 mult=1 m=1

.control
set num_threads=1
op
let id_n = -i(vdn)
let vds_n = v(drainn) - v(sourcen)
let gds_n = @m.xm1.msky130_fd_pr__nfet_01v8[gds]
let id_p = @m.xm2.msky130_fd_pr__pfet_01v8[id]
let vds_p = v(supply) - v(drainp)
let gds_p = @m.xm2.msky130_fd_pr__pfet_01v8[gds]
echo "nfet_01v8 $&id_n $&vds_n $&gds_n" > gds.txt
echo "pfet_01v8 $&id_p $&vds_p $&gds_p" >> gds.txt
.endc

.end
}

proc own_run {} {
    global env run_folder own_deck
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        return -code error "model library $library is missing"
    }
    set folder [file join $run_folder own]
    file mkdir $folder
    spit [file join $folder own.spice] [string map [list @LIBRARY@ $library] $own_deck]

    # Run ngspice in its folder
    puts "early: ngspice runs the own operating points in $folder"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b own.spice > own.log 2>@1} message]
    cd $here
    if {$status} {
        return -code error "ngspice failed ($message), see [file join $folder own.log]"
    }

    # Read device, id, vds and gds of each line
    set path [file join $folder gds.txt]
    if {![file readable $path]} {
        return -code error "ngspice wrote no $path, see [file join $folder own.log]"
    }
    set result [dict create]
    foreach line [split [string trim [slurp $path]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            return -code error "unparsed line in $path: \"$line\""
        }
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word] || [string match -nocase *n* $word]} {
                return -code error "unparsed line in $path: \"$line\""
            }
        }
        dict set result [lindex $words 0] [lrange $words 1 end]
    }
    foreach device {nfet_01v8 pfet_01v8} {
        if {![dict exists $result $device]} {
            return -code error "$path holds no line for $device"
        }
    }
    return $result
}

set own_status [catch {own_run} own_result]

proc own {device} {
    global own_status own_result
    if {$own_status} {
        return -code error $own_result
    }
    dict get $own_result $device
}

# Compare the kit's gds with the committed one and print both
proc own_against_table {device length} {
    global table
    lassign [own $device] current vds gds
    set kept [dict get [table_row [::amiflatgm::early::read_table $table] $device $length] gds_s]
    puts [format "early: %s L = %s um at %.4g A and %.4f V, gds %.5g S from the model, %.5g S in the table, ratio %.4f" \
        $device $length $current $vds $gds $kept [expr {$gds / $kept}]]
    expr {[apart $kept $gds] < 0.05}
}

test early-gds-1 {the own deck puts the nfet at 5 nA and the pfet at 10 nA with 0.9 V across it} -body {
    lassign [own nfet_01v8] nfet_current nfet_vds
    lassign [own pfet_01v8] pfet_current pfet_vds
    list [expr {[apart $nfet_current 5e-9] < 0.01}] [expr {$nfet_vds > 0.3 && $nfet_vds < 0.9}] \
        [expr {[apart $pfet_current 10e-9] < 0.01}] [expr {abs($pfet_vds - 0.9) < 1e-3}]
} -result {1 1 1 1}

test early-gds-2 {the committed nfet gds at L = 4 um is the model's own within 5 %} -body {
    own_against_table nfet_01v8 4
} -result 1

test early-gds-3 {the committed pfet gds at L = 8 um is the model's own within 5 %} -body {
    own_against_table pfet_01v8 8
} -result 1

# Output of the bench
test early-output-1 {the output of a good run reads into rows with the bench's width and id/gds} -body {
    set rows [case_output good.txt]
    set row [table_row $rows pfet_01v8 8]
    list [llength $rows] [dict get $row w_um] [format %.4g [dict get $row va_v]]
} -result {10 2 108.1}

test early-output-2 {a missing output fails} -body {
    case_output absent.txt
} -returnCodes error -match glob -result {ngspice wrote no output conductances: *absent.txt is missing}

test early-output-3 {an output with the wrong heading fails} -body {
    case_output heading.txt
} -returnCodes error -match glob \
    -result {garbled output *heading.txt: line 1 should name device, l_um, id_a, vds_v and gds_s}

test early-output-4 {an output line with four values fails} -body {
    case_output four_values.txt
} -returnCodes error -match glob -result {garbled output *four_values.txt: line 3 holds 4 values, not 5}

test early-output-5 {an output value that is a word fails} -body {
    case_output word.txt
} -returnCodes error -match glob -result {garbled output *word.txt: line 2 has "failed", not a positive number}

test early-output-6 {an output value that is nan fails} -body {
    case_output nan.txt
} -returnCodes error -match glob -result {garbled output *nan.txt: line 3 has "nan", not a positive number}

test early-output-7 {a zero gds fails} -body {
    case_output zero_gds.txt
} -returnCodes error -match glob -result {garbled output *zero_gds.txt: line 3 has "0", not a positive number}

test early-output-8 {a negative gds fails} -body {
    case_output negative_gds.txt
} -returnCodes error -match glob \
    -result {garbled output *negative_gds.txt: line 2 has "-1.07402E-09", not a positive number}

test early-output-9 {an output naming a device outside the bench fails} -body {
    case_output device.txt
} -returnCodes error -match glob -result {garbled output *device.txt: line 3 names device "pfet_01v8_lvt"}

test early-output-10 {an output with a heading and no rows fails} -body {
    case_output heading_only.txt
} -returnCodes error -match glob -result {output *heading_only.txt holds no output conductance}

test early-output-11 {an output that gives one device and length twice fails} -body {
    case_output repeated.txt
} -returnCodes error -match glob -result {garbled output *repeated.txt: line 4 repeats nfet_01v8 at L = 1 um}

test early-output-12 {an output that misses one length of one device fails} -body {
    case_output missing_length.txt
} -returnCodes error -match glob -result {output *missing_length.txt does not give both devices at the same lengths}

# Table read back
test early-read-1 {a missing table fails} -body {
    case_table absent.tsv
} -returnCodes error -match glob -result {output conductance table *absent.tsv is missing}

test early-read-2 {a table without the command line fails} -body {
    case_table no_command.tsv
} -returnCodes error -match glob \
    -result {output conductance table *no_command.tsv does not begin with the command that wrote it}

test early-read-3 {a table with the wrong columns fails} -body {
    case_table columns.tsv
} -returnCodes error -match glob -result {output conductance table *columns.tsv has the wrong columns}

test early-read-4 {a table with a word for gds fails} -body {
    case_table garbled.tsv
} -returnCodes error -match glob -result {garbled output conductance table *garbled.tsv: line 4 has gds_s "high"}

test early-read-5 {a table with no rows fails} -body {
    case_table no_rows.tsv
} -returnCodes error -match glob -result {output conductance table *no_rows.tsv holds no rows}

test early-read-6 {a table naming an unknown device fails} -body {
    case_table device.tsv
} -returnCodes error -result {unknown device "pfet_01v8_lvt", expected one of nfet_01v8, pfet_01v8}

# Lookups
test early-lookup-1 {an Early voltage at a length the table lacks fails} -body {
    ::amiflatgm::early::voltage [::amiflatgm::early::read_table $table] nfet_01v8 3
} -returnCodes error -result {no output conductance of nfet_01v8 at L = 3 um}

# The rows lie out of order, and sorted as strings the lengths would be 1 16 2 4 8.
test early-lookup-2 {the lengths of a device come sorted as numbers} -body {
    set rows [case_table unsorted.tsv]
    set lengths [::amiflatgm::early::lengths $rows nfet_01v8]
    list $lengths [expr {[lsort $lengths] ne $lengths}] [::amiflatgm::early::lengths $rows pfet_01v8]
} -result {{1 2 4 8 16} 1 3}

test early-lookup-3 {the Early voltage of a row out of order is its own} -body {
    ::amiflatgm::early::voltage [case_table unsorted.tsv] nfet_01v8 16
} -result 6.344

# Runs that cannot finish
test early-run-1 {the kit nokit fails with its name} -body {
    ::amiflatgm::early::run [file join $run_folder nokit] nokit
} -returnCodes error -match glob -result {no kit "nokit" under PDK_ROOT*}

test early-run-2 {a missing PDK_ROOT fails} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        ::amiflatgm::early::run [file join $run_folder root] sky130A
    } finally {
        set env(PDK_ROOT) $saved
    }
} -returnCodes error -result {PDK_ROOT is not set}

test early-run-3 {an ngspice that stops with status 1 fails the run} -body {
    stand_in failing
} -returnCodes error -match glob -result {ngspice failed (child process exited abnormally), see *failing*run.log}

test early-run-4 {an ngspice that ends normally without writing the output fails the run} -body {
    stand_in silent
} -returnCodes error -match glob -result {ngspice wrote no output conductances: *silent*early.txt is missing}

# The stand-in repeats what the kit's ngspice does when a meas finds no
# crossing: every nfet row is taken with its source at 0 V, microamperes
# instead of 5 nA, and ngspice still ends with status 0.
test early-run-5 {a run whose nfet measurement found no crossing fails with the reason} -body {
    set code [catch {stand_in unmeasured} message]
    puts "early: the run of a failed meas returned $code: [string range $message 0 200]"
    list $code [regexp -nocase {meas|current} $message]
} -result {1 1}

# Command against the committed table
test early-command-1 {amiflatgm early writes a table equal to the committed one} -body {
    set out [file join $run_folder command early.tsv]
    set folder [file join $run_folder command run]
    set saved [array get env PDK]
    set env(PDK) sky130A
    puts "early: amiflatgm early runs the bench in $folder"
    try {
        set status [catch {exec tclsh $tool early --out $out --folder $folder 2>@1} output]
    } finally {
        unset env(PDK)
        array set env $saved
    }
    puts $output
    list $status [file exists $out] [expr {[file exists $out] && [slurp $out] eq [slurp $table]}]
} -result {0 1 1}

file delete -force $run_folder
cleanupTests
