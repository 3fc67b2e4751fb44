# Bench deck tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm

set cases [file join tests cases benches]
set decks [file join benches symdiff_ota]
set cell_netlist [file join cells symdiff_ota symdiff_ota.spice]

# Make a run folder under the system's temporary folder
close [file tempfile run_folder benches]
file delete $run_folder
file mkdir $run_folder

# Give ngspice the start-up settings that signoff uses, on one thread
set channel [open [file join $run_folder .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $channel
set env(SPICE_USERINIT_DIR) $run_folder
set env(OMP_NUM_THREADS) 1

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

# Run a committed bench deck with the given cell netlist
proc run_bench {bench cell} {
    global decks
    run_deck [file join $decks $bench.spice] $cell
}

# Collect the figures that a run printed as name = value
proc figures {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(idd_na|gm0_ns|flat_mv|vos_sys_mv|vos_mv|av_db|gout_ns)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

# Take one figure, which must be printed exactly once and be a number
proc figure {log name} {
    set found [figures $log]
    if {![dict exists $found $name]} {
        error "the run printed no $name"
    }
    set values [dict get $found $name]
    if {[llength $values] != 1} {
        error "the run printed $name [llength $values] times: $values"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value]} {
        error "$name is not a number: '$value'"
    }
    return $value
}

# Tell whether a run got through its analyses without an error
proc ran {log analyses} {
    set rows [regexp -all -line {^No\. of Data Rows : } $log]
    expr {$rows == $analyses && ![regexp -line {^Error} $log]}
}

# Tell whether a failing run failed for the given reason and printed no figure
proc failed_on {log reason} {
    expr {[string match "*$reason*" $log] && [dict size [figures $log]] == 0}
}

# Run the netlisting script, and return its exit code and whether it wrote a deck
proc netlist {schematic {path_first ""}} {
    global run_folder env
    set deck [file join $run_folder [file rootname [file tail $schematic]].spice]
    file delete $deck
    set saved $env(PATH)
    if {$path_first ne ""} {
        set env(PATH) [file normalize $path_first]:$env(PATH)
    }
    set code [catch {exec bash benches/netlist.sh $schematic $deck 2>@1} output]
    set env(PATH) $saved
    puts "  [string map {\n "\n  "} $output]"
    list [expr {$code ? [lindex $::errorCode 2] : 0}] [file exists $deck]
}

# Tell whether a value is within a fraction of its target
proc near {value target fraction} {
    expr {abs($value - $target) <= $fraction * abs($target)}
}

# Committed decks

foreach bench {op dc offset gain} {
    test bench-$bench-deck-1 "the committed $bench deck holds no machine path or model line" -body {
        set text [slurp [file join $decks $bench.spice]]
        list [regexp {/(work|opt|tmp|root|home)/} $text] \
            [regexp -nocase -line {^\s*\.(lib|include|inc)\s} $text] \
            [regexp {\{vdd} $text] [string match "* generated by xschem from *" [lindex [split $text \n] 0]]
    } -result {0 0 1 1}
}

test bench-dc-deck-2 {the dc deck feeds the bias from ib} -body {
    regexp -line {^Ibias\s+vdd\s+nbias\s+\{ib/2\}$} [slurp [file join $decks dc.spice]]
} -result 1

test bench-offset-deck-2 {the offset deck feeds the output back to inn} -body {
    regexp -line {^xdut vdd_cell GND inp out out nbias symdiff_ota$} [slurp [file join $decks offset.spice]]
} -result 1

test bench-gain-deck-2 {the gain deck holds the loop by an inductor and grounds inn by a capacitor} -body {
    set text [slurp [file join $decks gain.spice]]
    list [regexp -line {^xdut vdd_cell GND inp fb out nbias symdiff_ota$} $text] \
        [regexp -line {^Lfb out fb 1e12 m=1$} $text] [regexp -line {^Cac fb GND 1 m=1$} $text] \
        [regexp -line {^Vinp inp GND \{vdd/2\} ac 1$} $text]
} -result {1 1 1 1}

foreach bench {op dc offset gain} {
    test bench-$bench-netlist-1 "netlisting $bench.sch gives the committed deck" -body {
        netlist [file join $decks $bench.sch]
        string equal [slurp [file join $run_folder $bench.spice]] [slurp [file join $decks $bench.spice]]
    } -result 1
}

# Netlisting failures

test bench-op-netlist-2 {a symbol that is not on the path fails} -body {
    netlist [file join $cases missing_symbol.sch]
} -result {1 0}

test bench-op-netlist-3 {a garbled schematic fails} -body {
    netlist [file join $cases garbled.sch]
} -result {1 0}

test bench-op-netlist-4 {a schematic with no instance fails} -body {
    netlist [file join $cases empty.sch]
} -result {1 0}

test bench-op-netlist-5 {a models line with the kit's path fails} -body {
    netlist [file join $cases models_block.sch]
} -result {1 0}

test bench-op-netlist-6 {a missing schematic fails} -body {
    netlist [file join $cases no_such_bench.sch]
} -result {1 0}

test bench-op-netlist-7 {xschem that writes no netlist fails} -body {
    netlist [file join $decks op.sch] [file join $cases silent_xschem]
} -result {1 0}

test bench-op-netlist-8 {xschem that exits 1 fails} -body {
    netlist [file join $decks op.sch] [file join $cases failing_xschem]
} -result {1 0}

# Flat range against stand-ins of known Gm

test bench-dc-edges-1 {the worse side wins when the positive side is shorter} -body {
    figure [run_bench dc [file join $cases dc_edges_30_50.spice]] flat_mv
} -result 30

test bench-dc-edges-2 {the worse side wins when the negative side is shorter} -body {
    figure [run_bench dc [file join $cases dc_edges_50_30.spice]] flat_mv
} -result 30

test bench-dc-limit-1 {a point 9.99 % off is still inside} -body {
    figure [run_bench dc [file join $cases dc_inside_40.spice]] flat_mv
} -result 40

test bench-dc-limit-2 {a point 10.01 % off is outside} -body {
    figure [run_bench dc [file join $cases dc_past_40.spice]] flat_mv
} -result 39.5

test bench-dc-pair-1 {a plain pair keeps its Gm up to the hand value} -body {
    set log [run_bench dc [file join $cases dc_plain_pair.spice]]

    # sech^2(x/2) = 0.9 at x = 2 acosh(1/sqrt(0.9)), x = kappa VDM / Ut
    set kappa 0.7
    set ut 0.025865
    set cosh_edge [expr {1 / sqrt(0.9)}]
    set half_x [expr {log($cosh_edge + sqrt($cosh_edge ** 2 - 1))}]
    set edge_mv [expr {1e3 * 2 * $half_x * $ut / $kappa}]
    set flat [figure $log flat_mv]
    puts "  hand value $edge_mv mV, deck $flat mV"
    expr {$flat <= $edge_mv && $edge_mv - $flat < 0.5}
} -result 1

test bench-dc-pair-2 {a plain pair gives its zero-input Gm} -body {
    set log [run_bench dc [file join $cases dc_plain_pair.spice]]
    set gm0 [expr {20e-9 * 0.7 / (2 * 0.025865) * 1e9}]
    near [figure $log gm0_ns] $gm0 0.001
} -result 1

test bench-dc-linear-1 {a Gm that never leaves the band gives the sweep end} -body {
    set log [run_bench dc [file join $cases dc_linear.spice]]
    list [figure $log flat_mv] [near [figure $log gm0_ns] 177 0.0001]
} -result {100 1}

test bench-dc-sign-1 {swapped inputs give a negative Gm and no range} -body {
    set log [run_bench dc [file join $cases dc_inverted.spice]]
    list [near [figure $log gm0_ns] -177 0.0001] [dict exists [figures $log] flat_mv]
} -result {1 0}

test bench-dc-fail-1 {a singular circuit prints no figure} -body {
    failed_on [run_bench dc [file join $cases singular.spice]] "singular matrix"
} -result 1

test bench-dc-fail-2 {a missing cell prints no figure} -body {
    failed_on [run_bench dc [file join $cases missing_cell.spice]] "unknown subckt"
} -result 1

test bench-dc-fail-3 {a figure printed without a value is refused} -body {
    figure "gm0_ns = 177.0\nflat_mv = \n" flat_mv
} -returnCodes error -result {flat_mv is not a number: ''}

# Systematic offset against stand-ins of known zero crossing

test bench-dc-vos-1 {a crossing 3 mV above zero input comes out positive} -body {
    near [figure [run_bench dc [file join $cases dc_vos_plus_3.spice]] vos_sys_mv] 3 1e-6
} -result 1

test bench-dc-vos-2 {a crossing 3 mV below zero input comes out negative} -body {
    near [figure [run_bench dc [file join $cases dc_vos_minus_3.spice]] vos_sys_mv] -3 1e-6
} -result 1

test bench-dc-vos-3 {a crossing between two points of the sweep is interpolated} -body {
    near [figure [run_bench dc [file join $cases dc_vos_between.spice]] vos_sys_mv] 0.2 1e-6
} -result 1

test bench-dc-vos-4 {of two crossings the one nearer zero wins, on either side} -body {
    list [near [figure [run_bench dc [file join $cases dc_vos_near_plus.spice]] vos_sys_mv] 10 1e-6] \
        [near [figure [run_bench dc [file join $cases dc_vos_near_minus.spice]] vos_sys_mv] -10 1e-6]
} -result {1 1}

test bench-dc-vos-5 {a crossing just inside the sweep's end is found, one just past it prints no offset} -body {
    set past [run_bench dc [file join $cases dc_vos_past_end.spice]]
    list [near [figure [run_bench dc [file join $cases dc_vos_inside_end.spice]] vos_sys_mv] 99.75 1e-6] \
        [dict exists [figures $past] vos_sys_mv] [near [figure $past gm0_ns] 177 0.0001]
} -result {1 0 1}

test bench-dc-vos-6 {swapped inputs still cross at zero input} -body {
    expr {abs([figure [run_bench dc [file join $cases dc_inverted.spice]] vos_sys_mv]) < 1e-6}
} -result 1

# Supply current against stand-ins of known current

test bench-op-resistor-1 {the supply current of a 90 Mohm load is 20 nA} -body {
    set idd [figure [run_bench op [file join $cases op_resistor.spice]] idd_na]
    puts "  idd_na = $idd"
    list [expr {$idd > 0}] [near $idd [expr {1.8 / 90e6 * 1e9}] 0.01]
} -result {1 1}

test bench-op-sign-1 {current pushed back into vdd comes out negative} -body {
    near [figure [run_bench op [file join $cases op_reverse.spice]] idd_na] -5 0.01
} -result 1

test bench-op-fail-1 {a singular circuit prints no figure} -body {
    failed_on [run_bench op [file join $cases singular.spice]] "singular matrix"
} -result 1

test bench-op-fail-2 {a missing cell prints no figure} -body {
    failed_on [run_bench op [file join $cases missing_cell.spice]] "unknown subckt"
} -result 1

# Offset against stand-ins of known offset and loop

test bench-offset-sign-1 {an offset that raises the output comes out positive} -body {
    near [figure [run_bench offset [file join $cases offset_plus_3.spice]] vos_mv] 3 0.001
} -result 1

test bench-offset-sign-2 {an offset that lowers the output comes out negative} -body {
    near [figure [run_bench offset [file join $cases offset_minus_3.spice]] vos_mv] -3 0.001
} -result 1

test bench-offset-loop-1 {a follower with swapped inputs, which would latch, prints no offset} -body {
    set log [run_bench offset [file join $cases offset_inverted.spice]]
    list [ran $log 2] [dict exists [figures $log] vos_mv]
} -result {1 0}

test bench-offset-loop-2 {a swapped stand-in with a loop gain of 0.99 is stable and prints its offset} -body {
    # out = -0.99 (vdd/2) / (1 - 0.99) = -89.1 V, so the offset is -90 V
    near [figure [run_bench offset [file join $cases offset_loop_099.spice]] vos_mv] -90000 0.001
} -result 1

test bench-offset-loop-3 {a swapped stand-in with a loop gain of 1.01 is regenerative and prints nothing} -body {
    set log [run_bench offset [file join $cases offset_loop_101.spice]]
    list [ran $log 2] [dict exists [figures $log] vos_mv]
} -result {1 0}

test bench-offset-fail-1 {a singular circuit prints no figure} -body {
    failed_on [run_bench offset [file join $cases singular_input.spice]] "singular matrix"
} -result 1

test bench-offset-fail-2 {a missing cell prints no figure} -body {
    failed_on [run_bench offset [file join $cases missing_cell.spice]] "unknown subckt"
} -result 1

# Gain against stand-ins of known Gm and output resistance

test bench-gain-stand-1 {177 nS into 1 Gohm gives 20 log10(177) dB} -body {
    set gain [figure [run_bench gain [file join $cases gain_177.spice]] av_db]
    set hand [expr {20 * log10(177.0)}]
    puts "  hand value $hand dB, deck $gain dB"
    expr {abs($gain - $hand) < 0.01}
} -result 1

test bench-gain-sign-1 {an inverting cell prints no gain} -body {
    set log [run_bench gain [file join $cases gain_inverted.spice]]
    list [ran $log 1] [dict exists [figures $log] av_db]
} -result {1 0}

test bench-gain-fail-1 {a singular circuit prints no figure} -body {
    failed_on [run_bench gain [file join $cases singular_input.spice]] "singular matrix"
} -result 1

test bench-gain-fail-2 {a missing cell prints no figure} -body {
    failed_on [run_bench gain [file join $cases missing_cell.spice]] "unknown subckt"
} -result 1

test bench-gain-rout-1 {the output-resistance deck gives 1 nS for a 1 Gohm output} -body {
    near [figure [run_deck [file join $cases rout.spice] [file join $cases gain_177.spice]] gout_ns] 1 0.001
} -result 1

# The real cell at tt and 27 C

test bench-op-real-1 {the cell draws about 20 nA from vdd} -body {
    set idd [figure [run_bench op $cell_netlist] idd_na]
    puts "  idd_na = $idd"
    near $idd 20 0.15
} -result 1

test bench-dc-real-1 {the cell gives about 177 nS and a range} -body {
    set log [run_bench dc $cell_netlist]
    set gm0 [figure $log gm0_ns]
    set flat [figure $log flat_mv]
    puts "  gm0_ns = $gm0, flat_mv = $flat"
    list [near $gm0 177 0.15] [expr {$flat > 0 && $flat <= 100}]
} -result {1 1}

test bench-offset-real-1 {the matched cell has a small offset} -body {
    set offset [figure [run_bench offset $cell_netlist] vos_mv]
    puts "  vos_mv = $offset"
    expr {abs($offset) < 2}
} -result 1

test bench-dc-vos-real-1 {the cell's output current changes sign 0.05 mV either side of the printed offset} -body {
    # A second run sweeps only the two points around the dc bench's crossing
    set offset [figure [run_bench dc $cell_netlist] vos_sys_mv]
    set low [expr {($offset - 0.05) * 1e-3}]
    set high [expr {($offset + 0.05) * 1e-3}]
    set control [join [list .control "set num_threads=1" \
        "dc Vdm $low $high [expr {($high - $low) / 2}]" "let iout = i(vout)" "let last = length(iout) - 1" \
        {let below = iout[0]} {let above = iout[last]} {echo "below = $&below"} {echo "above = $&above"} .endc] \n]
    set body [deck_body [file join $decks dc.spice]]
    set start [string first .control $body]
    set end [string first .endc $body]
    if {$start < 0 || $end < $start} {
        error "the dc deck has no control block"
    }
    set body [string replace $body $start [expr {$end + 4}] $control]
    set path [file join $run_folder vos_points.spice]
    set channel [open $path w]
    puts $channel "* systematic offset check\n$body"
    close $channel
    set log [run_deck $path $cell_netlist]
    if {![regexp -line {^below = (\S+)} $log -> below] || ![regexp -line {^above = (\S+)} $log -> above]} {
        error "the check run printed no currents"
    }
    puts "  vos_sys_mv = $offset, i(vout) $below A at -0.05 mV and $above A at +0.05 mV from it"
    list [expr {abs($offset) < 2}] [expr {$below * $above < 0}]
} -result {1 1}

test bench-dc-verify-1 {the verification's band of the cell at tt lies within the dc bench's 0.5 mV step above that bench's figure} -body {
    # The verification runs as the tool runs it, without sign-off's start-up settings
    set folder [file join $run_folder verify_tt]
    file mkdir $folder
    set body [::amiflatgm::verify::body [::amiflatgm::verify::bench_body [file join benches ratio_sweep dcspan.spice]] \
        symdiff_ota symmetric_diffusors 1e-8 vdd/2]
    set channel [open [file join $folder run.spice] w]
    puts -nonewline $channel [::amiflatgm::verify::deck "amiflatgm verify, symdiff_ota at tt" tt \
        ".include [file normalize $cell_netlist]" $body sky130A]
    close $channel
    set saved $env(SPICE_USERINIT_DIR)
    unset env(SPICE_USERINIT_DIR)
    try {
        ::amiflatgm::fit::ngspice $folder "the verification's bench"
    } finally {
        set env(SPICE_USERINIT_DIR) $saved
    }
    set band [dict get [::amiflatgm::verify::read_log [file join $folder run.log]] flat_mv]
    set flat [figure [run_bench dc $cell_netlist] flat_mv]
    puts "  verification $band mV in 0.1 mV steps, dc bench $flat mV in 0.5 mV steps"
    list [expr {$flat <= $band + 1e-9}] [expr {$band < $flat + 0.5}]
} -result {1 1}

test bench-gain-real-1 {the gain of the cell agrees with Gm times Rout from two DC sweeps} -body {
    # Gm from the dc bench and Rout from the output sweep, both at zero input
    set gain [figure [run_bench gain $cell_netlist] av_db]
    set gm0 [figure [run_bench dc $cell_netlist] gm0_ns]
    set gout [figure [run_deck [file join $cases rout.spice] $cell_netlist] gout_ns]
    set product [expr {20 * log10($gm0 / $gout)}]
    puts "  gain bench $gain dB; Gm $gm0 nS, Rout [expr {1 / $gout}] Gohm, Gm Rout $product dB"
    list [expr {abs($gain - $product) < 0.5}] [expr {$gain > 40}]
} -result {1 1}

# Miswired input units of the design review, DR30

# Apply a patch to a scratch copy of the cell's netlist and layout script, and return the netlist
proc patched_cell {name patch} {
    global run_folder cell_netlist
    set tree [file join $run_folder $name]
    file mkdir [file join $tree cells symdiff_ota] [file join $tree layout]
    file copy -force $cell_netlist [file join $tree cells symdiff_ota]
    file copy -force [file join layout symdiff_ota.tcl] [file join $tree layout]
    exec patch -p1 -s -d $tree -i [file normalize $patch]
    return [file join $tree cells symdiff_ota symdiff_ota.spice]
}

test review-DR30-1 {with one unit's drain on inn the follower reads no offset, while the output current crosses zero past -5 mV} -body {
    set cell [patched_cell drain_on_inn [file join tests faults unit_drain_on_inn.patch]]
    set follower [figure [run_bench offset $cell] vos_mv]
    set crossing [figure [run_bench dc $cell] vos_sys_mv]
    puts "  follower vos_mv = $follower, vos_sys_mv = $crossing"
    list [expr {abs($follower) < 2}] [expr {$crossing < -5}]
} -result {1 1}

test review-DR30-2 {with one unit's drain on inp the output current crosses zero past -5 mV} -body {
    set crossing [figure [run_bench dc [patched_cell drain_on_inp [file join tests cases review unit_drain_on_inp.patch]]] vos_sys_mv]
    puts "  vos_sys_mv = $crossing"
    expr {$crossing < -5}
} -result 1

test review-DR30-3 {with one unit's drain on vdd the output current crosses zero past -5 mV} -body {
    set crossing [figure [run_bench dc [patched_cell drain_on_vdd [file join tests cases review unit_drain_on_vdd.patch]]] vos_sys_mv]
    puts "  vos_sys_mv = $crossing"
    expr {$crossing < -5}
} -result 1

file delete -force $run_folder
cleanupTests
