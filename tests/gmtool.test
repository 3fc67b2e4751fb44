# gmtool bench and post script tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set cases [file join tests cases gmtool]
set decks [file join benches symdiff_ota]
set post_script [file join $decks gmtool.tcl]
set cell_netlist [file join cells symdiff_ota symdiff_ota.spice]
set stand_in [file join $cases symdiff_ota.params]
set log_177 [file join $cases gm0_177.txt]
set signoff_names {SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_CORNER SIGNOFF_VDD}

# Make a run folder under the system's temporary folder
close [file tempfile run_folder gmtool]
file delete $run_folder
file mkdir $run_folder

# Give ngspice the start-up settings that signoff uses, on one thread
set channel [open [file join $run_folder .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $channel
set env(SPICE_USERINIT_DIR) $run_folder
set env(OMP_NUM_THREADS) 1

# Clear any sign-off settings of the calling shell
foreach name $signoff_names {
    unset -nocomplain env($name)
}

# Read a file whole
proc slurp {path} {
    if {![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Take a deck less its title and its own copy of the cell
proc deck_body {path} {
    set lines [lrange [split [slurp $path] \n] 1 end]
    set kept {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+symdiff_ota\s} $line]} {
            set inside 1
        }
        if {!$inside} {
            lappend kept $line
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
    }
    return [join $kept \n]
}

# Run a deck at tt and 27 C with the given cell netlist, and return the log
proc run_deck {path cell} {
    global run_folder env logs
    if {[info exists logs($path,$cell)]} {
        return $logs($path,$cell)
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "the kit's models $models are missing"
    }
    set bench [file rootname [file tail $path]]
    set name [file rootname [file tail $cell]]
    set deck [file join $run_folder $bench-$name.sp]
    set log [file join $run_folder $bench-$name.log]

    # Put models, conditions and the cell ahead of the bench
    set channel [open $deck w]
    puts $channel "* $bench bench with $name"
    puts $channel ".lib $models tt"
    puts $channel ".temp 27"
    puts $channel ".param vdd=1.8 ib=20n"
    puts $channel [slurp $cell]
    puts $channel [deck_body $path]
    close $channel

    puts "  running the $bench bench with $name"
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    # ngspice exits non-zero on the failing cases, which the log still shows
    catch {exec ngspice -b $deck > $log 2>@1}
    set logs($path,$cell) [slurp $log]
    return $logs($path,$cell)
}

# Collect the values printed under a name, one for each line
proc values {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            lappend found $value
        }
    }
    return $found
}

# Take one figure, which must be printed exactly once and be a number
proc figure {text name} {
    set found [values $text $name]
    if {[llength $found] == 0} {
        error "the run printed no $name"
    }
    if {[llength $found] != 1} {
        error "the run printed $name [llength $found] times: $found"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "$name is not a number: '$value'"
    }
    return $value
}

# Tell whether a value is within a fraction of its target
proc near {value target fraction} {
    expr {abs($value - $target) <= $fraction * abs($target)}
}

# Run a command, and return its exit code and output
proc command {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code error
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] end]
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Run the post script on a run folder holding a copy of a log
#
# settings override the sign-off settings of tt at 27 C, and an empty value
# leaves a setting unset. An empty log leaves the folder without run.log.
proc post {log parameters {settings {}}} {
    global run_folder post_script env signoff_names
    set folder [file join $run_folder post]
    file delete -force $folder
    file mkdir $folder
    if {$log ne ""} {
        file copy $log [file join $folder run.log]
    }
    set given [dict merge [dict create SIGNOFF_DIR $folder SIGNOFF_PROCESS tt SIGNOFF_TEMP 27] $settings]
    dict for {name value} $given {
        if {$value ne ""} {
            set env($name) $value
        }
    }

    set result [command tclsh $post_script $parameters]
    foreach name $signoff_names {
        unset -nocomplain env($name)
    }
    puts "  [string map {\n "\n  "} [lindex $result 1]]"
    return $result
}

# Take the figure of a post run that must succeed
proc error_pct {result} {
    lassign $result code output
    if {$code != 0} {
        error "the post script exited with $code: $output"
    }
    figure $output gm_error_pct
}

# Tell the exit code, whether the reason was printed and whether a figure was printed
proc refusal {result reason} {
    lassign $result code output
    list $code [string match "*$reason*" $output] [llength [values $output gm_error_pct]]
}

# Run the netlisting script into the run folder
proc netlist {schematic} {
    global run_folder
    set deck [file join $run_folder [file rootname [file tail $schematic]].spice]
    file delete $deck
    lassign [command bash benches/netlist.sh $schematic $deck] code output
    puts "  [string map {\n "\n  "} $output]"
    if {$code != 0} {
        error "netlist.sh exited with $code"
    }
    return $deck
}

# Make a project of the cell, the dc and gmtool decks and the post script
#
# The configuration is the project's specification with the cell and two
# benches, of which only gmtool has the post script.
proc trial_project {name} {
    global run_folder decks cell_netlist
    set project [file join $run_folder $name]
    file delete -force $project
    file mkdir [file join $project signoff] [file join $project $decks] [file join $project cells symdiff_ota]
    foreach path [list signoff/symdiff_ota.limits.toml $cell_netlist \
            [file join $decks dc.spice] [file join $decks gmtool.spice] [file join $decks gmtool.tcl]] {
        file copy $path [file join $project $path]
    }
    set post {post = "tclsh benches/symdiff_ota/gmtool.tcl cells/symdiff_ota/symdiff_ota.params"}
    set config {include = "signoff/symdiff_ota.limits.toml"

[[cell]]
name = "symdiff_ota"
layout = "build/gds/symdiff_ota.gds"
schematic = "cells/symdiff_ota/symdiff_ota.spice"
ports = "vdd vss inp inn out nbias"

[[bench]]
name = "dc"
deck = "benches/symdiff_ota/dc.spice"

[[bench]]
name = "gmtool"
deck = "benches/symdiff_ota/gmtool.spice"
GMTOOL_POST
}
    spit [file join $project signoff trial.toml] [string map [list GMTOOL_POST $post] $config]
    return $project
}

# Run signoff sim on one bench of a trial project at tt on the schematic
proc sim {project bench} {
    global env
    if {[auto_execok signoff] eq ""} {
        error "signoff is not installed"
    }
    set saved $env(SPICE_USERINIT_DIR)
    unset env(SPICE_USERINIT_DIR)
    set here [pwd]
    cd $project
    puts "  signoff sim of the $bench bench in [file tail $project]"
    set result [command signoff sim signoff/trial.toml $bench --corner tt --schematic]
    cd $here
    set env(SPICE_USERINIT_DIR) $saved
    puts "  [string map {\n "\n  "} [lindex $result 1]]"
    return $result
}

# Read the figures of a bench from signoff's line "BENCH tt: name=value, ..."
proc sim_figures {output bench} {
    set found [dict create]
    if {[regexp -line "^$bench tt: (\[a-z0-9_\]+=.*)\$" $output -> list]} {
        foreach pair [split $list ,] {
            if {[regexp {^\s*([a-z0-9_]+)=(\S+)\s*$} $pair -> name value]} {
                dict set found $name $value
            }
        }
    }
    return $found
}

# Committed deck

test gmtool-deck-1 {the committed deck is generated, holds no machine path or model line and prints only gm0_ns} -body {
    set text [slurp [file join $decks gmtool.spice]]
    list [string match "* generated by xschem from benches/symdiff_ota/gmtool.sch *" [lindex [split $text \n] 0]] \
        [regexp {/(work|opt|tmp|root|home)/} $text] \
        [regexp -nocase -line {^\s*\.(lib|include|inc)\s} $text] \
        [regexp -all -line {^\s*echo\s} $text] [regexp -line {^\s*echo "gm0_ns = \$&gm0_ns"$} $text]
} -result {1 0 0 1 1}

test gmtool-deck-2 {the deck has the dc bench's supply, bias, load and input, swept by 5 mV around zero} -body {
    set text [slurp [file join $decks gmtool.spice]]
    list [regexp -line {^Vvdd vdd GND \{vdd\}$} $text] [regexp -line {^Vidd vdd vdd_cell 0$} $text] \
        [regexp -line {^Ibias vdd nbias \{ib/2\}$} $text] [regexp -line {^Vout out GND \{vdd/2\}$} $text] \
        [regexp -line {^xdut vdd_cell GND inp inn out nbias symdiff_ota$} $text] \
        [regexp -line {^Vcm cm GND \{vdd/2\}$} $text] \
        [regexp -line {^Einp inp cm vdm GND 0.5$} $text] [regexp -line {^Einn inn cm vdm GND -0.5$} $text] \
        [regexp -line {^dc Vdm -5m 5m 0.5m$} $text] [regexp -line {^let gm = deriv\(i\(vout\)\)$} $text]
} -result {1 1 1 1 1 1 1 1 1 1}

test gmtool-netlist-1 {netlisting gmtool.sch gives the committed deck byte for byte} -body {
    set deck [netlist [file join $decks gmtool.sch]]
    string equal [slurp $deck] [slurp [file join $decks gmtool.spice]]
} -result 1

# Deck against stand-ins of known Gm

test gmtool-stand-1 {a constant 177 nS gives gm0_ns of 177} -body {
    set gm0 [figure [run_deck [file join $decks gmtool.spice] [file join $cases linear_177.spice]] gm0_ns]
    puts "  gm0_ns = $gm0"
    near $gm0 177 0.001
} -result 1

test gmtool-stand-2 {a plain pair gives its zero-input Gm, Ib kappa / (2 Ut)} -body {
    set gm0 [figure [run_deck [file join $decks gmtool.spice] [file join $cases plain_pair.spice]] gm0_ns]
    set hand [expr {20e-9 * 0.7 / (2 * 0.025865) * 1e9}]
    puts "  hand value $hand nS, deck $gm0 nS"
    near $gm0 $hand 0.001
} -result 1

test gmtool-stand-3 {swapped inputs give a negative gm0_ns} -body {
    set gm0 [figure [run_deck [file join $decks gmtool.spice] [file join $cases inverted_177.spice]] gm0_ns]
    near $gm0 -177 0.001
} -result 1

test gmtool-stand-4 {a singular circuit prints no gm0_ns} -body {
    set log [run_deck [file join $decks gmtool.spice] [file join $cases singular.spice]]
    list [string match "*singular matrix*" $log] [llength [values $log gm0_ns]]
} -result {1 0}

# Real cell at tt and 27 C

test gmtool-real-1 {the cell gives the same gm0_ns in the gmtool and dc decks} -body {
    set short [figure [run_deck [file join $decks gmtool.spice] $cell_netlist] gm0_ns]
    set wide [figure [run_deck [file join $decks dc.spice] $cell_netlist] gm0_ns]
    puts "  gmtool $short nS, dc $wide nS"
    near $short $wide 0.0001
} -result 1

# Post script against hand values

# 100 (177 - 172.91) / 172.91 = 2.36539 %
test gmtool-post-1 {177 nS against a prediction of 172.91 nS gives +2.3654 %} -body {
    set hand [expr {100 * 4.09 / 172.91}]
    set value [error_pct [post $log_177 $stand_in]]
    list [expr {abs($value - $hand) <= 1e-4}] [expr {$value > 0}]
} -result {1 1}

# 100 (165 - 172.91) / 172.91 = -4.57463 %
test gmtool-post-2 {165 nS against a prediction of 172.91 nS gives -4.5746 %} -body {
    set hand [expr {-100 * 7.91 / 172.91}]
    set value [error_pct [post [file join $cases gm0_165.txt] $stand_in]]
    list [expr {abs($value - $hand) <= 1e-4}] [expr {$value < 0}]
} -result {1 1}

# 100 (177 - 190) / 190 = -6.84211 %
test gmtool-post-3 {the prediction is taken at the corner's process and temperature} -body {
    set hand [expr {-100 * 13.0 / 190.0}]
    set value [error_pct [post $log_177 $stand_in {SIGNOFF_PROCESS ss SIGNOFF_TEMP -20}]]
    expr {abs($value - $hand) <= 1e-4}
} -result 1

# 100 (177 - 170) / 170 = 4.11765 %
test gmtool-post-4 {ff at 85 C takes its own prediction} -body {
    set value [error_pct [post $log_177 $stand_in {SIGNOFF_PROCESS ff SIGNOFF_TEMP 85}]]
    expr {abs($value - 100 * 7.0 / 170.0) <= 1e-4}
} -result 1

test gmtool-post-5 {a corner temperature of 27.0 matches the key 27} -body {
    set value [error_pct [post $log_177 $stand_in {SIGNOFF_TEMP 27.0}]]
    expr {abs($value - 100 * 4.09 / 172.91) <= 1e-4}
} -result 1

# 100 (177 - 168.83) / 168.83 = 4.83919 %
test gmtool-post-6 {keys written as -20.0 and 27.0 match the corner temperatures -20 and 27} -body {
    set cold [error_pct [post $log_177 [file join $cases decimal_temps.params] {SIGNOFF_TEMP -20}]]
    set room [error_pct [post $log_177 [file join $cases decimal_temps.params]]]
    list [expr {abs($cold - 100 * 8.17 / 168.83) <= 1e-4}] [expr {abs($room - 100 * 4.09 / 172.91) <= 1e-4}]
} -result {1 1}

test gmtool-post-7 {the post script prints gm_error_pct once and no gm0_ns of its own} -body {
    lassign [post $log_177 $stand_in] code output
    list $code [llength [values $output gm_error_pct]] [llength [values $output gm0_ns]]
} -result {0 1 0}

test gmtool-post-8 {the sizing tool's parameter file gives a figure at every corner of the specification} -body {
    set parameters [file join cells symdiff_ota symdiff_ota.params]
    set table [dict get [regsub -all -line {^#.*$} [slurp $parameters] ""] gm0_ns]
    set agree {}
    foreach {process temp} {tt 27 ss -20 ss 85 ff -20 ff 85} {
        set value [error_pct [post $log_177 $parameters [list SIGNOFF_PROCESS $process SIGNOFF_TEMP $temp]]]
        set predicted [dict get $table $process $temp]
        lappend agree [expr {abs($value - 100 * (177 - $predicted) / $predicted) <= 1e-4}]
    }
    set agree
} -result {1 1 1 1 1}

# Post script refusals

test gmtool-refuse-1 {a missing parameter file fails} -body {
    refusal [post $log_177 [file join $cases no_such.params]] "parameter file tests/cases/gmtool/no_such.params is missing or unreadable"
} -result {1 1 0}

test gmtool-refuse-2 {a process with no prediction fails} -body {
    refusal [post $log_177 $stand_in {SIGNOFF_PROCESS sf}] "holds no prediction for process sf"
} -result {1 1 0}

test gmtool-refuse-3 {a temperature with no prediction fails} -body {
    refusal [post $log_177 [file join $cases no_cold.params] {SIGNOFF_TEMP -20}] "gm0_ns tt in parameter file tests/cases/gmtool/no_cold.params holds no prediction at -20 C"
} -result {1 1 0}

test gmtool-refuse-4 {a temperature that lies between two keys fails} -body {
    refusal [post $log_177 $stand_in {SIGNOFF_TEMP 26.9}] "holds no prediction at 26.9 C"
} -result {1 1 0}

test gmtool-refuse-5 {a garbled prediction fails} -body {
    refusal [post $log_177 [file join $cases garbled_prediction.params]] {predicted gm0_ns for tt at 27 C is not a number: "17x.91"}
} -result {1 1 0}

test gmtool-refuse-6 {a prediction of NaN fails} -body {
    refusal [post $log_177 [file join $cases nan_prediction.params]] {predicted gm0_ns for tt at 27 C is not a number: "NaN"}
} -result {1 1 0}

test gmtool-refuse-7 {a prediction of zero fails} -body {
    refusal [post $log_177 [file join $cases zero_prediction.params]] "predicted gm0_ns for tt at 27 C is not positive: 0.0"
} -result {1 1 0}

test gmtool-refuse-8 {a negative prediction fails} -body {
    refusal [post $log_177 [file join $cases negative_prediction.params]] "predicted gm0_ns for tt at 27 C is not positive: -172.91"
} -result {1 1 0}

test gmtool-refuse-9 {a prediction given twice fails} -body {
    refusal [post $log_177 [file join $cases twice_prediction.params]] "holds 2 predictions at 27 C: 172.91, 180.00"
} -result {1 1 0}

test gmtool-refuse-10 {a process given twice fails} -body {
    refusal [post $log_177 [file join $cases twice_process.params]] "holds prediction for process tt 2 times"
} -result {1 1 0}

test gmtool-refuse-11 {a parameter file without gm0_ns fails} -body {
    refusal [post $log_177 [file join $cases no_gm0.params]] "parameter file tests/cases/gmtool/no_gm0.params holds no gm0_ns"
} -result {1 1 0}

test gmtool-refuse-12 {a parameter file that is not a dict fails} -body {
    refusal [post $log_177 [file join $cases not_a_dict.params]] "parameter file tests/cases/gmtool/not_a_dict.params is not a Tcl dict"
} -result {1 1 0}

test gmtool-refuse-13 {a garbled gm0_ns fails} -body {
    refusal [post [file join $cases gm0_garbled.txt] $stand_in] {measured gm0_ns is not a number: "17x.5"}
} -result {1 1 0}

test gmtool-refuse-14 {a gm0_ns of nan fails} -body {
    refusal [post [file join $cases gm0_nan.txt] $stand_in] {measured gm0_ns is not a number: "nan"}
} -result {1 1 0}

test gmtool-refuse-15 {a gm0_ns without a value fails} -body {
    refusal [post [file join $cases gm0_empty.txt] $stand_in] {measured gm0_ns is not a number: ""}
} -result {1 1 0}

test gmtool-refuse-16 {a run that printed no gm0_ns fails} -body {
    refusal [post [file join $cases gm0_none.txt] $stand_in] "the run printed no gm0_ns"
} -result {1 1 0}

test gmtool-refuse-17 {a gm0_ns printed twice fails} -body {
    refusal [post [file join $cases gm0_twice.txt] $stand_in] "the run printed gm0_ns 2 times"
} -result {1 1 0}

test gmtool-refuse-18 {a run folder without run.log fails} -body {
    refusal [post "" $stand_in] "run log [file join $run_folder post run.log] is missing or unreadable"
} -result {1 1 0}

foreach name {SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_TEMP} number {19 20 21} {
    test gmtool-refuse-$number "an unset $name fails" -body {
        refusal [post $log_177 $stand_in [list $name ""]] "$name is not set"
    } -result {1 1 0}
}

test gmtool-refuse-22 {a corner temperature that is not a number fails} -body {
    refusal [post $log_177 $stand_in {SIGNOFF_TEMP warm}] {SIGNOFF_TEMP is not a number: "warm"}
} -result {1 1 0}

test gmtool-refuse-23 {a call without the parameter file fails with the usage} -body {
    lassign [command tclsh $post_script] code output
    list $code [string match "usage: *PARAMETER_FILE*" $output]
} -result {2 1}

# Deck and post script together

# 100 (177 - 172.91) / 172.91 = 2.36539 %
test gmtool-chain-1 {the deck's log of a 177 nS stand-in gives +2.3654 % against 172.91 nS} -body {
    run_deck [file join $decks gmtool.spice] [file join $cases linear_177.spice]
    set result [post [file join $run_folder gmtool-linear_177.log] $stand_in]
    expr {abs([error_pct $result] - 100 * 4.09 / 172.91) <= 1e-3}
} -result 1

test gmtool-chain-2 {the deck's log of a failing circuit makes the post script fail} -body {
    run_deck [file join $decks gmtool.spice] [file join $cases singular.spice]
    set result [post [file join $run_folder gmtool-singular.log] $stand_in]
    refusal $result "the run printed no gm0_ns"
} -result {1 1 0}

# Through signoff, on the schematic at tt

test gmtool-signoff-1 {signoff hands the deck's log and the corner to the post script and takes its figure} -body {
    set project [trial_project signoff_stand_in]
    spit [file join $project cells symdiff_ota symdiff_ota.params] [slurp $stand_in]
    lassign [sim $project gmtool] code output
    set folder [file join $project build signoff trial.sim.gmtool spec gmtool tt]
    set gm0 [figure [slurp [file join $folder run.log]] gm0_ns]
    set value [figure [slurp [file join $folder post.log]] gm_error_pct]
    set hand [expr {100 * ($gm0 - 172.91) / 172.91}]
    puts "  gm0_ns = $gm0, gm_error_pct = $value, hand value $hand"
    list $code [expr {abs($value - $hand) <= 1e-4}] \
        [regexp -line {^row gm_vs_tool, met on the schematic: } $output] \
        [dict exists [sim_figures $output gmtool] gm_error_pct]
} -result {0 1 1 1}

# DR8: a failing post script voids the whole dc bench

test review-DR8-1 {with no parameter file the gmtool run fails while the dc run keeps its figures} -body {
    set project [trial_project separate]
    lassign [sim $project gmtool] gmtool_code gmtool_output
    lassign [sim $project dc] dc_code dc_output
    set dc_figures [sim_figures $dc_output dc]
    list $gmtool_code [string match "*the post of bench gmtool exited with 1*symdiff_ota.params is missing*" $gmtool_output] \
        [dict exists [sim_figures $gmtool_output gmtool] gm_error_pct] \
        [regexp -line {^row gm_vs_tool, not measured} $gmtool_output] \
        $dc_code [dict exists $dc_figures gm0_ns] [dict exists $dc_figures flat_mv] \
        [regexp -line {^row linear_range, met on the schematic: } $dc_output]
} -result {1 1 0 1 0 1 1 1}

test review-DR8-2 {the project gives the dc bench no post script and takes gm_vs_tool from the gmtool bench} -body {
    set config [slurp signoff/symdiff_ota.toml]
    set limits [slurp signoff/symdiff_ota.limits.toml]
    set dc_blocks 0
    set dc_posts 0
    foreach block [regexp -all -inline {\[\[bench\]\][^\[]*} $config] {
        if {[regexp -line {^name = "dc"$} $block]} {
            incr dc_blocks
            incr dc_posts [regexp -line {^\s*post\s*=} $block]
        }
    }
    set row_figure ""
    foreach block [regexp -all -inline {\[\[spec\]\][^\[]*} $limits] {
        if {[regexp -line {^name = "gm_vs_tool"$} $block]} {
            regexp -line {^figure = "([^"]*)"$} $block -> row_figure
        }
    }
    list $dc_blocks $dc_posts $row_figure
} -result {1 0 gmtool.gm_error_pct}

file delete -force $run_folder
cleanupTests
