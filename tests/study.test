# Scheme study tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm
package require amiflatgm::characterise

set cases [file join [pwd] tests cases study]
set table [file join doc schemes.tsv]

# Make a run folder under the system's temporary folder
close [file tempfile run_folder study]
file delete $run_folder
file mkdir $run_folder

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A curve of Ib idm(x) of a scheme over +/-span in steps, with the tail current from vdd
proc synthetic {scheme design ut kappa {span 0.25} {step 1e-4} {skew 0.0}} {
    set ib 20e-9
    set lines [list " v-sweep gm i(vout) i(vidd)"]
    set count [expr {int(round($span / $step))}]
    for {set k -$count} {$k <= $count} {incr k} {
        set v [expr {$k * $step}]
        set x [expr {$kappa * $v / $ut}]
        set gm [expr {$ib * $kappa / $ut * [::amiflatgm::schemes::gm $scheme $x $design] * (1.0 + $skew * $v)}]
        set iout [expr {$ib * [::amiflatgm::schemes::idm $scheme $x $design]}]
        lappend lines [format "%.8e %.8e %.8e %.8e" $v $gm $iout $ib]
    }
    return "[join $lines \n]\n"
}

proc curve {name text} {
    global run_folder
    set path [file join $run_folder $name curve.txt]
    spit $path $text
    ::amiflatgm::study::read_curve $path
}

# Readings against closed forms

test study-efficiency-1 {a tanh curve reads LR at 0.99 as 4 Ut/kappa acosh(1/sqrt(0.99)) and its efficiency as sqrt(1 - 0.99)} -body {
    set ut 0.0257
    set kappa 0.7
    set points [curve tanh [synthetic basic_pair {kappa 0.7} $ut $kappa]]
    set found [::amiflatgm::study::mmgr_range $points 0.99]
    set lr [expr {4.0 * $ut / $kappa * log(1.0 / sqrt(0.99) + sqrt(1.0 / 0.99 - 1.0))}]
    set efficiency [::amiflatgm::study::efficiency $points [expr {[dict get $found lr] / 2.0}]]
    list [format %.1f [expr {1e3 * [dict get $found lr]}]] [format %.1f [expr {1e3 * $lr}]] [dict get $found open] \
        [format %.3f $efficiency] [format %.3f [expr {sqrt(1.0 - 0.99)}]]
} -result {14.7 14.7 0 0.100 0.100}

test study-efficiency-2 {three pairs read their LR at 0.99 within a step of the closed form, and their efficiency within 1 %} -body {
    set design {kappa 0.7 m 7.87298 r 0.643804}
    set points [curve three [synthetic three_pairs $design 0.0257 0.7]]
    set found [::amiflatgm::study::mmgr_range $points 0.99]
    set closed [::amiflatgm::range::measure three_pairs [::amiflatgm::range::electrical mmgr 0.99] $design]
    set efficiency [::amiflatgm::study::efficiency $points [expr {[dict get $found lr] / 2.0}]]
    list [expr {abs([dict get $found lr] - [dict get $closed lr]) <= 2e-4}] \
        [expr {abs($efficiency - [dict get $closed efficiency]) / [dict get $closed efficiency] < 0.01}]
} -result {1 1}

test study-mmgr-1 {a curve that never falls under MMGR in the sweep is an open range at the sweep end} -body {
    set points [curve flat [synthetic basic_pair {kappa 0.7} 0.0257 0.7 0.004]]
    ::amiflatgm::study::mmgr_range $points 0.9
} -result {lr 0.008 open 1}

test study-mmgr-2 {the least and greatest are taken over both sides, so a skewed curve narrows the range} -body {
    set even [::amiflatgm::study::mmgr_range [curve even [synthetic basic_pair {kappa 0.7} 0.0257 0.7]] 0.9]
    set skewed [::amiflatgm::study::mmgr_range [curve skewed [synthetic basic_pair {kappa 0.7} 0.0257 0.7 0.25 1e-4 2.0]] 0.9]
    expr {[dict get $skewed lr] < [dict get $even lr]}
} -result 1

test study-mmgr-3 {a ratio just over MMGR holds, and one just under it ends the range halfway into its step, in either order} -body {
    set text " v-sweep gm i(vout) i(vidd)\n-2e-4 0.98999 -2 1\n-1e-4 1.0 -1 1\n0 1.0 0 1\n1e-4 0.99001 1 1\n2e-4 0.99001 2 1\n"
    set points [curve edge $text]
    lmap order [list $points [lreverse $points]] {
        set found [::amiflatgm::study::mmgr_range $order 0.99]
        list [format %.6f [dict get $found lr]] [dict get $found open]
    }
} -result {{0.000300 0} {0.000300 0}}

test study-gm0-1 {the plain pair's measured Gm0 at tt lies within 10 % of Ib kappa / (2 Ut) by hand} -body {
    set fits [::amiflatgm::fit::read_table benches/fit/fits.tsv]
    set row [::amiflatgm::fit::lookup $fits nfet_01v8 tt 27]
    set hand [expr {1e9 * 20e-9 * [dict get $row kappa] / (2.0 * [dict get $row ut_v])}]
    set measured ""
    foreach entry [::amiflatgm::study::read_table $table] {
        if {[dict get $entry scheme] eq "basic_pair" && [dict get $entry corner] eq "tt"} {
            set measured [dict get $entry gm0_ns]
            set closed [dict get $entry closed_gm0_ns]
        }
    }
    puts [format "  measured %.2f nS, hand %.2f nS" $measured $hand]
    list [expr {abs($measured - $hand) / $hand < 0.10}] [expr {abs($closed - $hand) < 0.01}]
} -result {1 1}

# The study's cells

test study-cells-1 {the study runs each scheme's own cell followed by its band cell where the scheme has a free ratio} -body {
    ::amiflatgm::study::cells
} -result {basic_pair diode_degeneration single_diffusor single_diffusor_band symmetric_diffusors symmetric_diffusors_band two_pairs two_pairs_band three_pairs three_pairs_band}

test study-cell-1 {each band cell reads its scheme, band sizing, drawn ratio and tail split from its parameter file} -body {
    lmap name {single_diffusor_band symmetric_diffusors_band two_pairs_band three_pairs_band two_pairs basic_pair} {
        set cell [::amiflatgm::study::cell $name]
        list [dict get $cell scheme] [dict get $cell sizing] [dict get $cell ratio]
    }
} -result {{single_diffusor band 2:10} {symmetric_diffusors band 2:6} {two_pairs band 9:2} {three_pairs band {12:1, tails 3:2}} {two_pairs flat 11:3} {basic_pair flat none}}

# A committed band cell's parameter file with one line changed, read by the study
proc band_case {case name pattern replacement} {
    global run_folder
    set channel [open [file join cells schemes $name $name.params]]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "case $case: no line of $name.params matches $pattern"
    }
    set folder [file join $run_folder cases_$case]
    spit [file join $folder $name $name.params] $text
    catch {::amiflatgm::study::cell $name $folder} message
    return [regsub {parameter file \S+/} $message {parameter file }]
}

test study-cell-2 {a band cell whose parameter file lacks an entry, or garbles one, fails} -body {
    set messages {}
    foreach {case name pattern replacement} {
        no_units two_pairs_band {^units .*$} {}
        swapped single_diffusor_band {^ratio .*$} {ratio 5}
        tails three_pairs_band {^tail_units .*$} {tail_units {sa 3 sb 3 sc 2x}}
        split three_pairs_band {^tail_units .*$} {tail_units {sa 3 sb 3 sc 3}}
        units symmetric_diffusors_band {^units .*$} {units {diffusor 2 input}}
        no_sizing two_pairs_band {^sizing .*$} {}
        scheme two_pairs_band {^scheme .*$} {scheme three_pairs}
        verified symmetric_diffusors_band {^verified_band .*$} {verified_band {band_mv 62.1x corner sf_cold_low corners 15 guard_pct 2 peak_pct 2.6 peak_corner ff_cold}}
        no_claim single_diffusor_band {^model_band .*$} {}
        brace single_diffusor_band {^peaks_pct .*$} "peaks_pct \{tt 1.6"
    } {
        puts "  $case: [set message [band_case $case $name $pattern $replacement]]"
        lappend messages $message
    }
    set messages
} -result {{parameter file two_pairs_band.params gives no units} {parameter file single_diffusor_band.params gives the ratio as "5", not the 2:10 of its units} {parameter file three_pairs_band.params gives tail units sc as "2x", not a whole number of units} {parameter file three_pairs_band.params gives the tails as 3:3:3 and r as "0.666667", which disagree} {parameter file symmetric_diffusors_band.params gives the units as "diffusor 2 input", not diffusor and input} {parameter file two_pairs_band.params names the cell two_pairs_band of two_pairs under flat sizing, not two_pairs_band} {parameter file two_pairs_band.params names the cell two_pairs_band of three_pairs under band sizing, not two_pairs_band} {parameter file symmetric_diffusors_band.params gives verified_band band_mv as "62.1x"} {parameter file single_diffusor_band.params gives no model_band} {parameter file single_diffusor_band.params is not a Tcl dict}}

# Band readings

# A dc run folder with a log of the dc bench and a curve
proc dc_folder {name lower upper {open_lower 0} {open_upper 0}} {
    global run_folder
    set dir [file join $run_folder $name]
    set flat [expr {min($lower, $upper)}]
    spit [file join $dir run.log] "gm0_ns = 180.0\nflat_mv = $flat\nlower_mv = $lower\nupper_mv = $upper\nopen_lower = $open_lower\nopen_upper = $open_upper\npeak_pct = 0.1\n"
    spit [file join $dir curve.txt] [synthetic basic_pair {kappa 0.7} 0.0257 0.7]
    return $dir
}

test study-band-1 {the band range is the narrower side, on either hand} -body {
    list [dict get [::amiflatgm::study::read_dc [dc_folder left 30.0 34.0]] band_mv] \
        [dict get [::amiflatgm::study::read_dc [dc_folder right 34.0 30.0]] band_mv]
} -result {30.0 30.0}

test study-band-2 {a band whose narrower side reaches the sweep end is a lower bound, and is never scored} -body {
    set figures [::amiflatgm::study::read_dc [dc_folder open 250.0 260.0 1 0]]
    set fits [::amiflatgm::fit::read_table benches/fit/fits.tsv]
    set points [::amiflatgm::point::read_table benches/fit/point.tsv]
    set parameters [dict create basic_pair [::amiflatgm::views::read_parameters cells/schemes/basic_pair/basic_pair.params]]
    set record [lindex [::amiflatgm::study::score [dict create {basic_pair tt} $figures] {} $fits $points $parameters] 0]
    list [dict get $figures band_bound] [dict get $record errors tool band_mv] [expr {[dict get $record errors tool gm0_ns] ne ""}]
} -result {1 {} 1}

test study-tail-1 {the corrected model's Gm0 error at the measured tail current is its Gm0 scaled by the current over Ib, by hand} -body {
    set figures [dict create gm0_ns 180.0 band_mv 30.0 band_bound 0 lower_mv 30.0 upper_mv 31.0 \
        lr_0.9 60.0 lr_0.9_open 0 lr_0.99 20.0 lr_0.99_open 0 efficiency_pct 9.0 tail_na 19.0]
    set fits [::amiflatgm::fit::read_table benches/fit/fits.tsv]
    set points [::amiflatgm::point::read_table benches/fit/point.tsv]
    set parameters [dict create basic_pair [::amiflatgm::views::read_parameters cells/schemes/basic_pair/basic_pair.params]]
    set record [lindex [::amiflatgm::study::score [dict create {basic_pair tt} $figures] {} $fits $points $parameters] 0]
    set corrected [dict get $record predicted corrected gm0_ns]
    list [format %.4f [dict get $record errors corrected gm0_at_tail]] [format %.4f [expr {100.0 * ($corrected * 19.0 / 20.0 - 180.0) / 180.0}]]
} -match regexp -result {^(\S+) \1$}

# By hand at ss, -20 C and 1.62 V: the plain pair's G(x) = sech^2(x / 2) / 2
# in units of Ib kappa / Ut, taken at the centre's x = 1.1665 mV kappa / Ut,
# with the tails at 0.96693 of Ib, and the corrected model's at 1.8 V
# without either.
test study-tail-2 {the tool's Gm0 of the plain pair at ss_cold takes the tails' current and the centre, by hand} -body {
    set figures [dict create gm0_ns 270.0 band_mv 22.0 band_bound 0 lower_mv 22.0 upper_mv 23.0 \
        lr_0.9 45.0 lr_0.9_open 0 lr_0.99 12.0 lr_0.99_open 0 efficiency_pct 9.0 tail_na 19.3]
    set fits [::amiflatgm::fit::read_table benches/fit/fits.tsv]
    set points [::amiflatgm::point::read_table benches/fit/point.tsv]
    set parameters [dict create basic_pair [::amiflatgm::views::read_parameters cells/schemes/basic_pair/basic_pair.params]]
    set record [lindex [::amiflatgm::study::score [dict create {basic_pair ss_cold} $figures] {} $fits $points $parameters] 0]
    set x [expr {1.1665e-3 * 0.64835 / 0.021815}]
    set hand [expr {1e9 * 20e-9 * 0.96693 * 0.64835 / 0.021815 / (2.0 * cosh($x / 2.0) ** 2)}]
    set before [expr {1e9 * 20e-9 * 0.65319 / 0.021815 / 2.0}]
    list [format %.3f $hand] [format %.3f [dict get $record predicted tool gm0_ns]] \
        [format %.3f $before] [format %.3f [dict get $record predicted corrected gm0_ns]] \
        [format %.3f [dict get $record predicted tool tail_na]]
} -match regexp -result {^(\S+) \1 (\S+) \2 19.339$}

# By hand at tt from the fit's kappa and Ut, in units of Ib kappa / Ut: the
# single diffusor's G(0) = m / (1 + 2m) at its diffusor to input m = 2/10,
# and three pairs' G(0) = (2 sech^2(ln m / 2) + r) / (2 (2 + r)) at m = 12,
# where sech^2(ln m / 2) = 4m / (1 + m)^2, with r = 2/3 from tails 3:2.
# The ratio read as input to diffusor (m = 5) would give 3.2 times as much,
# and the tails read as 2:3 some 28 % more.
test study-hand-1 {the closed form's Gm0 of a band cell at tt takes its own ratio and tail split, and it has no paper's figures, by hand} -body {
    set fits [::amiflatgm::fit::read_table benches/fit/fits.tsv]
    set points [::amiflatgm::point::read_table benches/fit/point.tsv]
    set fit [::amiflatgm::fit::lookup $fits nfet_01v8 tt 27]
    set unit [expr {1e9 * 20e-9 * [dict get $fit kappa] / [dict get $fit ut_v]}]
    set figures [dict create gm0_ns 80.0 band_mv 60.0 band_bound 0 lower_mv 60.0 upper_mv 61.0 peak_pct 1.5 \
        lr_0.9 120.0 lr_0.9_open 0 lr_0.99 40.0 lr_0.99_open 0 efficiency_pct 20.0 tail_na 20.0]
    set found {}
    foreach name {single_diffusor_band three_pairs_band} hand [list [expr {$unit * 0.2 / 1.4}] \
            [expr {$unit * (2.0 * 48.0 / 169.0 + 2.0 / 3.0) / (2.0 * (2.0 + 2.0 / 3.0))}]] {
        set parameters [dict create $name [dict get [::amiflatgm::study::cell $name] parameters]]
        set record [lindex [::amiflatgm::study::score [dict create [list $name tt] $figures] {} $fits $points $parameters] 0]
        puts [format "  %s: closed form %.3f nS, hand %.3f nS" $name [dict get $record predicted closed gm0_ns] $hand]
        lappend found [format %.3f $hand] [format %.3f [dict get $record predicted closed gm0_ns]] \
            [dict exists $record predicted paper] [dict get $record errors paper lr_0.99] [dict get $record sizing] [dict get $record ratio]
    }
    set found
} -match regexp -result {^(\S+) \1 0 \{\} band 2:10 (\S+) \2 0 \{\} band \{12:1, tails 3:2\}$}

# Worst picks

proc record {scheme corner band error} {
    dict create scheme $scheme corner $corner measured [dict create band_mv $band] errors [dict create tool [dict create band_mv $error]]
}

test study-worst-1 {the corner of least band range is picked in either order, and a tie goes to the first} -body {
    set a [record two_pairs tt 50.0 1.0]
    set b [record two_pairs ss_cold 46.0 -3.0]
    set c [record two_pairs ff_cold 46.0 2.0]
    list [dict get [::amiflatgm::study::worst [list $a $b] two_pairs] corner] \
        [dict get [::amiflatgm::study::worst [list $b $a] two_pairs] corner] \
        [dict get [::amiflatgm::study::worst [list $b $c] two_pairs] corner]
} -result {ss_cold ss_cold ss_cold}

test study-worst-2 {the greatest error in magnitude is picked in either order, an unscored one skipped} -body {
    set a [record two_pairs tt 50.0 4.0]
    set b [record two_pairs ss_cold 46.0 -6.0]
    set c [record two_pairs ff_cold 46.0 ""]
    list [lindex [::amiflatgm::study::worst_error [list $a $b $c] tool band_mv] 0] \
        [lindex [::amiflatgm::study::worst_error [list $c $b $a] tool band_mv] 0] \
        [::amiflatgm::study::worst_error [list $c] tool band_mv]
} -result {-6.0 -6.0 {}}

test study-worst-3 {a scheme with no record fails} -body {
    ::amiflatgm::study::worst [list [record two_pairs tt 50.0 1.0]] three_pairs
} -returnCodes error -result {no record of three_pairs}

# The goal's limit

proc goal_rows {error} {
    set rows {}
    foreach corner [dict keys $::amiflatgm::sweep::corners] {
        set row [dict create scheme two_pairs corner $corner]
        foreach name {gm0_ns band_mv lr_0.9 lr_0.99} {
            dict set row tool_error_$name 0.0
        }
        foreach flag {band_bound lr_0.9_open lr_0.99_open} {
            dict set row $flag 0
        }
        lappend rows $row
    }
    lset rows 1 [dict replace [lindex $rows 1] tool_error_band_mv $error]
    return $rows
}

test study-goal-1 {an error just inside 5 % meets the goal and one just past it misses, above and below} -body {
    lmap error {4.99 -4.99 5.01 -5.01} {
        llength [::amiflatgm::study::goal [goal_rows $error] two_pairs 5]
    }
} -result {0 0 1 1}

test study-goal-2 {a scheme short of a corner fails, and an error left out for a lower bound judges nothing} -body {
    set rows [goal_rows ""]
    lset rows 1 [dict replace [lindex $rows 1] band_bound 1]
    list [::amiflatgm::study::goal $rows two_pairs 5] \
        [catch {::amiflatgm::study::goal [lrange $rows 0 3] two_pairs 5} message] $message
} -result {{} 1 {the study table has no row of two_pairs at ff_hot}}

test study-goal-3 {an error left out for a figure that was no lower bound fails, the range's and Gm0's alike} -body {
    set rows [goal_rows ""]
    set gm0 [goal_rows 0.0]
    lset gm0 2 [dict replace [lindex $gm0 2] tool_error_gm0_ns ""]
    lmap case [list $rows $gm0] {
        catch {::amiflatgm::study::goal $case two_pairs 5} message
        set message
    }
} -result {{the study table gives no error of band_mv for two_pairs at ss_cold, and that figure is no lower bound} {the study table gives no error of gm0_ns for two_pairs at ss_hot, and that figure is no lower bound}}

# Missing and garbled inputs

test study-read-1 {a run folder without its curve fails} -body {
    set dir [dc_folder no_curve 30.0 34.0]
    file delete [file join $dir curve.txt]
    ::amiflatgm::study::read_dc $dir
} -returnCodes error -match glob -result {curve */no_curve/curve.txt is missing}

test study-read-2 {a garbled curve line fails} -body {
    set dir [dc_folder garbled_curve 30.0 34.0]
    spit [file join $dir curve.txt] " v-sweep gm i(vout) i(vidd)\n0 1e-7 0 2e-8\n1e-4 1.0x-7 1e-12 2e-8\n2e-4 1e-7 2e-12 2e-8\n"
    ::amiflatgm::study::read_dc $dir
} -returnCodes error -match glob -result {garbled curve */garbled_curve/curve.txt: line 3 reads "1e-4 1.0x-7 1e-12 2e-8"}

test study-read-3 {a run folder without its log, or whose log lacks a figure, fails} -body {
    set dir [dc_folder no_log 30.0 34.0]
    file delete [file join $dir run.log]
    set first [catch {::amiflatgm::study::read_dc $dir} message]
    spit [file join $dir run.log] "gm0_ns = 180.0\n"
    set second [catch {::amiflatgm::study::read_dc $dir} other]
    list $first [string match "run log * is missing" $message] $second [string match "run log * prints no flat_mv" $other]
} -result {1 1 1 1}

# An offset run folder with samples
proc offset_folder {name values} {
    global run_folder
    set dir [file join $run_folder $name]
    set k 0
    foreach value $values {
        incr k
        spit [file join $dir tt_sample_$k run.log] "Circuit: offset\nvos_mv = $value\n"
    }
    return $dir
}

test study-offset-1 {the offset is the mean and the sample sigma of the 40 samples, by hand} -body {
    set values {}
    for {set k 0} {$k < 40} {incr k} {
        lappend values [expr {$k % 2 ? 1.0 : -3.0}]
    }
    set found [::amiflatgm::study::read_offset [offset_folder even $values]]
    list [format %.4f [dict get $found mean_mv]] [format %.4f [dict get $found sigma_mv]] [format %.4f [expr {sqrt(40 * 4.0 / 39)}]]
} -result {-1.0000 2.0255 2.0255}

test study-offset-2 {a missing sample and a garbled one fail} -body {
    set values [lrepeat 39 1.0]
    set first [catch {::amiflatgm::study::read_offset [offset_folder short $values]} message]
    set dir [offset_folder garbled [concat $values 1.0]]
    spit [file join $dir tt_sample_7 run.log] "vos_mv = 1.0.0\n"
    set second [catch {::amiflatgm::study::read_offset $dir} other]
    list $first [string match "*tt_sample_40/run.log is missing" $message] $second [string match "deck log * gives vos_mv \"1.0.0\"" $other]
} -result {1 1 1 1}

test study-deck-1 {a dc bench without the lines to replace fails} -body {
    ::amiflatgm::study::body "Vvdd vdd GND {vdd}\n.control\n.endc" basic_pair {reference 1e-08 vcm vdd/2}
} -returnCodes error -result {the dc bench has 0 lines that start "Ibias vdd nbias ", not one}

test study-deck-2 {the dc bench takes the cell, its reference and its raised common mode, and writes the curve} -body {
    set text [::amiflatgm::verify::bench_body benches/ratio_sweep/dcspan.spice]
    set body [::amiflatgm::study::body $text diode_degeneration [::amiflatgm::study::cell diode_degeneration]]
    list [regexp -line {^Ibias vdd nbias 1e-08$} $body] [regexp -line {^xdut vdd_cell GND inp inn out nbias diode_degeneration$} $body] \
        [regexp -line {^Vcm cm GND 1.28$} $body] [regexp -line {^wrdata curve.txt gm i\(vout\) tails$} $body] \
        [regexp -line {^save all @m.xdut.xm5.msky130_fd_pr__nfet_01v8\[id\]$} $body]
} -result {1 1 1 1 1}

test study-deck-3 {a band cell's dc bench and follower name its own subcircuit, reference and tails, and the single diffusor's gate} -body {
    set text [::amiflatgm::verify::bench_body benches/ratio_sweep/dcspan.spice]
    set found {}
    foreach name {single_diffusor_band three_pairs_band} {
        set cell [::amiflatgm::study::cell $name]
        set lines [concat [split [::amiflatgm::study::body $text $name $cell] \n] [split [::amiflatgm::study::offset_deck $name $cell] \n]]
        lappend found [lsearch -all -inline -regexp $lines {^(Ibias |xdut |save all )}]
    }
    set found
} -result {{{Ibias vdd nbias 1e-08} {xdut vdd_cell GND inp inn out nbias cm single_diffusor_band} {save all @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id]} {Ibias vdd nbias 1e-08} {xdut vdd_cell GND inp out out nbias inp single_diffusor_band}} {{Ibias vdd nbias 2.5e-09} {xdut vdd_cell GND inp inn out nbias three_pairs_band} {save all @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm11.msky130_fd_pr__nfet_01v8[id]} {Ibias vdd nbias 2.5e-09} {xdut vdd_cell GND inp out out nbias three_pairs_band}}}

test study-table-1 {a missing study table, a garbled one, one without rows and one of other columns fail} -body {
    set header [join [::amiflatgm::study::columns] \t]
    set fields [lrepeat [expr {[llength [::amiflatgm::study::columns]] - 3}] 1.0]
    spit [file join $run_folder bad.tsv] "# generated by test\n$header\ntwo_pairs\ttt\t1x\t[join $fields \t]\n"
    spit [file join $run_folder empty.tsv] "# generated by test\n$header\n"
    spit [file join $run_folder columns.tsv] "# generated by test\nscheme\tcorner\tgm0_ns\ntwo_pairs\ttt\t1.0\n"
    lmap name {absent bad empty columns} {
        catch {::amiflatgm::study::read_table [file join $run_folder $name.tsv]} message
        set message
    }
} -match glob -result {{study table */absent.tsv is missing} {garbled study table */bad.tsv: line 3 has gm0_ns "1x"} {study table */empty.tsv holds no row} {study table */columns.tsv has the wrong columns}}

# Band cells in the committed study

test study-row-1 {a band cell's rows give every corner, its band sizing and ratio, the tool's figures, its offset at tt and no paper's figure} -body {
    set rows [::amiflatgm::study::read_table $table]
    set own [lmap row $rows {expr {[dict get $row scheme] eq "two_pairs_band" ? $row : [continue]}}]
    set found [list [lmap row $own {dict get $row corner}]]
    foreach row $own {
        set paper [lmap name [dict keys $row paper_*] {expr {[dict get $row $name] eq "" ? [continue] : $name}}]
        set tool [expr {[dict get $row tool_gm0_ns] > 0 && [dict get $row tool_band_mv] > 0 && [dict get $row gm0_ns] > 0}]
        lappend found [list [dict get $row sizing] [dict get $row ratio] $paper $tool [expr {[dict get $row offset_sigma_mv] ne ""}]]
    }
    set flat [lsearch -inline -regexp $rows {^scheme two_pairs corner tt }]
    lappend found [expr {[dict get $flat paper_lr_0.99] ne ""}]
} -result {{tt ss_cold ss_hot ff_cold ff_hot} {band 9:2 {} 1 1} {band 9:2 {} 1 0} {band 9:2 {} 1 0} {band 9:2 {} 1 0} {band 9:2 {} 1 0} 1}

test study-table-2 {a band cell's row that gives a paper's figure, and a row of unknown sizing, fail} -body {
    set lines [split [string trimright [::tcltest::viewFile $table] \n] \n]
    set header [split [lindex $lines 1] \t]
    set at [lsearch -regexp $lines "^three_pairs_band\ttt\t"]
    set fields [split [lindex $lines $at] \t]
    set paper [lreplace $fields [lsearch -exact $header paper_lr_0.99] [lsearch -exact $header paper_lr_0.99] 98.1100]
    set sizing [lreplace $fields [lsearch -exact $header sizing] [lsearch -exact $header sizing] wide]
    lmap {name row} [list paper $paper sizing $sizing] {
        spit [file join $run_folder $name.tsv] [join [lreplace $lines $at $at [join $row \t]] \n]\n
        catch {::amiflatgm::study::read_table [file join $run_folder $name.tsv]} message
        regsub {table \S+/} $message {table }
    }
} -match regexp -result {^\{garbled study table paper.tsv: line \d+ gives the band cell three_pairs_band a figure in paper_lr_0.99\} \{garbled study table sizing.tsv: line \d+ has sizing "wide"\}$}

# The verification that wrote each band cell ran the same dc bench on the
# same netlist, so the study's peak at each corner must match the recorded
# one to its 0.1 % rounding. The single diffusor's worst verified corner is
# one of the study's, so its band there must match to the 0.1 mV step.
test study-second-1 {the band cells' peaks and a verified band match their own verification on transistors, a second simulation} -body {
    set rows [::amiflatgm::study::read_table $table]
    set checked 0
    set misses {}
    foreach name {single_diffusor_band symmetric_diffusors_band two_pairs_band three_pairs_band} {
        set parameters [dict get [::amiflatgm::study::cell $name] parameters]
        foreach row $rows {
            if {[dict get $row scheme] ne $name} {
                continue
            }
            set corner [dict get $row corner]
            set peak [dict get $parameters peaks_pct $corner]
            incr checked
            if {abs([dict get $row peak_pct] - $peak) > 0.051} {
                lappend misses [format "%s at %s: peak %.2f %%, verified %s %%" $name $corner [dict get $row peak_pct] $peak]
            }
        }
    }
    set verified [dict get [::amiflatgm::study::cell single_diffusor_band] parameters verified_band]
    set row [lsearch -inline -regexp $rows "^scheme single_diffusor_band corner [dict get $verified corner] "]
    puts [format "  single_diffusor_band at %s: band %.2f mV, verified %s mV" [dict get $verified corner] [dict get $row band_mv] [dict get $verified band_mv]]
    list $checked $misses [expr {abs([dict get $row band_mv] - [dict get $verified band_mv]) <= 0.051}]
} -result {20 {} 1}

# The tool within 5 % of every scheme cell at every corner, from the committed study

foreach scheme [::amiflatgm::study::cells] {
    test scheme_model_$scheme "the tool lies within 5 % of the $scheme cell in Gm0, band range and both LRs at every corner" -body {
        set misses [::amiflatgm::study::goal [::amiflatgm::study::read_table $table] $scheme 5]
        foreach miss $misses {
            puts "  $miss"
        }
        llength $misses
    } -result 0
}

file delete -force $run_folder
cleanupTests
