# Verification tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm

set cases [file join [pwd] tests cases verify]
set kit sky130A
set jobs 2

# The five corners of the specification and the ten crossings: process, supply (V), temperature (C)
set corners {
    tt {tt 1.8 27}
    ss_cold {ss 1.62 -20}
    ss_hot {ss 1.62 85}
    ff_cold {ff 1.98 -20}
    ff_hot {ff 1.98 85}
    ss_cold_high {ss 1.98 -20}
    ff_hot_low {ff 1.62 85}
    sf_cold_low {sf 1.62 -20}
    sf_cold_high {sf 1.98 -20}
    sf_hot_low {sf 1.62 85}
    sf_hot_high {sf 1.98 85}
    fs_cold_low {fs 1.62 -20}
    fs_cold_high {fs 1.98 -20}
    fs_hot_low {fs 1.62 85}
    fs_hot_high {fs 1.98 85}
}

# Make a run folder under the system's temporary folder
close [file tempfile run_folder verify]
file delete $run_folder
file mkdir $run_folder

# Put the stand-in ngspice first on the path and count its runs
set saved_path $::env(PATH)
set ::env(PATH) "$cases:$saved_path"
set counts [file join $run_folder runs.count]
set ::env(VERIFY_STANDIN_COUNT) $counts
unset -nocomplain ::auto_execs(ngspice)

# Keep the scheduler's progress in a log of its own
set saved_output $::amiflatgm::fit::output
set ::amiflatgm::fit::output [open [file join $run_folder schedule.log] w]

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a stand-in band table into the run folder, with a default band and pairs of corner and band
proc bands {name default args} {
    global run_folder
    set lines [list "# Stand-in bands of $name" [format "default %.17g" $default]]
    foreach {corner value} $args {
        lappend lines [format "%s %s" $corner [expr {[string is double -strict $value] ? [format %.17g $value] : $value}]]
    }
    set path [file join $run_folder bands $name.bands]
    spit $path "[join $lines \n]\n"
    return $path
}

# Netlist of a stand-in cell that names its band table
proc netlist {name table {tail_width 1}} {
    join [list \
        "* stand-in cell $name" \
        "* stand-in bands $table" \
        ".subckt $name vdd vss inp inn out nbias" \
        "XM1 d1 inp s1 vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 mult=4 m=4" \
        "XM2 out inn s2 vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 mult=4 m=4" \
        "XM5 s1 nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=$tail_width nf=1 mult=1 m=1" \
        "XM6 s2 nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=$tail_width nf=1 mult=1 m=1" \
        ".ends"] \n
}

# A candidate of the pick
proc candidate {name scheme table area units claim {claim_corner ss_cold}} {
    dict create name $name scheme $scheme netlist [netlist $name $table] reference 1e-8 vcm vdd/2 \
        area $area units $units claim [dict create band_mv $claim corner $claim_corner]
}

# Runs of a cell so far, each as its corner, process, temperature and supply
proc runs {name} {
    global counts
    if {![file exists $counts]} {
        return {}
    }
    set result {}
    foreach line [split [string trimright [slurp $counts] \n] \n] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq $name} {
            lappend result [lrange $fields 1 end]
        }
    }
    return $result
}

# Names and verdicts of the tried candidates of a pick
proc verdicts {outcome} {
    concat {*}[lmap tried [dict get $outcome tried] {list [dict get $tried name] [dict get $tried verdict]}]
}

proc picked {outcome} {
    set pick [dict get $outcome pick]
    expr {$pick eq "" ? "" : [dict get $pick name]}
}

# Gm of the symmetric diffusors over Ib kappa / Ut at x, with the share a = 2m / (1 + 2m)
proc diffusor_gm {share x} {
    set c [expr {cosh($x)}]
    expr {($share * $c + $share * $share) / (1.0 + $share * $c) ** 2}
}

# One-sided band in mV of the symmetric diffusors' closed form centred at center_mv, on the worse side
#
# The walk steps out from zero input by 10 uV on both sides until Gm leaves
# 10 % of its value at zero. The crossing is then found by halving that step.
proc hand_band {kappa ut m center_mv} {
    set share [expr {2.0 * $m / (1.0 + 2.0 * $m)}]
    set scale [expr {$kappa / $ut}]
    set shift [expr {1e-3 * $center_mv * $scale}]
    set inside [list ::apply {{share g0 x} {
        expr {abs([diffusor_gm $share $x] / $g0 - 1.0) <= 0.1}
    }} $share [diffusor_gm $share $shift]]

    # Walk out on both sides
    set step 1e-5
    set v 0.0
    while {$v < 0.5} {
        set next [expr {$v + $step}]
        set left [lmap offset [list [expr {-$shift}] $shift] {
            expr {[{*}$inside [expr {$scale * $next + $offset}]] ? [continue] : $offset}
        }]
        if {[llength $left]} {
            break
        }
        set v $next
    }
    if {$v >= 0.5} {
        error "Gm stays within 10 % up to 500 mV"
    }

    # Halve the last step on each side that left
    set band ""
    foreach offset $left {
        set low $v
        set high $next
        while {$high - $low > 1e-11} {
            set middle [expr {($low + $high) / 2.0}]
            if {[{*}$inside [expr {$scale * $middle + $offset}]]} {
                set low $middle
            } else {
                set high $middle
            }
        }
        if {$band eq "" || $low < $band} {
            set band $low
        }
    }
    expr {1e3 * $band}
}

# The model claim

test verify-claim-1 {the claim of symmetric diffusors at ratio 0.5 is the closed form's band at its corner, by hand, and the least of the 15 corners} -body {
    set points [::amiflatgm::point::read_table [file join benches fit point.tsv]]
    set claim [::amiflatgm::verify::claim symmetric_diffusors {m 0.5} $points]
    set hands [dict create]
    foreach {corner setting} $corners {
        lassign $setting process vdd temp
        set point [lsearch -inline -exact -index 0 [lmap row $points {
            list [list [dict get $row process] [expr {double([dict get $row temp_c])}] [expr {double([dict get $row vdd_v])}]] $row
        }] [list $process [expr {double($temp)}] [expr {double($vdd)}]]]
        if {$point eq ""} {
            error "no operating point at $corner"
        }
        set point [lindex $point 1]
        set m [expr {0.5 * [dict get $point rho] / [dict get $point sigma]}]
        dict set hands $corner [hand_band [dict get $point kappa] [dict get $point ut_v] $m [dict get $point center_mv]]
    }
    set least ""
    dict for {corner value} $hands {
        if {$least eq "" || $value < [dict get $hands $least]} {
            set least $corner
        }
    }
    set at [dict get $claim corner]
    puts [format "  claim %.3f mV at %s, hand %.3f mV there; least by hand %.3f mV at %s" \
        [dict get $claim band_mv] $at [dict get $hands $at] [dict get $hands $least] $least]
    list $at [expr {abs([dict get $claim band_mv] - [dict get $hands $at]) < 0.05}] $least \
        [expr {abs([dict get $claim band_mv] - [dict get $hands $least]) < 0.05}]
} -result {sf_cold_low 1 sf_cold_low 1}

# The guard

test verify-guard-1 {a band just over the target with its 2 % guard clears, and one just under does not} -body {
    set found {}
    foreach target {40 45 46 50.5} {
        set guarded [expr {$target * 1.02}]
        lappend found [::amiflatgm::verify::clears [expr {$guarded * (1.0 + 1e-9)}] $target] \
            [::amiflatgm::verify::clears [expr {$guarded * (1.0 - 1e-9)}] $target]
    }
    puts "  clears just over and just under: $found"
    set found
} -result {1 0 1 0 1 0 1 0}

test verify-guard-2 {through the pick, a cell just over the guarded target is picked and one just under is short} -body {
    set target 45
    set guarded [expr {$target * 1.02}]
    set cache [file join $run_folder guard]
    set over [candidate guard_over symmetric_diffusors \
        [bands guard_over 60 ss_hot [expr {$guarded * (1.0 + 1e-9)}]] 1549.5 12 46.0]
    set under [candidate guard_under symmetric_diffusors \
        [bands guard_under 60 ss_hot [expr {$guarded * (1.0 - 1e-9)}]] 1549.5 12 46.0]
    set one [::amiflatgm::verify::pick [list $over] $target $cache $kit $jobs]
    set two [::amiflatgm::verify::pick [list $under] $target $cache $kit $jobs]
    puts "  over [verdicts $one], under [verdicts $two]"
    list [picked $one] [verdicts $one] [picked $two] [verdicts $two] [dict get $two best measured worst corner]
} -result {guard_over {guard_over clears} {} {guard_under short} ss_hot}

# The worst corner

test verify-worst-1 {the least band is the worst in either order, and a tie goes to the corner listed first} -body {
    set low [dict create ss_cold {band_mv 45.5} sf_cold_low {band_mv 47.3}]
    set high [dict create sf_cold_low {band_mv 47.3} ss_cold {band_mv 45.5}]
    set crossing [dict create ss_cold {band_mv 47.3} sf_cold_low {band_mv 45.5}]
    set tie [dict create ss_hot {band_mv 45.5} ss_cold {band_mv 45.5}]
    set found [lmap given [list $low $high $crossing $tie] {dict get [::amiflatgm::verify::worst $given] corner}]
    puts "  worst corners: $found"
    list {*}$found [catch {::amiflatgm::verify::worst {}} message] $message
} -result {ss_cold ss_cold sf_cold_low ss_hot 1 {no corner was measured}}

# The pick with stand-in runs

test verify-pick-1 {a candidate that falls short is passed over for a larger one that clears} -body {
    set cache [file join $run_folder pick1]
    set small [candidate short_small two_pairs [bands short_small 52 ff_cold 44.0] 1500.0 12 48.0]
    set large [candidate clear_large three_pairs [bands clear_large 80 ff_cold 47.0] 7000.0 40 70.0]
    set outcome [::amiflatgm::verify::pick [list $large $small] 45 $cache $kit $jobs]
    puts "  tried [verdicts $outcome], pick [picked $outcome]"
    list [picked $outcome] [verdicts $outcome] [llength [runs short_small]] [llength [runs clear_large]]
} -result {clear_large {short_small short clear_large clears} 15 15}

test verify-pick-2 {with none that clears there is no pick, and the best is the greatest band in either order of area} -body {
    set cache [file join $run_folder pick2]
    set first [::amiflatgm::verify::pick [list \
        [candidate none_a two_pairs [bands none_a 52 ss_cold 41.0] 1500.0 12 46.0] \
        [candidate none_b three_pairs [bands none_b 52 ss_cold 43.0] 3000.0 20 46.0]] 45 $cache $kit $jobs]
    set second [::amiflatgm::verify::pick [list \
        [candidate none_c two_pairs [bands none_c 52 ss_cold 43.0] 1500.0 12 46.0] \
        [candidate none_d three_pairs [bands none_d 52 ss_cold 41.0] 3000.0 20 46.0]] 45 $cache $kit $jobs]
    puts "  best [dict get $first best name] and [dict get $second best name], no pick"
    list [picked $first] [dict get $first best name] [verdicts $first] \
        [picked $second] [dict get $second best name] [verdicts $second]
} -result {{} none_b {none_a short none_b short} {} none_c {none_c short none_d short}}

test verify-pick-3 {a candidate screened by its claim is never run, and one just inside the screen is} -body {
    set cache [file join $run_folder pick3]
    set limit [expr {45 * (1.0 - 0.15)}]
    set table [bands screen 60]
    set outcome [::amiflatgm::verify::pick [list \
        [candidate screened symmetric_diffusors $table 1000.0 12 [expr {$limit * (1.0 - 1e-9)}]] \
        [candidate inside symmetric_diffusors $table 2000.0 12 [expr {$limit * (1.0 + 1e-9)}]]] 45 $cache $kit $jobs]
    puts "  tried [verdicts $outcome], runs [llength [runs screened]] and [llength [runs inside]]"
    list [verdicts $outcome] [llength [runs screened]] [llength [runs inside]] [file exists [file join $cache screened]]
} -result {{screened screened inside clears} 0 15 0}

test verify-order-1 {areas within half a square micron go by fewer units, and areas half a square micron apart by area, in either order} -body {
    set cache [file join $run_folder order]
    set table [bands order 60]
    set more [candidate more_units three_pairs $table 1000.0 20 60.0]
    set near [candidate near_fewer two_pairs $table 1000.49 12 60.0]
    set apart [candidate apart_fewer two_pairs $table 1000.5 12 60.0]
    set found {}
    foreach given [list [list $more $near] [list $near $more] [list $more $apart] [list $apart $more]] {
        lappend found [picked [::amiflatgm::verify::pick $given 45 $cache $kit $jobs]]
    }
    puts "  picks: $found"
    set found
} -result {near_fewer near_fewer more_units more_units}

# The cache

test verify-cache-1 {a cell measured once is taken from the cache by measure and by pick, and a changed comment is the same cell} -body {
    set cache [file join $run_folder cache1]
    set cell [candidate cached symmetric_diffusors [bands cached 55 ss_cold 48.5] 1549.5 12 47.0]
    set one [::amiflatgm::verify::measure $cell $cache $kit $jobs]
    set two [::amiflatgm::verify::measure $cell $cache $kit $jobs]
    set outcome [::amiflatgm::verify::pick [list $cell] 45 $cache $kit $jobs]
    set commented [dict replace $cell netlist [string map {"* stand-in cell cached" "* stand-in cell cached, comment changed"} \
        [dict get $cell netlist]]]
    set three [::amiflatgm::verify::measure $commented $cache $kit $jobs]
    puts "  runs [llength [runs cached]], cached [dict get $one cached] [dict get $two cached] [dict get $outcome pick measured cached] [dict get $three cached]"
    list [llength [runs cached]] [dict get $one cached] [dict get $two cached] [dict get $outcome pick measured cached] \
        [dict get $three cached] [expr {[dict get $three folder] eq [dict get $one folder]}] \
        [dict get $two worst corner] [expr {[dict get $two worst band_mv] == [dict get $one worst band_mv]}]
} -result {15 0 1 1 1 1 ss_cold 1}

test verify-cache-2 {a cell with one device line changed is run again} -body {
    set cache [file join $run_folder cache2]
    set table [bands changed 55]
    set cell [dict create name changed scheme symmetric_diffusors netlist [netlist changed $table 1] reference 1e-8 vcm vdd/2]
    set wider [dict replace $cell netlist [netlist changed $table 2]]
    set one [::amiflatgm::verify::measure $cell $cache $kit $jobs]
    set two [::amiflatgm::verify::measure $wider $cache $kit $jobs]
    set three [::amiflatgm::verify::measure $cell $cache $kit $jobs]
    puts "  runs [llength [runs changed]], cached [dict get $one cached] [dict get $two cached] [dict get $three cached]"
    list [llength [runs changed]] [dict get $one cached] [dict get $two cached] [dict get $three cached] \
        [expr {[dict get $two folder] ne [dict get $one folder]}]
} -result {30 0 0 1 1}

# Missing and garbled bench output

test verify-log-1 {a run log without a figure, with a figure twice, with a non-number, or empty fails the cell} -body {
    set cache [file join $run_folder log]
    set found {}
    foreach {fault pattern} {
        missing {*sf_hot_high: run log * prints no peak_pct}
        twice {*sf_hot_high: run log * prints gm0_ns twice*}
        garbled {*sf_hot_high: garbled run log *: line * has flat_mv "wide"}
        uneven {*sf_hot_high: run log * gives flat_mv 51*, not the worse of 50*}
        silent {*sf_hot_high: run log * prints no gm0_ns}
    } {
        set cell [candidate log_$fault symmetric_diffusors [bands log_$fault 50 sf_hot_high $fault] 1549.5 12 47.0]
        set status [catch {::amiflatgm::verify::measure $cell $cache $kit $jobs} message]
        set again [catch {::amiflatgm::verify::pick [list $cell] 45 $cache $kit $jobs}]
        lappend found $fault $status [string match "1 of 15 runs of log_$fault failed:\n$pattern" $message] $again \
            [llength [glob -nocomplain -directory $cache log_$fault-*/bands.tsv]]
        puts "  $fault: [lindex [split $message \n] end]"
    }
    set found
} -result {missing 1 1 1 0 twice 1 1 1 0 garbled 1 1 1 0 uneven 1 1 1 0 silent 1 1 1 0}

test verify-log-2 {a run log that is missing fails} -body {
    set status [catch {::amiflatgm::verify::read_log [file join $run_folder nowhere run.log]} message]
    puts "  $message"
    list $status [string match {run log * is missing} $message]
} -result {1 1}

test verify-tool-1 {with no ngspice on the path the cell fails} -body {
    set ::env(PATH) [file join $run_folder nowhere]
    unset -nocomplain ::auto_execs(ngspice)
    set cell [candidate no_tool symmetric_diffusors [bands no_tool 50] 1549.5 12 47.0]
    set status [catch {::amiflatgm::verify::measure $cell [file join $run_folder tool] $kit $jobs} message]
    puts "  $message"
    list $status $message
} -cleanup {
    set ::env(PATH) "$cases:$saved_path"
    unset -nocomplain ::auto_execs(ngspice)
} -result {1 {ngspice is not installed}}

# Lines of a band table with one value replaced
proc with_band {lines corner column value} {
    set columns [split [lindex $lines 1] \t]
    set at [lsearch -exact $columns $column]
    set row [lsearch -regexp $lines "^$corner\t"]
    lset lines $row [join [lreplace [split [lindex $lines $row] \t] $at $at $value] \t]
    return $lines
}

test verify-table-1 {a band table in the cache that is truncated, short of a corner, gives one twice or holds a non-number fails} -body {
    set cache [file join $run_folder table1]
    set cell [candidate table symmetric_diffusors [bands table 55 ss_cold 46.0] 1549.5 12 47.0]
    set folder [dict get [::amiflatgm::verify::measure $cell $cache $kit $jobs] folder]
    set path [file join $folder bands.tsv]
    set text [slurp $path]
    set lines [split [string trimright $text \n] \n]
    set variants [dict create \
        truncated [string range $text 0 [expr {[string length $text] / 2}]] \
        empty "" \
        short "[join [lsearch -all -inline -not -regexp $lines {^sf_cold_low\t}] \n]\n" \
        twice "[join [linsert $lines 3 [lindex $lines 3]] \n]\n" \
        word "[join [with_band $lines ss_cold band_mv wide] \n]\n" \
        bound "[join [with_band $lines ss_cold bound 2] \n]\n"]
    set found {}
    dict for {name variant} $variants {
        spit $path $variant
        set status [catch {::amiflatgm::verify::measure $cell $cache $kit $jobs} message]
        set picked [catch {::amiflatgm::verify::pick [list $cell] 45 $cache $kit $jobs}]
        lappend found $name $status $picked
        puts "  $name: $message"
    }
    spit $path $text
    set restored [::amiflatgm::verify::measure $cell $cache $kit $jobs]
    list {*}$found [dict get $restored cached] [llength [runs table]]
} -result {truncated 1 1 empty 1 1 short 1 1 twice 1 1 word 1 1 bound 1 1 1 15}

test verify-table-2 {a band table in the cache with NaN or Inf for a band fails} -body {
    set cache [file join $run_folder table2]
    set cell [candidate table_nan symmetric_diffusors [bands table_nan 55 ss_cold 44.0] 1549.5 12 47.0]
    set folder [dict get [::amiflatgm::verify::measure $cell $cache $kit $jobs] folder]
    set path [file join $folder bands.tsv]
    set lines [split [string trimright [slurp $path] \n] \n]
    set found {}
    foreach value {nan Inf} {
        spit $path "[join [with_band $lines ss_cold band_mv $value] \n]\n"
        set status [catch {::amiflatgm::verify::measure $cell $cache $kit $jobs} message]
        set outcome ""
        catch {::amiflatgm::verify::pick [list $cell] 45 $cache $kit $jobs} outcome
        puts "  $value: measure [expr {$status ? "fails: $message" : "passes, worst [dict get $message worst]"}]"
        lappend found $value $status [expr {[dict exists $outcome pick] && [picked $outcome] ne ""}]
    }
    set found
} -result {nan 1 0 Inf 1 0}

# Design review findings

test review-DR24-1 {between the old check's 5 mV targets, 46 mV does not pick the symmetric diffusors at 44.9 mV and 44 mV does} -body {
    set cache [file join $run_folder dr24]
    set given [list \
        [candidate dr24_three_pairs three_pairs dr24_three_pairs.bands 7020.6 48 72.3] \
        [candidate dr24_two_pairs two_pairs dr24_two_pairs.bands 2885.5 28 47.9] \
        [candidate dr24_symmetric_diffusors symmetric_diffusors dr24_symmetric_diffusors.bands 1549.5 12 46.8]]
    set found {}
    foreach target {46 44} {
        set outcome [::amiflatgm::verify::pick $given $target $cache $kit $jobs]
        puts "  +/-$target mV: pick [picked $outcome], tried [verdicts $outcome]"
        lappend found $target [picked $outcome] [verdicts $outcome]
    }
    lappend found [llength [runs dr24_symmetric_diffusors]] [llength [runs dr24_two_pairs]] [llength [runs dr24_three_pairs]]
} -result {46 dr24_three_pairs {dr24_symmetric_diffusors short dr24_two_pairs short dr24_three_pairs clears} 44 dr24_symmetric_diffusors {dr24_symmetric_diffusors clears} 15 15 15}

test review-DR27-1 {a cell whose claim clears but whose measured band does not is never picked, and one whose measured band clears is} -body {
    set cache [file join $run_folder dr27]
    set claimed [candidate dr27_claimed symmetric_diffusors [bands dr27_claimed 55 ss_cold 43.0] 1549.5 12 55.0]
    set measured [candidate dr27_measured two_pairs [bands dr27_measured 55 ss_cold 47.0] 2885.5 28 40.0]
    set alone [::amiflatgm::verify::pick [list $claimed] 45 $cache $kit $jobs]
    set both [::amiflatgm::verify::pick [list $measured $claimed] 45 $cache $kit $jobs]
    puts "  alone: pick \"[picked $alone]\"; both: pick [picked $both], tried [verdicts $both]"
    list [picked $alone] [verdicts $alone] [format %.1f [dict get $alone best measured worst band_mv]] \
        [picked $both] [verdicts $both] [format %.1f [dict get $both pick measured worst band_mv]]
} -result {{} {dr27_claimed short} 43.0 dr27_measured {dr27_claimed short dr27_measured clears} 47.0}

test review-DR28-1 {a cell short only at the crossing sf_cold_low is not picked, and every corner ran at its own process, temperature and supply} -body {
    set cache [file join $run_folder dr28]
    set cell [candidate dr28_crossing symmetric_diffusors dr28_crossing.bands 1549.5 12 50.0]
    set short [::amiflatgm::verify::pick [list $cell] 45 $cache $kit $jobs]
    set clears [::amiflatgm::verify::pick [list $cell] 43 $cache $kit $jobs]
    set expected [lmap {corner setting} $corners {
        lassign $setting process vdd temp
        list $corner $process $temp $vdd
    }]
    set ran [lsort [runs dr28_crossing]]
    puts "  +/-45 mV: [verdicts $short] at [dict get $short best measured worst corner]; +/-43 mV: [verdicts $clears]; [llength $ran] runs"
    list [picked $short] [dict get $short best measured worst corner] [picked $clears] \
        [llength $ran] [expr {$ran eq [lsort $expected]}]
} -result {{} sf_cold_low dr28_crossing 15 1}

# Band sizing on transistors

# A band candidate with a model peak and the peak rule's limit
proc band_candidate {name table area units claim {model_peak 1.0}} {
    set cell [candidate $name symmetric_diffusors $table $area $units $claim]
    dict set cell claim peak_pct $model_peak
    dict set cell claim peak_corner tt
    dict set cell label "$name band"
    dict set cell peak_limit 5.0
    return $cell
}

test sizing-band-verify-1 {a band cell whose measured peak passes 5 % at one corner is passed over though its band clears, and a larger one that keeps the rule is picked} -body {
    set cache [file join $run_folder band1]
    set small [band_candidate peaked_small [bands peaked_small 70 peak 2.0 peak_ss_hot 5.05] 1500.0 12 66.0]
    set large [band_candidate kept_large [bands kept_large 66 peak 4.95] 2000.0 16 66.0]
    set outcome [::amiflatgm::verify::pick [list $large $small] 60 $cache $kit $jobs]
    puts "  tried [verdicts $outcome], pick [picked $outcome]"
    list [picked $outcome] [verdicts $outcome] [dict get $outcome best name]
} -result {kept_large {peaked_small peaked kept_large clears} kept_large}

test sizing-band-verify-2 {a measured peak of 5.001 % breaks the rule and one of 4.999 % keeps it, whichever is smaller} -body {
    set cache [file join $run_folder band2]
    set over [bands edge_over 70 peak 5.001]
    set under [bands edge_under 70 peak 4.999]
    set first [::amiflatgm::verify::pick [list \
        [band_candidate edge_over $over 1500.0 12 66.0] [band_candidate edge_under $under 2000.0 16 66.0]] 60 $cache $kit $jobs]
    set second [::amiflatgm::verify::pick [list \
        [band_candidate edge_under $under 1500.0 12 66.0] [band_candidate edge_over $over 2000.0 16 66.0]] 60 $cache $kit $jobs]
    list [verdicts $first] [verdicts $second]
} -result {{edge_over peaked edge_under clears} {edge_under clears}}

test sizing-band-verify-3 {without a target the widest model band is measured first, a measured peak over the rule passes to the next, and the search stops after three} -body {
    set cache [file join $run_folder band3]
    set checks [dict create verify 1 folder $cache jobs $jobs]
    set given [list \
        [band_candidate wide_b [bands wide_b 60 peak 6.0] 1500.0 12 70.0] \
        [band_candidate wide_a [bands wide_a 62 peak 5.5] 1600.0 12 72.0] \
        [band_candidate wide_c [bands wide_c 58 peak 4.0] 1400.0 12 68.0] \
        [band_candidate wide_model_over [bands wide_model_over 90 peak 1.0] 1300.0 12 90.0 5.2]]
    set pick [::amiflatgm::band::choose $given "" $checks $kit band "the test cells"]
    set refused [catch {::amiflatgm::band::choose [lrange $given 0 1] "" [dict replace $checks folder ${cache}x] $kit band "the test cells"} message]
    set many [list {*}[lrange $given 0 1] \
        [band_candidate wide_d [bands wide_d 61 peak 7.0] 1500.0 12 69.0] \
        [band_candidate wide_e [bands wide_e 55 peak 1.0] 1500.0 12 60.0]]
    set stopped [catch {::amiflatgm::band::choose $many "" [dict replace $checks folder ${cache}y] $kit band "the test cells"} after]
    puts "  pick [dict get $pick name]; $message; $after"
    list [dict get $pick name] [llength [runs wide_model_over]] $refused $stopped [llength [runs wide_e]] \
        [string match "none of the 3 ratios of the test cells of greatest model band keeps*wide_a band 5.5 % at tt; wide_b band 6.0 % at tt; wide_d band 7.0 % at tt" $after]
} -result {wide_c 0 1 1 0 1}

close $::amiflatgm::fit::output
set ::amiflatgm::fit::output $saved_output
set ::env(PATH) $saved_path
unset -nocomplain ::env(VERIFY_STANDIN_COUNT) ::auto_execs(ngspice)
file delete -force $run_folder
cleanupTests
