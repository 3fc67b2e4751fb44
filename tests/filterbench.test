# Filter bench deck tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm

set cases [file join tests cases filterbench]
set decks [file join benches gmc_lowpass]
set benches {ac thd op trim}

# Net on the block's vdd pin in each bench, behind the probe in the op bench
set supplies {ac vdd thd vdd op vdd_block trim vdd}

# Make a run folder under the system's temporary folder
close [file tempfile run_folder filterbench]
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

# Take a deck less its title and every subcircuit that it carries
proc deck_body {path} {
    set lines [lrange [split [slurp $path] \n] 1 end]
    set kept {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s} $line]} {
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

# Take the bias lines of a deck, with their continuations and the default reference
proc bias_part {path} {
    set kept {}
    set taking 0
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(Vvdd|Bbias)\s} $line] || [regexp {^\.param\s+iref=} $line]} {
            set taking 1
        } elseif {![string match "+*" $line]} {
            set taking 0
        }
        if {$taking} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# Find the kit's models, or fail
proc models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "the kit's models $path are missing"
    }
    return $path
}

# Run a deck text through ngspice and return the log
#
# With a log of its own, ngspice writes every line into it in order, so
# that no message of the simulator lands inside a line that the deck echoes.
proc simulate {name text {own_log 0}} {
    global run_folder
    set deck [file join $run_folder $name.sp]
    set log [file join $run_folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    # Run in the run folder, where the ac deck writes its bode.txt
    # ngspice exits non-zero on the failing cases, which the log still shows.
    set here [pwd]
    cd $run_folder
    if {$own_log} {
        catch {exec ngspice -b -o $log $deck > $log.out 2>@1}
    } else {
        catch {exec ngspice -b $deck > $log 2>@1}
    }
    cd $here
    slurp $log
}

# Run a committed bench at tt and 27 C with a stand-in filter, and return the log
# The header gives only vdd, so the deck's own default sets ib.
proc run_bench {bench cell} {
    global decks logs
    if {[info exists logs($bench,$cell)]} {
        return $logs($bench,$cell)
    }
    set name [file rootname [file tail $cell]]
    set text [join [list "* $bench bench with $name" ".lib [models] tt" ".temp 27" ".param vdd=1.8" \
        [slurp $cell] [deck_body [file join $decks $bench.spice]]] \n]
    puts "  running the $bench bench with $name"
    set logs($bench,$cell) [simulate $bench-$name $text]
    return $logs($bench,$cell)
}

# Run the bias part of a committed bench at tt and the given temperature
# A diode of the tail's size stands in for the trim array that takes the reference.
proc run_bias {bench temperature} {
    global decks
    set text [join [list "* bias part of the $bench bench at $temperature C" ".lib [models] tt" \
        ".temp $temperature" ".param vdd=1.8" [bias_part [file join $decks $bench.spice]] \
        "XMload nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 mult=1 m=1" \
        ".control" "set num_threads=1" "op" "let ibias_na = -i(vvdd) * 1e9" "let nbias_v = v(nbias)" \
        {echo "ibias_na = $&ibias_na"} {echo "nbias_v = $&nbias_v"} ".endc" ".end"] \n]
    puts "  running the bias part of the $bench bench at $temperature C"
    simulate bias-$bench-$temperature $text
}

# Collect the figures that a run printed as name = value
proc figures {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(fc_hz|peaking_db|dc_gain_db|thd_pct|idd_na|vos_mv|ibias_na|nbias_v|trim_code)\s*=\s*(.*?)\s*$} $line -> name value]} {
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

# Tell whether a value is within a fraction of its target
proc near {value target fraction} {
    expr {abs($value - $target) <= $fraction * abs($target)}
}

# Netlist a testbench into the run folder and return the fresh deck
proc fresh_deck {schematic} {
    global run_folder
    set deck [file join $run_folder [file rootname [file tail $schematic]].spice]
    file delete $deck
    if {[catch {exec bash benches/netlist.sh $schematic $deck 2>@1} output]} {
        error "netlisting $schematic failed: $output"
    }
    puts "  [string map {\n "\n  "} $output]"
    slurp $deck
}

# Committed decks

foreach bench $benches {
    test filterbench-$bench-deck-1 "the committed $bench deck holds no machine path or model line" -body {
        set text [slurp [file join $decks $bench.spice]]
        list [regexp {/(work|opt|tmp|root|home)/} $text] \
            [regexp -nocase -line {^\s*\.(lib|include|inc)\s} $text] \
            [regexp -line {^Vvdd vdd GND \{vdd\}$} $text] \
            [string match "* generated by xschem from benches/gmc_lowpass/$bench.sch by *" [lindex [split $text \n] 0]]
    } -result {0 0 1 1}

    test filterbench-$bench-deck-2 "the $bench deck feeds the PTAT reference into the block, holds the pins at the nominal code and sets the common mode at mid-supply" -body {
        set text [slurp [file join $decks $bench.spice]]
        list [regexp -line {^Bbias vdd nbias I = iref\*\(temper\+273\.15\)/300\.15 m=1$} $text] \
            [regexp -line {^XMbias } $text] \
            [regexp -line {^\.param iref=17n code=15$} $text] \
            [regexp -line {^Vcm cm GND \{vdd/2\}$} $text] \
            [regexp -line "^xdut [dict get $supplies $bench] GND vin vout nbias trim0 trim1 trim2 trim3 trim4 gmc_lowpass\$" $text] \
            [llength [lmap k {0 1 2 3 4} {expr {[regexp -line "^Vtrim$k trim$k GND \\{vdd\\*\\(floor\\(code/[expr {1 << $k}]\\)%2\\)\\}\$" $text] ? 1 : [continue]}}]]
    } -result {1 0 1 1 1 5}
}

test filterbench-deck-4 {the decks' reference current and nominal code are the filter's parameter file's} -body {
    set trim [dict get [::amiflatgm::views::read_parameters cells/gmc_lowpass/gmc_lowpass.params] trim]
    list [format %.1fn [dict get $trim reference_na]] [dict get $trim nominal code]
} -result {17.0n 15}

test filterbench-ac-deck-3 {the ac deck drives vin from cm with AC 1 and sweeps 200 points a decade from 1 Hz to 100 kHz} -body {
    set text [slurp [file join $decks ac.spice]]
    list [regexp -line {^Vin vin cm 0 ac 1$} $text] [regexp -line {^ac dec 200 1 100k$} $text]
} -result {1 1}

test filterbench-thd-deck-3 {the thd deck drives a 50 mV sine at 200 Hz and keeps 25 ms after 25 ms at a step of at most 1 us} -body {
    set text [slurp [file join $decks thd.spice]]
    list [regexp -line {^Vin vin cm sin\(0 50m 200\)$} $text] [regexp -line {^tran 10u 50m 25m 1u$} $text]
} -result {1 1}

foreach bench $benches {
    test filterbench-$bench-netlist-1 "netlisting $bench.sch gives the committed deck" -body {
        string equal [fresh_deck [file join $decks $bench.sch]] [slurp [file join $decks $bench.spice]]
    } -result 1
}

test filterbench-op-deck-3 {the op deck holds vin at mid-supply and probes the block's vdd pin behind the bias} -body {
    set text [slurp [file join $decks op.spice]]
    list [regexp -line {^Vin vin cm 0$} $text] [regexp -line {^Vidd vdd vdd_block 0$} $text] \
        [regexp -line {^xdut vdd_block GND vin vout nbias trim0 trim1 trim2 trim3 trim4 gmc_lowpass$} $text] \
        [regexp -line {^\s*let idd_na = i\(vidd\) \* 1e9$} $text]
} -result {1 1 1 1}

test filterbench-op-deck-5 {the op deck prints vout less vin in mV, only once the operating point exists} -body {
    set text [slurp [file join $decks op.spice]]
    list [regexp -line {^if length\(v\(vout\)\) = 1$\n^\s*let vos_mv = \(v\(vout\) - v\(vin\)\) \* 1e3$\n^\s*echo "vos_mv = \$&vos_mv"$\n^end$} $text] \
        [regexp -all -line {^\s*echo "vos_mv} $text]
} -result {1 1}

test filterbench-ac-netlist-2 {a committed deck that lags its schematic by one line differs from a fresh netlisting} -body {
    set stale [string map {"ac dec 200 1 100k" "ac dec 100 1 100k"} [slurp [file join $decks ac.spice]]]
    list [string equal $stale [slurp [file join $decks ac.spice]]] \
        [string equal [fresh_deck [file join $decks ac.sch]] $stale]
} -result {0 0}

# Cutoff and peaking against stand-ins of known response

test filterbench-ac-rc-1 {an RC stand-in gives fc = 1 / (2 pi R C) within 1 % and no peaking} -body {
    set log [run_bench ac [file join $cases rc_995.spice]]
    set hand [expr {1 / (2 * acos(-1) * 1e6 * 160e-12)}]
    set cutoff [figure $log fc_hz]
    set peaking [figure $log peaking_db]
    puts "  hand value $hand Hz, deck $cutoff Hz, peaking $peaking dB"
    list [near $cutoff $hand 0.01] [expr {$peaking >= 0 && $peaking < 1e-6}] \
        [expr {abs([figure $log dc_gain_db]) < 1e-4}]
} -result {1 1 1}

test filterbench-ac-rc-2 {the cutoff is taken against the gain at 1 Hz, not against 0 dB} -body {
    set log [run_bench ac [file join $cases rc_995_half.spice]]
    set hand [expr {1 / (2 * acos(-1) * 1e6 * 160e-12)}]
    set cutoff [figure $log fc_hz]
    set gain [figure $log dc_gain_db]
    puts "  gain at 1 Hz $gain dB, hand value $hand Hz, deck $cutoff Hz"
    list [near $cutoff $hand 0.01] [expr {abs($gain - 20 * log10(0.5)) < 1e-3}]
} -result {1 1}

test filterbench-ac-peaking-1 {a second-order stand-in of Q 1 gives its hand peaking within 0.05 dB} -body {
    set log [run_bench ac [file join $cases rlc_q1.spice]]
    set quality [expr {sqrt(253.3029e-3 / 100e-9) / 1591.549}]
    set hand [expr {20 * log10($quality / sqrt(1 - 1 / (4 * $quality ** 2)))}]
    set peaking [figure $log peaking_db]
    puts "  Q $quality, hand value $hand dB, deck $peaking dB"
    expr {abs($peaking - $hand) <= 0.05}
} -result 1

test filterbench-ac-peaking-2 {with Q 1 the first fall lies past the peak, at f0 sqrt((1 + sqrt 5) / 2)} -body {
    # |H|^2 = 1 / 2 gives x^4 - x^2 - 1 = 0 for x = f / f0 at Q 1
    set log [run_bench ac [file join $cases rlc_q1.spice]]
    set center [expr {1 / (2 * acos(-1) * sqrt(253.3029e-3 * 100e-9))}]
    set hand [expr {$center * sqrt((1 + sqrt(5)) / 2)}]
    set cutoff [figure $log fc_hz]
    puts "  hand value $hand Hz, deck $cutoff Hz"
    near $cutoff $hand 0.01
} -result 1

test filterbench-ac-flat-1 {a stand-in that never falls 3 dB inside the sweep prints no fc_hz} -body {
    set log [run_bench ac [file join $cases rc_wide.spice]]
    puts "  printed [figures $log]"
    list [ran $log 1] [dict exists [figures $log] fc_hz] [figure $log peaking_db]
} -result {1 0 0}

test filterbench-ac-fail-1 {a missing filter prints no figure} -body {
    failed_on [run_bench ac [file join $cases missing_cell.spice]] "unknown subckt"
} -result 1

# Supply current against stand-ins of known load

test filterbench-op-load-1 {an 18 Mohm stand-in from vdd draws its hand 100 nA, and the bias it takes is left out} -body {
    set log [run_bench op [file join $cases load_18meg.spice]]
    set hand [expr {1e9 * 1.8 / 18e6}]
    set current [figure $log idd_na]
    puts "  hand value $hand nA, deck $current nA"
    near $current $hand 0.001
} -result 1

test filterbench-op-load-2 {a stand-in that takes only the bias reads no supply current} -body {
    set current [figure [run_bench op [file join $cases load_none.spice]] idd_na]
    puts "  deck $current nA, with about 10 nA into nbias"
    expr {abs($current) < 0.01}
} -result 1

test filterbench-op-fail-1 {a missing filter prints no figure} -body {
    failed_on [run_bench op [file join $cases missing_cell.spice]] "unknown subckt"
} -result 1

# Output offset against stand-ins of known offset

test filterbench-op-offset-1 {a stand-in that holds vout 3 mV above vin reads +3 mV within 1 uV} -body {
    set offset [figure [run_bench op [file join $cases offset_up_3m.spice]] vos_mv]
    puts "  hand value 3 mV, deck $offset mV"
    expr {abs($offset - 3.0) <= 1e-3}
} -result 1

test filterbench-op-offset-2 {a stand-in that holds vout 3 mV below vin reads -3 mV within 1 uV} -body {
    set offset [figure [run_bench op [file join $cases offset_down_3m.spice]] vos_mv]
    puts "  hand value -3 mV, deck $offset mV"
    expr {abs($offset + 3.0) <= 1e-3}
} -result 1

test filterbench-op-offset-3 {a missing filter prints no vos_mv line} -body {
    set log [run_bench op [file join $cases missing_cell.spice]]
    list [regexp -line {^\s*vos_mv\s*=} $log] [dict exists [figures $log] vos_mv]
} -result {0 0}

# The planted capacitor swap on the real filter, against its hand peaking

# Write the cell and the filter, patched or not, into one file of the run folder
proc filter_netlist {name {patch ""}} {
    global run_folder
    set copy [file join $run_folder $name]
    file mkdir [file join $copy cells gmc_lowpass]
    file mkdir [file join $copy cells symdiff_ota]
    file copy -force cells/gmc_lowpass/gmc_lowpass.spice [file join $copy cells gmc_lowpass]
    file copy -force cells/symdiff_ota/symdiff_ota.spice [file join $copy cells symdiff_ota]
    if {$patch ne ""} {
        if {[auto_execok patch] eq ""} {
            error "patch is not installed"
        }

        # Copy the other files that the patch touches, such as the layout scripts, so that it applies whole
        foreach {line touched} [regexp -all -inline -line {^\+\+\+ b/(\S+)} [slurp $patch]] {
            file mkdir [file join $copy [file dirname $touched]]
            file copy -force $touched [file join $copy $touched]
        }
        exec patch -s -p1 -d $copy < $patch
    }
    set path [file join $run_folder $name.spice]
    set channel [open $path w]
    puts $channel [slurp [file join $copy cells symdiff_ota symdiff_ota.spice]]
    puts $channel [slurp [file join $copy cells gmc_lowpass gmc_lowpass.spice]]
    close $channel
    return $path
}

test filterbench-ac-swap-1 {with C1 and C2 swapped the filter peaks by the hand 3.59 dB of Q = sqrt 2 within 0.1 dB} -body {
    set log [run_bench ac [filter_netlist swapped tests/faults/capacitor_swap.patch]]
    set quality [expr {sqrt(24.0 / 12.0)}]
    set hand [expr {20 * log10($quality / sqrt(1 - 1 / (4 * $quality ** 2)))}]
    set peaking [figure $log peaking_db]
    puts "  Q $quality, hand value $hand dB, deck $peaking dB"
    list [format %.2f $hand] [expr {abs($peaking - $hand) <= 0.1}]
} -result {3.59 1}

test filterbench-ac-swap-2 {the swap leaves f0, so the half-power point moves out by the hand sqrt 2 within 1 %} -body {
    # |H|^2 = 1 / 2 at Q = sqrt 2 gives x^4 - 1.5 x^2 - 1 = 0, so x^2 = 2
    set clean [figure [run_bench ac [filter_netlist clean]] fc_hz]
    set swapped [figure [run_bench ac [filter_netlist swapped tests/faults/capacitor_swap.patch]] fc_hz]
    puts "  clean $clean Hz, swapped $swapped Hz, ratio [expr {$swapped / $clean}]"
    near [expr {$swapped / $clean}] [expr {sqrt(2)}] 0.01
} -result 1

test filterbench-ac-swap-3 {the clean filter at tt shows no peaking} -body {
    set peaking [figure [run_bench ac [filter_netlist clean]] peaking_db]
    puts "  deck $peaking dB"
    expr {$peaking >= 0 && $peaking < 0.01}
} -result 1

# Distortion against stand-ins of known harmonics

test filterbench-thd-cubic-1 {a cubic stand-in gives its hand HD3 within 2 %} -body {
    # vout - cm = a x + b x^3 has only a third harmonic for x = A sin(w t)
    set log [run_bench thd [file join $cases cubic.spice]]
    lassign {1.0 -16.0 0.05} linear cubic amplitude
    set hand [expr {100 * abs($cubic * $amplitude ** 3 / 4) \
        / abs($linear * $amplitude + 3 * $cubic * $amplitude ** 3 / 4)}]
    set distortion [figure $log thd_pct]
    puts "  hand value $hand %, deck $distortion %"
    near $distortion $hand 0.02
} -result 1

test filterbench-thd-square-1 {a square-law stand-in gives its hand HD2 within 2 %} -body {
    set log [run_bench thd [file join $cases square.spice]]
    lassign {1.0 0.4 0.05} linear square amplitude
    set hand [expr {100 * abs($square * $amplitude ** 2 / 2) / abs($linear * $amplitude)}]
    set distortion [figure $log thd_pct]
    puts "  hand value $hand %, deck $distortion %"
    near $distortion $hand 0.02
} -result 1

test filterbench-thd-linear-1 {a linear RC stand-in gives a THD under 0.01 %} -body {
    set distortion [figure [run_bench thd [file join $cases rc_995.spice]] thd_pct]
    puts "  deck $distortion %"
    expr {$distortion >= 0 && $distortion < 0.01}
} -result 1

test filterbench-thd-fail-1 {a missing filter prints no figure} -body {
    failed_on [run_bench thd [file join $cases missing_cell.spice]] "unknown subckt"
} -result 1

# The trim bench

# Run a committed bench with a cell at a process, temperature and supply, with lines after the deck
proc run_at {bench cell process temperature vdd {after ""}} {
    global decks
    set name [file rootname [file tail $cell]]
    set text [join [list "* $bench bench with $name at $process, $temperature C, $vdd V" ".lib [models] $process" \
        ".temp $temperature" ".param vdd=$vdd" [slurp $cell] [deck_body [file join $decks $bench.spice]] $after] \n]
    simulate $bench-$name-$process-$temperature-$vdd[string map {" " _ = _} $after] $text 1
}

# The temperature of each analysis, in the order the log gives them
proc analysis_temperatures {log} {
    lmap {match value} [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $log] {format %g $value}
}

set trim_ss [run_at trim [filter_netlist clean] ss -20 1.62]

test filterbench-trim-temperature-1 {at ss_cold every analysis of the search runs at 27 C, 1.8 V and 0.9 V common mode, and the last ones at the corner's own} -body {
    set temperatures [analysis_temperatures $trim_ss]
    set searches [regexp -all -inline -line {^search: code \d+ at (\S+) C and (\S+) V, common mode (\S+) V$} $trim_ss]
    set holds [regexp -all -inline -line {^hold: code \d+ at (\S+) C and (\S+) V, common mode (\S+) V$} $trim_ss]
    puts "  [llength $temperatures] analyses, [expr {[llength $searches] / 4}] search steps"
    # One op reads the corner, then an op and an ac a code, then an op and an ac at the corner
    list [llength $temperatures] [lindex $temperatures 0] [lsort -unique [lrange $temperatures 1 end-2]] \
        [lrange $temperatures end-1 end] [expr {[llength $searches] / 4}] \
        [lsort -unique [lmap {line temperature supply cm} $searches {format "%g %g %g" $temperature $supply $cm}]] \
        [lmap {line temperature supply cm} $holds {format "%g %g %g" $temperature $supply $cm}]
} -result {67 -20 27 {-20 -20} 32 {{27 1.8 0.9}} {{-20 1.62 0.81}}}

# The second simulation: the ac bench at every code, at ss and 27 C and 1.8 V for the
# search, and at the code found at the corner's own -20 C and 1.62 V for the hold
test filterbench-trim-search-1 {the code found at ss_cold is the ac bench's nearest to 1 kHz over every code, and its held cutoff the ac bench's} -body {
    set best ""
    for {set code 0} {$code < 32} {incr code} {
        set cutoff [figure [run_at ac [filter_netlist clean] ss 27 1.8 ".param code=$code"] fc_hz]
        if {$best eq "" || abs($cutoff - 1000) < abs([lindex $best 1] - 1000)} {
            set best [list $code $cutoff]
        }
    }
    set found [figure $trim_ss trim_code]
    set held [figure $trim_ss fc_hz]
    set again [figure [run_at ac [filter_netlist clean] ss -20 1.62 ".param code=$found"] fc_hz]
    puts "  the ac bench's nearest code [lindex $best 0] ([lindex $best 1] Hz), the trim bench's $found; held $held Hz, the ac bench $again Hz"
    list [expr {[lindex $best 0] == $found}] [near $held $again 0.001]
} -result {1 1}

test filterbench-trim-ends-1 {a cutoff nearest 1 kHz at either end of the codes is found there} -body {
    lmap name {trim_low trim_high} {
        set log [run_bench trim [file join $cases $name.spice]]
        list [figure $log trim_code] [format %.1f [figure $log fc_hz]]
    }
} -result {{0 1000.0} {31 1000.0}}

test filterbench-trim-response-1 {the held response that the trim bench writes is the found code's, at its printed cutoff} -body {
    # trim_low is nearest 1 kHz at code 0 and reaches 2550 Hz at code 31,
    # the search's last, so a response written inside the search would show it.
    set name [file rootname [file tail [file join $cases trim_low.spice]]]
    set text [join [list "* trim bench with $name" ".lib [models] tt" ".temp 27" ".param vdd=1.8" \
        [slurp [file join $cases trim_low.spice]] [deck_body [file join $decks trim.spice]]] \n]
    file delete [file join $run_folder trimmed.txt]
    set log [simulate trim-response-$name $text]
    set points [lmap line [split [string trim [slurp [file join $run_folder trimmed.txt]]] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "trimmed.txt has a garbled line: \"$line\""
        }
        set line
    }]
    set edge [expr {[lindex $points 0 1] - 10.0 * log10(2.0)}]
    set written ""
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        if {[lindex $point 1] < $edge} {
            lassign $previous f0 g0
            lassign $point f1 g1
            set written [expr {$f0 * ($f1 / $f0) ** (($g0 - $edge) / ($g0 - $g1))}]
            break
        }
    }
    puts [format "  %d points, written cutoff %.3f Hz, printed fc_hz %.3f Hz" [llength $points] $written [figure $log fc_hz]]
    list [figure $log trim_code] [llength $points] [expr {abs($written / [figure $log fc_hz] - 1.0) < 1e-4}]
} -result {0 1001 1}

test filterbench-trim-tie-1 {two codes equally near 1 kHz go to the lower} -body {
    set log [run_bench trim [file join $cases trim_tie.spice]]
    set steps [regexp -all -inline -line {^search: code (10|11) gives (\S+) Hz$} $log]
    list [figure $log trim_code] [format %.1f [figure $log fc_hz]] [expr {[lindex $steps 2] == [lindex $steps 5]}]
} -result {10 1010.0 1}

test filterbench-trim-fail-1 {a search that finds no cutoff at any code prints no figure} -body {
    set log [run_bench trim [file join $cases trim_flat.spice]]
    list [ran $log 65] [dict exists [figures $log] fc_hz] [regexp -line {^trim_code} $log]
} -result {1 0 0}

test filterbench-trim-fail-2 {a missing filter prints no figure} -body {
    failed_on [run_bench trim [file join $cases missing_cell.spice]] "unknown subckt"
} -result 1

# One cell's tail open, against the bias_delivered row's 30 nA

test filterbench-op-tail-1 {with one cell's tail open the filter draws under the bias_delivered row's 30 nA at tt and ss_cold} -body {
    set netlist [filter_netlist tail_open [file join $cases tail_open.patch]]
    set tt [figure [run_at op $netlist tt 27 1.8] idd_na]
    set cold [figure [run_at op $netlist ss -20 1.62] idd_na]
    set clean [figure [run_at op [filter_netlist clean] tt 27 1.8] idd_na]
    puts "  one tail open: $tt nA at tt, $cold nA at ss_cold; whole: $clean nA at tt"
    list [expr {$tt < 30}] [expr {$cold < 30}] [expr {$clean >= 30}]
} -result {1 1 1}

# Output offset of the real filter, clean and with the planted input gate on s2

test filterbench-op-offset-4 {the clean filter at tt holds vout within 1 mV of vin} -body {
    set offset [figure [run_at op [filter_netlist clean] tt 27 1.8] vos_mv]
    puts "  deck $offset mV"
    expr {abs($offset) < 1.0}
} -result 1

test review-DR31-1 {with one input unit of x1 gated from s2 the filter's offset at tt leaves the output_offset row's +/-5 mV} -body {
    set netlist [filter_netlist gate_on_source tests/faults/input_gate_on_source.patch]
    set text [slurp $netlist]
    set offset [figure [run_at op $netlist tt 27 1.8] vos_mv]
    puts "  planted fault: $offset mV"
    list [regexp -line {^x1 vdd vss vin vout n1 nbias symdiff_ota_gate_on_source$} $text] \
        [regexp -line {^x2 vdd vss n1 vout vout nbias symdiff_ota$} $text] \
        [regexp -line {^XM9 d1 s2 s1 vss } $text] [expr {abs($offset) > 5.0}]
} -result {1 1 1 1}

test review-DR31-2 {with one diffusor unit of x2 joined to n1 in place of s2 the filter's offset at tt leaves the output_offset row's +/-5 mV} -body {
    set netlist [filter_netlist diffusor_on_input [file join $cases diffusor_on_input.patch]]
    set offset [figure [run_at op $netlist tt 27 1.8] vos_mv]
    puts "  diffusor on n1: $offset mV"
    list [regexp -line {^x2 vdd vss n1 vout vout nbias symdiff_ota_diffusor_on_input$} [slurp $netlist]] \
        [expr {abs($offset) > 5.0}]
} -result {1 1}

# PTAT bias against its hand value

foreach bench $benches {
    foreach {index temperature} {1 -20 2 27 3 85} {
        test filterbench-$bench-bias-$index "the $bench bench feeds iref (T + 273.15) / 300.15 into the block at $temperature C" -body {
            set log [run_bias $bench $temperature]
            set hand [expr {1e9 * 17e-9 * ($temperature + 273.15) / 300.15}]
            set current [figure $log ibias_na]
            set diode [figure $log nbias_v]
            puts "  hand value $hand nA, bias part $current nA, nbias $diode V"
            list [near $current $hand 0.001] [expr {$diode > 0.2 && $diode < 1.2}]
        } -result {1 1}
    }
}

file delete -force $run_folder
cleanupTests
