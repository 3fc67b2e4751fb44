# Ratio sweep tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm
package require amiflatgm::characterise
source [file join layout netlist.tcl]

set tool [file join [pwd] bin amiflatgm]
set cases [file join [pwd] tests cases ratio_sweep]
set good [file join $cases run.txt]
set cell_netlist [file join cells symdiff_ota symdiff_ota.spice]
set schematic [file join benches ratio_sweep dcspan.sch]
set fits [::amiflatgm::fit::read_table [file join benches fit fits.tsv]]

# Make a run folder under the system's temporary folder
close [file tempfile run_folder ratio_sweep]
file delete $run_folder
file mkdir $run_folder

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the tool and return its exit code and output
proc tool {args} {
    global tool
    set status [catch {exec tclsh $tool {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Fill a run folder with the good log, then put cases over some runs
#
# Each change names a run and a case file, or "absent" to leave its folder out.
proc sweep_folder {name {changes {}}} {
    global run_folder good cases
    set folder [file join $run_folder $name]
    file delete -force $folder
    foreach item [::amiflatgm::sweep::plan] {
        set run [::amiflatgm::sweep::run_name {*}$item]
        set source $good
        if {[dict exists $changes $run]} {
            set source [dict get $changes $run]
            if {$source eq "absent"} {
                continue
            }
            set source [file join $cases $source]
        }
        file mkdir [file join $folder $run]
        file copy $source [file join $folder $run run.log]
    }
    return $folder
}

# Sizing of the committed cell, made once
proc sizing {} {
    global sized
    if {![info exists sized]} {
        set sized [::amiflatgm::size::cell [::amiflatgm::cli::size_options {}]]
    }
    return $sized
}

# Row of a ratio and corner
proc row_of {rows p q corner} {
    foreach row $rows {
        if {[dict get $row p] == $p && [dict get $row q] == $q && [dict get $row corner] eq $corner} {
            return $row
        }
    }
    error "no row of $p:$q at $corner"
}

# Reading the runs

test ratio_sweep-read-1 {a good log gives every figure} -body {
    set figures [::amiflatgm::verify::read_log $good]
    lmap name {gm0_ns flat_mv lower_mv upper_mv open_lower open_upper peak_pct bound} {dict get $figures $name}
} -result {175.178 53.5 53.5 54.5 0 0 0.144844 0}

test ratio_sweep-read-2 {a full run folder gives a row for every ratio and corner} -body {
    set rows [::amiflatgm::sweep::read_folder [sweep_folder full]]
    puts "  [llength $rows] rows"
    list [llength $rows] [lsort -unique [lmap row $rows {dict get $row corner}]] \
        [lsort -unique -real [lmap row $rows {format %.4f [dict get $row m]}]]
} -result {40 {ff_cold ff_hot ss_cold ss_hot tt} {0.2500 0.3000 0.3333 0.4000 0.5000 0.6000 0.6667 0.7000}}

test ratio_sweep-read-3 {a run folder with no figure fails} -body {
    ::amiflatgm::sweep::read_folder [sweep_folder no_figure {2_5_ss_hot no_figure.txt}]
} -returnCodes error -match glob -result {run log *2_5_ss_hot/run.log prints no gm0_ns}

test ratio_sweep-read-4 {a run folder with no log fails} -body {
    set folder [sweep_folder no_log]
    file delete [file join $folder 3_5_ff_cold run.log]
    ::amiflatgm::sweep::read_folder $folder
} -returnCodes error -match glob -result {ratio 3:5 at ff_cold has no run in *}

test ratio_sweep-read-5 {a garbled figure line fails} -body {
    ::amiflatgm::sweep::read_folder [sweep_folder garbled {1_3_tt garbled.txt}]
} -returnCodes error -match glob -result {garbled run log *1_3_tt/run.log: line 15 has flat_mv "nan"}

test ratio_sweep-read-6 {an open flag other than 0 or 1 fails} -body {
    ::amiflatgm::verify::read_log [file join $cases open_flag.txt]
} -returnCodes error -match glob -result {garbled run log *: line 19 has open_upper "0.5"}

test ratio_sweep-read-7 {a figure printed twice fails} -body {
    ::amiflatgm::verify::read_log [file join $cases twice.txt]
} -returnCodes error -match glob -result {run log * prints flat_mv twice (line 16)}

test ratio_sweep-read-8 {a range that is not the worse side fails} -body {
    ::amiflatgm::verify::read_log [file join $cases not_worse.txt]
} -returnCodes error -match glob -result {run log * gives flat_mv 54.5, not the worse of 53.5 and 54.5}

test ratio_sweep-read-9 {a missing corner fails} -body {
    ::amiflatgm::sweep::read_folder [sweep_folder no_corner {2_3_ss_hot absent}]
} -returnCodes error -match glob -result {ratio 2:3 at ss_hot has no run in *}

test ratio_sweep-read-10 {a missing ratio fails} -body {
    set changes {}
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        lappend changes 7_10_$corner absent
    }
    ::amiflatgm::sweep::read_folder [sweep_folder no_ratio $changes]
} -returnCodes error -match glob -result {ratio 7:10 at tt has no run in *}

# Lower bounds

test ratio_sweep-bound-1 {a range that never left the band is a lower bound} -body {
    set figures [::amiflatgm::verify::read_log [file join $cases bound.txt]]
    list [dict get $figures flat_mv] [dict get $figures bound]
} -result {250.0 1}

test ratio_sweep-bound-2 {an open side wider than the closed one leaves the range exact} -body {
    set figures [::amiflatgm::verify::read_log [file join $cases open_wider.txt]]
    list [dict get $figures flat_mv] [dict get $figures open_upper] [dict get $figures bound]
} -result {53.5 1 0}

test ratio_sweep-bound-3 {a lower-bound line is marked and not scored, even where it would be the worst} -body {
    # Find the worst line with every run good, then make that line a bound
    set plain [::amiflatgm::sweep::score [::amiflatgm::sweep::read_folder [sweep_folder plain]] $fits]
    set before [dict get [::amiflatgm::sweep::summary $plain] range]
    set run [::amiflatgm::sweep::run_name [dict get $before p] [dict get $before q] [dict get $before corner]]
    set rows [::amiflatgm::sweep::score [::amiflatgm::sweep::read_folder [sweep_folder bound [list $run bound.txt]]] $fits]
    set after [dict get [::amiflatgm::sweep::summary $rows] range]
    set bound [row_of $rows [dict get $before p] [dict get $before q] [dict get $before corner]]
    set facts [dict create command "amiflatgm ratio-sweep" commit 0000000 dirty 0 runs 40 jobs 2 seconds 1 \
        table ratio_sweep.tsv plot ratio_sweep.png]
    set report [::amiflatgm::sweep::format_report $rows [::amiflatgm::sweep::summary $rows] $facts]
    set ratio [::amiflatgm::sweep::ratio_text [dict get $before p] [dict get $before q]]
    set line [lsearch -inline -regexp [split $report \n] "^\\| $ratio \\| .* \\| >= 250\\.0 \\|"]
    puts "  worst before: [::amiflatgm::sweep::where $before] [format %+.2f [dict get $before range_error_pct]] %"
    puts "  worst after: [::amiflatgm::sweep::where $after] [format %+.2f [dict get $after range_error_pct]] %"
    puts "  $line"
    list [dict get $bound bound] [dict get $bound range_error_pct] \
        [expr {[::amiflatgm::sweep::where $after] ne [::amiflatgm::sweep::where $before]}] \
        [expr {abs([dict get $after range_error_pct]) <= abs([dict get $before range_error_pct])}] \
        [string match "*| not scored |*" $line]
} -result {1 {} 1 1 1}

# Worst errors

proc error_rows {values} {
    set rows {}
    set k 0
    foreach value $values {
        incr k
        lappend rows [dict create name row$k range_error_pct $value]
    }
    return $rows
}

test ratio_sweep-worst-1 {the worst error is found when it comes first} -body {
    dict get [::amiflatgm::sweep::worst [error_rows {-12.5 4.0 {} 11.0 -3.0}] range_error_pct] name
} -result row1

test ratio_sweep-worst-2 {the worst error is found when it comes last} -body {
    dict get [::amiflatgm::sweep::worst [error_rows {4.0 {} 11.0 -3.0 -12.5}] range_error_pct] name
} -result row5

test ratio_sweep-worst-3 {no scored line gives no worst} -body {
    ::amiflatgm::sweep::worst [error_rows {{} {}}] range_error_pct
} -result {}

test ratio_sweep-worst-4 {a corner's worst lies inside m = 0.3 to 0.7 and the whole worst over every line} -body {
    set rows {}
    foreach {p q corner range gm0} {
        1 4 tt 40.0 1.0  3 10 tt -9.0 -2.0  2 4 tt 8.0 3.5  7 10 tt 9.5 1.0
        1 4 ss_cold {} 1.0  3 10 ss_cold 2.0 1.0  7 10 ss_cold -6.0 -4.0
    } {
        # The supply-aware errors take the two columns the other way round
        lappend rows [dict create p $p q $q m [expr {double($p) / $q}] corner $corner \
            range_error_pct $range gm0_error_pct $gm0 corrected_error_pct $range corrected_gm0_error_pct $gm0 \
            supply_error_pct $gm0 supply_gm0_error_pct $range]
    }
    set summary [::amiflatgm::sweep::summary $rows]
    set corners [dict get $summary corners]
    set corrected [dict get $summary corrected_corners]
    set supply [dict get $summary supply_corners]
    lmap row [list [dict get $corners tt] [dict get $corners ss_cold] [dict get $corners ff_hot] \
            [dict get $summary range] [dict get $summary gm0] [dict get $corrected tt] \
            [dict get $summary corrected_range] [dict get $summary corrected_gm0] \
            [dict get $supply tt] [dict get $summary supply_range] [dict get $summary supply_gm0]] {
        expr {$row eq "" ? "none" : [::amiflatgm::sweep::where $row]}
    }
} -result {{7:10 (m = 0.7) at tt} {7:10 (m = 0.7) at ss_cold} none {1:4 (m = 0.25) at tt} {7:10 (m = 0.7) at ss_cold} {7:10 (m = 0.7) at tt} {1:4 (m = 0.25) at tt} {7:10 (m = 0.7) at ss_cold} {2:4 (m = 0.5) at tt} {7:10 (m = 0.7) at ss_cold} {1:4 (m = 0.25) at tt}}

# Tool figures

test ratio_sweep-supply-1 {the supply-aware figures at ss_cold come from the operating point at 1.62 V} -body {
    set rows [::amiflatgm::sweep::score [list [dict create p 2 q 4 m 0.5 corner ss_cold process ss vdd_v 1.62 \
        temp_c -20 gm0_ns 195.6 flat_mv 45.5 bound 0]] $fits]
    set row [lindex $rows 0]
    set point [::amiflatgm::point::lookup [::amiflatgm::point::read_table [file join benches fit point.tsv]] ss -20 1.62]
    set band [::amiflatgm::range::supply_band 0.5 $point 0.1]
    set gm0 [expr {1e9 * [::amiflatgm::size::supply_gm0 $point 0.5 20e-9]}]
    puts [format "  supply-aware %.3f mV (%s), %.3f nS; corrected %.3f mV, %.3f nS" [dict get $row supply_mv] \
        [dict get $row supply_side] [dict get $row supply_gm0_ns] [dict get $row corrected_mv] [dict get $row corrected_gm0_ns]]
    list [expr {abs([dict get $row supply_mv] - 1e3 * [dict get $band half]) < 1e-9}] \
        [expr {abs([dict get $row supply_gm0_ns] - $gm0) < 1e-9}] \
        [expr {abs([dict get $row supply_error_pct] - 100.0 * ([dict get $row supply_mv] - 45.5) / 45.5) < 1e-9}] \
        [expr {[dict get $row supply_mv] < [dict get $row corrected_mv]}] \
        [expr {[dict get $row supply_gm0_ns] < [dict get $row corrected_gm0_ns]}]
} -result {1 1 1 1 1}

test ratio_sweep-band-1 {the band range at m = 0.5 is 1.5163 Ut/kappa at the tt fit} -body {
    # At m = 0.5 Gm falls from its peak at zero, so the 10 % band ends where
    # the MMGR 0.9 range does, at x = 1.5163 for any kappa
    set rows [::amiflatgm::sweep::score [list [dict create p 2 q 4 m 0.5 corner tt process tt vdd_v 1.8 \
        temp_c 27 gm0_ns 175.178 flat_mv 53.5 bound 0]] $fits]
    set row [lindex $rows 0]
    set hand [expr {1.5163 * [dict get $row ut_v] / [dict get $row kappa] * 1e3}]
    puts [format "  tool %.4f mV, hand %.4f mV, edge %s" [dict get $row tool_mv] $hand [dict get $row tool_edge]]
    list [expr {abs([dict get $row tool_mv] - $hand) / $hand < 5e-5}] [dict get $row tool_edge]
} -result {1 lower}

test ratio_sweep-band-2 {the band range at m = 0.5 lies at x = 1.5163 at any kappa} -body {
    lmap kappa {0.5 0.7 0.9} {
        set electrical [::amiflatgm::range::electrical ut 0.025 kappa $kappa]
        set found [::amiflatgm::range::band_range symmetric_diffusors $electrical [dict create kappa $kappa m 0.5] 0.1]
        format %.4f [dict get $found x]
    }
} -result {1.5163 1.5163 1.5163}

test ratio_sweep-band-3 {the corrected Gm0 is the sizing's prediction at m = 0.5 and the closed form is its own} -body {
    set rows [::amiflatgm::sweep::score [list [dict create p 2 q 4 m 0.5 corner ss_cold process ss vdd_v 1.62 \
        temp_c -20 gm0_ns 200.0 flat_mv 50.0 bound 0]] $fits]
    set row [lindex $rows 0]
    set predicted [dict get [sizing] gm0_ns ss -20]
    set closed [expr {1e9 * [::amiflatgm::size::gm0 [::amiflatgm::fit::lookup $fits nfet_01v8 ss -20] 0.5 20e-9]}]
    list [expr {abs([dict get $row corrected_gm0_ns] - $predicted) < 1e-3}] \
        [expr {abs([dict get $row corrected_gm0_error_pct] - 100.0 * ($predicted - 200.0) / 200.0) < 1e-3}] \
        [expr {abs([dict get $row tool_gm0_ns] - $closed) < 1e-9}]
} -result {1 1 1}

# Cell netlists

test ratio_sweep-netlist-1 {the netlist at 2:4 equals the committed cell's devices} -body {
    set path [file join $run_folder symdiff_ota_2_4.spice]
    set text [::amiflatgm::sweep::cell_netlist [sizing] 2 4]
    spit $path $text
    set devices [lsearch -all -inline -regexp [split $text \n] {^X}]
    set committed [lsearch -all -inline -regexp [split [slurp $cell_netlist] \n] {^X}]
    list [string match "* generated by amiflatgm ratio-sweep *" [lindex [split $text \n] 0]] \
        [llength $devices] [expr {$devices eq $committed}] \
        [expr {[netlist::read_cell $path symdiff_ota] eq [netlist::read_cell $cell_netlist symdiff_ota]}]
} -result {1 8 1 1}

test ratio_sweep-netlist-2 {the netlist at 3:10 changes only the units of the inputs and diffusors} -body {
    set path [file join $run_folder symdiff_ota_3_10.spice]
    spit $path [::amiflatgm::sweep::cell_netlist [sizing] 3 10]
    set drawn [dict get [netlist::read_cell $path symdiff_ota] devices]
    set committed [dict get [netlist::read_cell $cell_netlist symdiff_ota] devices]
    lmap name [lsort [dict keys $committed]] {
        set device [dict get $drawn $name]
        set other [dict get $committed $name]
        list $name [dict get $device m] [expr {[dict remove $device m] eq [dict remove $other m]}]
    }
} -result {{XM1 10 1} {XM2 10 1} {XM3 3 1} {XM4 3 1} {XM5 1 1} {XM6 1 1} {XM7 1 1} {XM8 1 1}}

# Decks

test ratio_sweep-deck-1 {netlisting dcspan.sch gives the committed deck} -body {
    set deck [file join $run_folder dcspan.spice]
    set code [catch {exec bash benches/netlist.sh $schematic $deck "make ratio-sweep-deck" 2>@1} output]
    puts "  [string map {\n "\n  "} $output]"
    list $code [string equal [slurp $deck] [slurp [file join benches ratio_sweep dcspan.spice]]]
} -result {0 1}

test ratio_sweep-deck-2 {a run deck holds the corner, the span, the ratio's cell and no other copy} -body {
    set body [::amiflatgm::verify::bench_body $::amiflatgm::sweep::bench]
    set cell [::amiflatgm::sweep::cell_netlist [sizing] 1 3]
    set lines [split [::amiflatgm::sweep::deck 1 3 ff_hot $cell $body sky130A] \n]
    list [string match "* generated by amiflatgm ratio-sweep, ratio 1:3 at ff_hot" [lindex $lines 0]] \
        [regexp {^\.lib \S+/sky130A/libs.tech/combined/sky130.lib.spice ff$} [lindex $lines 1]] \
        [lrange $lines 2 3] [llength [lsearch -all -regexp $lines {^\.subckt symdiff_ota }]] \
        [lsearch -inline -regexp $lines {^XM3 }] [llength [lsearch -all -regexp $lines {^\.csparam span=\{span\}$}]] \
        [llength [lsearch -all -regexp $lines {^dc Vdm \$&low \$&span 0\.1m$}]] [lindex $lines end-1]
} -result {1 1 {{.temp 85} {.param vdd=1.98 ib=20n span=0.25}} 1 {XM3 s1 inp s2 vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 mult=1 m=1} 1 1 .end}

test ratio_sweep-deck-3 {a bench deck without a copy of the cell fails} -body {
    set path [file join $run_folder no_cell.spice]
    spit $path "* bench\n.csparam span={span}\nVvdd vdd 0 1.8\n.end\n"
    ::amiflatgm::verify::bench_body $path
} -returnCodes error -match glob -result {bench deck *no_cell.spice holds no copy of symdiff_ota to replace}

# Written outputs

test ratio_sweep-table-1 {the table reads back with every row and its first line names the command} -body {
    set rows [::amiflatgm::sweep::score [::amiflatgm::sweep::read_folder [sweep_folder table {1_4_tt bound.txt}]] $fits]
    set path [file join $run_folder ratio_sweep.tsv]
    spit $path [::amiflatgm::sweep::format_table $rows "amiflatgm ratio-sweep"]
    set back [::amiflatgm::sweep::read_table $path]
    set first [row_of $back 1 4 tt]
    list [lindex [split [slurp $path] \n] 0] [llength $back] [dict get $first bound] [dict get $first range_error_pct] \
        [dict get [row_of $back 2 4 tt] flat_mv]
} -result {{# generated by amiflatgm ratio-sweep, do not edit} 40 1 {} 53.5}

test ratio_sweep-report-1 {the report names its command and commit and holds a table a corner} -body {
    set rows [::amiflatgm::sweep::score [::amiflatgm::sweep::read_folder [sweep_folder report]] $fits]
    set facts [dict create command "amiflatgm ratio-sweep" commit abc1234 dirty 1 runs 40 jobs 4 seconds 61.2 \
        table ratio_sweep.tsv plot ratio_sweep.png]
    set report [::amiflatgm::sweep::format_report $rows [::amiflatgm::sweep::summary $rows] $facts]
    set lines [split $report \n]
    list [lindex $lines 0] [string match "*commit abc1234 with uncommitted changes in the tree*" $report] \
        [lsearch -all -inline -regexp $lines {^### }] [llength [lsearch -all -regexp $lines {^\| [0-9]+:[0-9]+ \|}]]
} -result {{<!-- generated by amiflatgm ratio-sweep, do not edit -->} 1 {{### tt} {### ss_cold} {### ss_hot} {### ff_cold} {### ff_hot}} 40}

test ratio_sweep-report-2 {each model's worst errors are given, and a model with no scored range line says so} -body {
    set rows [::amiflatgm::sweep::score [::amiflatgm::sweep::read_folder [sweep_folder report]] $fits]
    set facts [dict create command "amiflatgm ratio-sweep" commit abc1234 dirty 0 runs 40 jobs 4 seconds 61.2 \
        table ratio_sweep.tsv plot ratio_sweep.png]
    set summary [::amiflatgm::sweep::summary $rows]
    set full [split [::amiflatgm::sweep::format_report $rows $summary $facts] \n]
    set empty [split [::amiflatgm::sweep::format_report $rows [dict replace $summary corrected_range ""] $facts] \n]
    list [llength [lsearch -all -regexp $full {worst (range|Gm0) error (over every scored line )?is }]] \
        [lsearch -inline -regexp $empty {^With the corrected model the worst range}] \
        [llength [lsearch -all -regexp $empty {worst Gm0 error is }]]
} -result {6 {With the corrected model the worst range error: no line was scored for range.} 3}

test ratio_sweep-plot-1 {the plot script draws a measured, a closed-form and a corrected curve a corner into the PNG} -body {
    set rows [::amiflatgm::sweep::score [::amiflatgm::sweep::read_folder [sweep_folder plot {2_3_ff_hot bound.txt}]] $fits]
    set script [::amiflatgm::sweep::format_script $rows build/ratio_sweep/ratio_sweep.dat doc/ratio_sweep.png \
        "amiflatgm ratio-sweep"]
    set data [::amiflatgm::sweep::format_data $rows "amiflatgm ratio-sweep"]
    list [lindex [split $script \n] 0] [regexp -line {^set output 'doc/ratio_sweep.png'$} $script] \
        [regexp -all {title "[a-z_]+ measured"} $script] [regexp -all {title "[a-z_]+ closed form"} $script] \
        [regexp -all {title "[a-z_]+ corrected"} $script] \
        [regexp -all -line {^# (tt|ss_cold|ss_hot|ff_cold|ff_hot)$} $data] \
        [regexp -all -line {^[0-9.]+ [0-9.]+ [0-9.]+ 1 [0-9.]+$} $data]
} -result {{# generated by amiflatgm ratio-sweep, do not edit} 1 5 5 5 5 1}

test ratio_sweep-provenance-1 {a folder outside git cannot name its commit and fails} -body {
    set folder [file join $run_folder outside]
    file mkdir $folder
    set saved [expr {[info exists env(GIT_CEILING_DIRECTORIES)] ? $env(GIT_CEILING_DIRECTORIES) : ""}]
    set env(GIT_CEILING_DIRECTORIES) [file dirname $folder]
    try {
        ::amiflatgm::sweep::provenance $folder {}
    } finally {
        set env(GIT_CEILING_DIRECTORIES) $saved
    }
} -returnCodes error -match glob -result {cannot name the commit of *outside: *}

# Runner, through a stand-in ngspice

proc fake_run {name jobs log} {
    global env run_folder cases
    set folder [file join $run_folder $name]
    set runs [file join $run_folder $name.runs]
    file delete -force $folder $runs
    set saved $env(PATH)
    set env(PATH) [file join $cases fake]:$env(PATH)
    set env(RATIO_SWEEP_RUNS) $runs
    set env(RATIO_SWEEP_LOG) $log
    try {
        set code [catch {::amiflatgm::sweep::run [sizing] $folder sky130A $jobs} result]
    } finally {
        set env(PATH) $saved
    }

    # most runs at once, from the starts and ends
    set most 0
    set now 0
    foreach line [split [string trim [slurp $runs]] \n] {
        incr now [expr {[lindex $line 0] eq "start" ? 1 : -1}]
        set most [expr {max($most, $now)}]
    }
    return [list $code $result $most $folder]
}

test ratio_sweep-run-1 {two jobs run two at a time, each run in its own folder with its own cell} -body {
    lassign [fake_run fake_2 2 $good] code result most folder
    set rows [::amiflatgm::sweep::read_folder $folder]
    set deck [slurp [file join $folder 7_10_ss_cold run.spice]]
    list $code $result $most [llength [glob -directory $folder -type d *_*_*]] [llength $rows] \
        [llength [glob -directory [file join $folder cells] *.spice]] \
        [regexp -line {^XM1 d1 inp s1 vss \S+ L=4 W=1 nf=1 mult=10 m=10$} $deck]
} -result {0 40 2 40 40 8 1}

test ratio_sweep-run-2 {runs that print no figure fail the sweep} -body {
    lassign [fake_run fake_empty 4 ""] code result most
    list $code [regexp {^40 of 40 runs failed} $result] [regexp {prints no gm0_ns} $result] [expr {$most <= 4}]
} -result {1 1 1 1}

test ratio_sweep-cli-1 {a bad job count fails before anything runs} -body {
    tool ratio-sweep --jobs 0 --folder [file join $run_folder cli]
} -result {1 {amiflatgm: --jobs must be a whole number of at least 1, got "0"}}

file delete -force $run_folder
cleanupTests
