# Command line tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm
package require amiflatgm::characterise

set tool [file join [pwd] bin amiflatgm]
set commands {schemes fit early point size filter topology ratio-sweep crossings schemes-study topology-check stretch release help}
set names [list {*}[::amiflatgm::schemes::names]]

# Make a run folder under the system's temporary folder
close [file tempfile run_folder cli]
file delete $run_folder
file mkdir $run_folder

# Run the tool and return its exit code, standard output and standard error
proc tool {args} {
    global tool run_folder
    set errors [file join $run_folder stderr]
    set status [catch {exec tclsh $tool {*}$args 2> $errors} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set code error
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set message [string trimright [read $channel] \n]
    close $channel
    return [list $code $output $message]
}

# Commands that begin a line of a usage text
proc listed {text} {
    set names {}
    foreach {-> name} [regexp -all -inline -line {^(?:usage: amiflatgm |  )([a-z]+(?:-[a-z]+)*)(?: |$)} $text] {
        lappend names $name
    }
    return $names
}

# Read the rows of the scheme table into a dict by scheme
proc table_rows {output} {
    set rows [dict create]
    foreach line [lrange [split [string trim $output] \n] 2 end] {
        set scheme [string trim [string range $line 0 19]]
        set ratio [string trim [string range $line 21 44]]
        lassign [string range $line 45 end] lr efficiency meets
        dict set rows $scheme [list $ratio $lr $efficiency $meets]
    }
    return $rows
}

# Read the TSV lines into a header and a dict of rows by scheme
proc tsv_rows {output} {
    set lines [split [string trimright $output \n] \n]
    set rows [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        dict set rows [lindex $fields 0] [lrange $fields 1 end]
    }
    return [list [lindex $lines 0] $rows]
}

# Print a TSV row with the table's formats
proc as_table {fields} {
    lassign $fields m r lr efficiency meets
    if {$m eq ""} {
        set ratio none
    } elseif {$r ne ""} {
        set ratio [format "m = %.6g, r = %.4g" $m $r]
    } else {
        set ratio [format "m = %.6g" $m]
    }
    return [list $ratio [format %.1f $lr] [format %.1f $efficiency] $meets]
}

proc apart {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

# Whole usage
set number 0
foreach form {--help -h help} {
    incr number
    test cli-help-$number "amiflatgm $form prints the whole usage on stdout" -body {
        lassign [tool $form] code output message
        puts "  amiflatgm $form: exit $code, [llength [split $output \n]] lines"
        list $code [expr {$output eq [::amiflatgm::cli::usage]}] [listed $output] $message
    } -result [list 0 1 $commands {}]
}

test cli-help-4 {the usage names exactly the commands that the tool dispatches} -body {
    dict keys $::amiflatgm::cli::entries
} -result $commands
set number 4

# One command's usage
foreach command $commands {
    foreach form {--help -h} {
        incr number
        test cli-help-$number "amiflatgm $command $form prints that command's usage" -body {
            lassign [tool $command $form] code output message
            puts "  amiflatgm $command $form: exit $code, [llength [split $output \n]] lines"
            set entry [string range $output [string length "usage: amiflatgm "] end]
            list $code [expr {$output eq [::amiflatgm::cli::usage $command]}] [listed $output] \
                [expr {[string first "\n  $entry" [::amiflatgm::cli::usage]] >= 0}] $message
        } -result [list 0 1 [list $command] 1 {}]
    }
}

# Help among the options
set among [dict create \
    schemes {--ut 0.0218 --help --kappa 0.669} \
    fit [list --jobs 2 --folder [file join $run_folder fit] --out [file join $run_folder fit fits.tsv] --help] \
    early [list --folder [file join $run_folder early] -h --out [file join $run_folder early.tsv]] \
    size [list --target 40 --out [file join $run_folder size] --help] \
    topology {--target 36 --units 6 -h} \
    ratio-sweep [list --jobs 2 --folder [file join $run_folder sweep] --help --out [file join $run_folder sweep.md]] \
    crossings [list --jobs 3 -h --folder [file join $run_folder crossings] --out [file join $run_folder crossings.md]] \
    help {--width 2 --help}]
dict for {command arguments} $among {
    incr number
    test cli-help-$number "--help among the options of $command prints its usage and runs nothing" -body {
        lassign [tool $command {*}$arguments] code output message
        puts "  amiflatgm $command $arguments: exit $code"
        list $code [expr {$output eq [::amiflatgm::cli::usage $command]}] $message \
            [glob -nocomplain -tails -directory $run_folder *]
    } -result {0 1 {} stderr}
}

# Unknown options
foreach command [lrange $commands 0 end-1] {
    incr number
    test cli-help-$number "an unknown option of $command still fails" -body {
        lassign [tool $command --width 2] code output message
        puts "  amiflatgm $command --width 2: exit $code"
        list $code $output [string match {amiflatgm: unknown option "--width", expected one of --*} $message]
    } -result {1 {} 1}
}

# Scheme table for scripts
test cli-tsv-1 {the header line is exactly the documented one} -body {
    lassign [tool schemes --format tsv] code output message
    lassign [tool schemes --format tsv --target 40] target_code target_output target_message
    list $code [lindex [split $output \n] 0] [llength [split [string trimright $output \n] \n]] $message \
        $target_code [lindex [split $target_output \n] 0] $target_message
} -result [list 0 [join {scheme m r lr_mv efficiency_pct} \t] 7 {} \
    0 [join {scheme m r lr_mv efficiency_pct meets} \t] {}]

set number 1
foreach electrical {{} {--ut 0.0218 --kappa 0.669 --mmgr 0.9}} {
    incr number
    test cli-tsv-$number "the TSV and the table agree for every scheme at [expr {$electrical eq {} ? {the defaults} : $electrical}]" -body {
        lassign [tool schemes --target 40 {*}$electrical] table_code table_output
        lassign [tool schemes --format tsv --target 40 {*}$electrical] tsv_code tsv_output
        set table [table_rows $table_output]
        lassign [tsv_rows $tsv_output] header tsv
        set disagree {}
        foreach scheme $names {
            set printed [as_table [dict get $tsv $scheme]]
            puts "  $scheme: table {[dict get $table $scheme]}, tsv {[dict get $tsv $scheme]}"
            if {$printed ne [dict get $table $scheme]} {
                lappend disagree $scheme
            }
        }
        list $table_code $tsv_code [dict keys $table] [dict keys $tsv] $disagree
    } -result [list 0 0 $names $names {}]
}

foreach electrical {{} {--ut 0.0218 --kappa 0.669 --mmgr 0.9}} {
    incr number
    test cli-tsv-$number "the TSV carries the library's values to 1e-9 at [expr {$electrical eq {} ? {the defaults} : $electrical}]" -body {
        lassign [tool schemes --format tsv {*}$electrical] code output
        lassign [tsv_rows $output] header rows
        set parameters {}
        foreach {option value} $electrical {
            lappend parameters [string range $option 2 end] $value
        }
        set values [::amiflatgm::range::electrical {*}$parameters]
        set worst 0.0
        foreach scheme $names {
            set result [::amiflatgm::range::measure $scheme $values]
            lassign [dict get $rows $scheme] m r lr efficiency
            set worst [expr {max($worst, [apart $lr [expr {1e3 * [dict get $result lr]}]],
                [apart $efficiency [expr {100.0 * [dict get $result efficiency]}]])}]
            foreach {name value} [list m $m r $r] {
                if {[dict exists $result design $name]} {
                    set worst [expr {max($worst, [apart $value [dict get $result design $name]])}]
                }
            }
        }
        puts [format "  worst relative difference %.3g" $worst]
        list $code [expr {$worst < 1e-9}]
    } -result {0 1}
}

test cli-tsv-6 {--scheme gives the header and one line} -body {
    lassign [tool schemes --format tsv --scheme three_pairs] code output
    set lines [split [string trimright $output \n] \n]
    list $code [llength $lines] [lrange [split [lindex $lines 1] \t] 0 2]
} -result {0 2 {three_pairs 7.872983346 0.64}}

test cli-tsv-7 {--format table prints the table unchanged} -body {
    lassign [tool schemes --target 40] code output
    lassign [tool schemes --target 40 --format table] table_code table_output
    list $code $table_code [expr {$output eq $table_output}]
} -result {0 0 1}

test cli-tsv-8 {an unknown format fails with a clear message} -body {
    tool schemes --format csv
} -result {1 {} {amiflatgm: unknown format "csv", expected table or tsv}}

file delete -force $run_folder
cleanupTests
