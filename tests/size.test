# Sizing tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm
source [file join layout netlist.tcl]

set tool [file join [pwd] bin amiflatgm]
set cases [file join [pwd] tests cases size]
set fits_path [file join benches fit fits.tsv]
set early_path [file join benches fit early.tsv]
set point_path [file join benches fit point.tsv]
set cell_netlist [file join cells symdiff_ota symdiff_ota.spice]
set fits [::amiflatgm::fit::read_table $fits_path]

# Make a run folder under the system's temporary folder
close [file tempfile run_folder size]
file delete $run_folder
file mkdir $run_folder
set env(OMP_NUM_THREADS) 1

proc apart {value reference} {
    expr {abs($value - $reference) / abs($reference)}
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

# Options of the cell's own sizing
proc cell_options {args} {
    global fits_path early_path point_path
    set options [dict create target 0.04 mmgr 0.9 ib 20e-9 vdd_low 1.62 vdd_high 1.98 \
        gain 40 offset 0.005 units 16 fits $fits_path early $early_path point $point_path kit sky130A]
    return [dict merge $options $args]
}

# Sizing of the committed cell, made once
proc sizing {} {
    global sized
    if {![info exists sized]} {
        set sized [::amiflatgm::size::cell [cell_options]]
    }
    return $sized
}

proc sizes {result} {
    set cell [dict get $result cell]
    list [dict get $cell p] [dict get $cell q] [dict get $cell unit_w] [dict get $cell unit_l] \
        [dict get $cell load_w] [dict get $cell load_l] [dict get $cell tail_w] [dict get $cell tail_l]
}

# One-sided range of h = sinh(x) / (C + cosh(x)) at MMGR, for a G that
# falls from its peak at zero, by bisection in x
proc falling_half {C mmgr} {
    set g0 [expr {1.0 / ($C + 1.0)}]
    set low 0.0
    set high 10.0
    for {set k 0} {$k < 200} {incr k} {
        set x [expr {($low + $high) / 2.0}]
        set g [expr {($C * cosh($x) + 1.0) / ($C + cosh($x)) ** 2}]
        if {$g / $g0 >= $mmgr} {
            set low $x
        } else {
            set high $x
        }
    }
    return $low
}

# Ratio rounding

test sizing-rounding_error-1 {m = 2 + sqrt(3) at a limit of 16 units is drawn 11:3} -body {
    set whole [::amiflatgm::size::ratio [expr {2 + sqrt(3)}] 16]
    list [dict get $whole p] [dict get $whole q]
} -result {11 3}

test sizing-rounding_error-2 {the curvature of two pairs at 11:3 is 1 - 6pq / (p + q)^2 = -1/98} -body {
    # h = sinh(x) / (C + cosh(x)) with C = (m + 1/m) / 2 has h'''(0) / h'(0) = (D - 3) / D, D = C + 1
    set design [::amiflatgm::size::drawn two_pairs [expr {11.0 / 3}] 0.7]
    set curvature [::amiflatgm::size::curvature two_pairs $design]
    puts "  G''(0)/G(0) = $curvature, hand value [expr {-1.0 / 98}]"
    expr {abs($curvature + 1.0 / 98) < 1e-7}
} -result 1

test sizing-rounding_error-3 {the range change of two pairs at 11:3 equals a second computation} -body {
    set electrical [::amiflatgm::range::electrical ut 0.0257 kappa 0.7 mmgr 0.99]
    set error [::amiflatgm::size::rounding two_pairs [expr {2 + sqrt(3)}] [expr {11.0 / 3}] $electrical]

    # Both G fall from their peak at zero, so the range ends where G = MMGR G(0)
    set scale [expr {0.0257 / 0.7}]
    set flat [expr {$scale * [falling_half 2.0 0.99]}]
    set drawn [expr {$scale * [falling_half [expr {(11.0 / 3 + 3.0 / 11) / 2}] 0.99]}]
    puts [format "  flat %.4f mV, drawn %.4f mV, change %.4f mV; tool %.4f mV" \
        [expr {1e3 * $flat}] [expr {1e3 * $drawn}] [expr {1e3 * ($drawn - $flat)}] \
        [expr {1e3 * [dict get $error change]}]]
    list [expr {[apart [dict get $error flat_half] $flat] < 1e-6}] \
        [expr {[apart [dict get $error drawn_half] $drawn] < 1e-6}] \
        [expr {[dict get $error change] < 0}]
} -result {1 1 1}

test sizing-rounding_error-4 {symmetric diffusors are drawn 2:4 with no rounding error} -body {
    set error [dict get [sizing] rounding]
    list [dict get [sizing] ratio p] [dict get [sizing] ratio q] \
        [expr {abs([dict get $error curvature]) < 1e-8}] [expr {abs([dict get $error change]) < 1e-12}]
} -result {2 4 1 1}

test sizing-rounding_error-5 {an even p and q are kept when asked for} -body {
    # 0.25 is 2:8 when both are even, 2:4 at a limit of 6 and 1:4 when either may be odd;
    # 0.5 is 2:4 rather than 1:2
    lmap {m limit even} {0.25 16 1 0.25 6 1 0.25 16 0 0.5 16 1 0.5 16 0} {
        set whole [::amiflatgm::size::ratio $m $limit $even]
        format %d:%d [dict get $whole p] [dict get $whole q]
    }
} -result {2:8 2:4 1:4 2:4 1:2}

test sizing-rounding_error-6 {a tie goes to the fewer units} -body {
    # 1.5 is 3:2 and 6:4 alike
    set whole [::amiflatgm::size::ratio 1.5 16]
    list [dict get $whole p] [dict get $whole q]
} -result {3 2}

test sizing-rounding_error-7 {a bad ratio or limit fails} -body {
    list [catch {::amiflatgm::size::ratio 0 16} one] $one \
        [catch {::amiflatgm::size::ratio 0.5 1} two] $two \
        [catch {::amiflatgm::size::ratio 0.5 3 1} three] $three \
        [catch {::amiflatgm::size::ratio x 16} four] $four
} -result {1 {ratio must be a positive number, got "0"} 1 {unit limit must be a whole number of at least 2, got "1"} 1 {no ratio of whole units fits a limit of 3 units with an even p and q} 1 {ratio must be a positive number, got "x"}}

# The cell's sizing

test sizing-symdiff_ota-1 {the cell is sized 2:4 with the committed unit, load and tails} -body {
    sizes [sizing]
} -result {2 4 1 4 5 8 1 8}

test sizing-symdiff_ota-2 {the range is judged at the fitted corner of least range} -body {
    set narrowest [dict get [sizing] narrowest]
    set least ""
    foreach row $fits {
        if {[dict get $row device] eq "nfet_01v8"} {
            set scale [expr {[dict get $row ut_v] / [dict get $row kappa]}]
            if {$least eq "" || $scale < $least} {
                set least $scale
            }
        }
    }
    list [dict get $narrowest process] [dict get $narrowest temp_c] \
        [expr {[dict get $narrowest ut_v] / [dict get $narrowest kappa] == $least}]
} -result {ff -20 1}

test sizing-symdiff_ota-3 {a target past the corrected range exits non-zero with the best range} -body {
    tool size --target 50
} -result {1 {amiflatgm: symmetric diffusors reach +/-46.76 mV at sf, -20 C, short of the +/-50 mV target}}

test sizing-symdiff_ota-4 {a target just inside the corrected range is met and one just past is not} -body {
    set half [dict get [sizing] corrected half]
    list [catch {::amiflatgm::size::cell [cell_options target [expr {$half * (1 - 1e-9)}]]}] \
        [catch {::amiflatgm::size::cell [cell_options target [expr {$half * (1 + 1e-9)}]]}]
} -result {0 1}

test sizing-symdiff_ota-25 {the corrected range is the least over the operating points, whichever comes first} -body {
    set points [::amiflatgm::point::read_table $point_path]
    set cold [::amiflatgm::point::lookup $points sf -20]
    set hot [::amiflatgm::point::lookup $points sf 85]
    list [dict get [::amiflatgm::size::corrected_least 0.5 [list $cold $hot] 0.1] temp_c] \
        [dict get [::amiflatgm::size::corrected_least 0.5 [list $hot $cold] 0.1] temp_c] \
        [dict get [sizing] corrected process] [dict get [sizing] corrected temp_c]
} -result {-20 -20 sf -20}

test sizing-symdiff_ota-26 {the effective ratio is m rho / sigma and its band is the closed form's at that ratio} -body {
    set points [::amiflatgm::point::read_table $point_path]
    set row [::amiflatgm::point::lookup $points tt 27]
    set hand [expr {0.5 * [dict get $row rho] / [dict get $row sigma]}]
    set electrical [::amiflatgm::range::electrical ut [dict get $row ut_v] kappa [dict get $row kappa]]
    set closed [::amiflatgm::range::band_range symmetric_diffusors $electrical \
        [dict create kappa [dict get $row kappa] m $hand] 0.1]
    set corrected [::amiflatgm::range::corrected_band 0.5 $row 0.1]
    puts [format "  effective ratio %.5f, band %.3f mV" $hand [expr {1e3 * [dict get $corrected half]}]]
    list [expr {abs([dict get $corrected m] - $hand) < 1e-12}] \
        [expr {abs([dict get $corrected half] - [dict get $closed half]) < 1e-12}] [expr {$hand > 0.5}]
} -result {1 1 1}

test sizing-symdiff_ota-5 {the offset estimate equals a hand calculation at fs and 85 C} -body {
    # A_VT of 3.356 and 5.856 mV um from the kit; kappa from the fit table
    set kappa_n [dict get [::amiflatgm::fit::lookup $fits nfet_01v8 fs 85] kappa]
    set kappa_p [dict get [::amiflatgm::fit::lookup $fits pfet_01v8 fs 85] kappa]
    set input [expr {3.356 / sqrt(4 * 1 * 4)}]
    set tail [expr {0.5 * 3.356 / sqrt(1 * 8)}]
    set mirror [expr {$kappa_p / $kappa_n * 1.5 * 5.856 / sqrt(5 * 8)}]
    set hand [expr {sqrt(2 * ($input ** 2 + $tail ** 2 + $mirror ** 2))}]
    set offset [dict get [sizing] offset_estimate]
    puts [format "  hand %.5f mV, tool %.5f mV at %s, %s C" $hand [expr {1e3 * [dict get $offset sigma]}] \
        [dict get $offset process] [dict get $offset temp_c]]
    list [dict get $offset process] [dict get $offset temp_c] \
        [expr {[apart [expr {1e3 * [dict get $offset sigma]}] $hand] < 1e-9}]
} -result {fs 85 1}

test sizing-symdiff_ota-6 {an offset specification just past twice the estimate keeps the load, one just short does not} -body {
    # The estimate of the 5 um load is 2.40385 mV, so 4.8078 mV holds it and 4.8076 mV does not
    list [lindex [sizes [::amiflatgm::size::cell [cell_options offset 4.8078e-3]]] 4] \
        [lindex [sizes [::amiflatgm::size::cell [cell_options offset 4.8076e-3]]] 4]
} -result {5 6}

test sizing-symdiff_ota-7 {the worst offset is found whichever corner comes first} -body {
    set cell [dict get [sizing] cell]
    set coefficients [::amiflatgm::size::mismatch sky130A]
    set hot [list [::amiflatgm::fit::lookup $fits nfet_01v8 tt 85] [::amiflatgm::fit::lookup $fits pfet_01v8 tt 85]]
    set cold [list [::amiflatgm::fit::lookup $fits nfet_01v8 tt -20] [::amiflatgm::fit::lookup $fits pfet_01v8 tt -20]]
    set one [::amiflatgm::size::worst_offset $cell $coefficients [concat $hot $cold]]
    set two [::amiflatgm::size::worst_offset $cell $coefficients [concat $cold $hot]]
    list [dict get $one temp_c] [dict get $two temp_c]
} -result {85 85}

test sizing-symdiff_ota-8 {the least specific current is found whichever row comes first} -body {
    set cold [::amiflatgm::fit::lookup $fits nfet_01v8 tt -20]
    set hot [::amiflatgm::fit::lookup $fits nfet_01v8 tt 85]
    set hand [expr {[dict get $cold ispec_a] * 0.5}]
    list [expr {[::amiflatgm::size::least_ispec [list $cold $hot] nfet_01v8 1 4] == $hand}] \
        [expr {[::amiflatgm::size::least_ispec [list $hot $cold] nfet_01v8 1 4] == $hand}]
} -result {1 1}

test sizing-symdiff_ota-9 {the search prefers less area, then less offset, in either order} -body {
    set small {1400 0.002 4 2 8 5}
    set large {1500 0.001 4 2 8 5}
    set quiet {1400 0.001 4 2 8 5}
    list [::amiflatgm::size::better $small $large] [::amiflatgm::size::better $large $small] \
        [::amiflatgm::size::better $quiet $small] [::amiflatgm::size::better $small $quiet] \
        [::amiflatgm::size::better $small $small]
} -result {1 0 1 0 0}

test sizing-symdiff_ota-10 {the inversion coefficient of the unit equals a hand calculation} -body {
    # 2.5 nA in a unit of W/L = 1/4 against the least Ispec of the fitted W/L = 2/4
    set least ""
    foreach row $fits {
        if {[dict get $row device] eq "nfet_01v8" && ($least eq "" || [dict get $row ispec_a] < $least)} {
            set least [dict get $row ispec_a]
        }
    }
    set hand [expr {2.5e-9 / ($least * (1.0 / 4.0) / 0.5)}]
    puts "  hand $hand, tool [dict get [sizing] unit_ic]"
    expr {[apart [dict get [sizing] unit_ic] $hand] < 1e-9 && $hand < 0.1}
} -result 1

test sizing-symdiff_ota-11 {a unit just past weak inversion is refused} -body {
    # At 0.1 the unit W/L must exceed 2.5 nA / (0.1 Ispec / 0.5); a 0.5 um by 16 um unit is past it
    set least [::amiflatgm::size::least_ispec $fits nfet_01v8 0.5 16]
    set ic [expr {2.5e-9 / $least}]
    puts "  inversion coefficient of a 0.5 um by 16 um unit: $ic"
    expr {$ic > 0.1}
} -result 1

test sizing-symdiff_ota-21 {an Ib that puts the chosen unit just past an inversion coefficient of 0.1 moves the unit} -body {
    # The unit of 1 um by 4 um carries Ib/8, so it reaches 0.1 at Ib = 0.8 Ispec
    set limit [expr {0.8 * [::amiflatgm::size::least_ispec $fits nfet_01v8 1 4]}]
    puts "  Ib at the limit [expr {1e9 * $limit}] nA"
    list [lindex [sizes [::amiflatgm::size::cell [cell_options ib [expr {$limit * (1 - 1e-6)}]]]] 2] \
        [expr {[lindex [sizes [::amiflatgm::size::cell [cell_options ib [expr {$limit * (1 + 1e-6)}]]]] 2] != 1}]
} -result {1 1}

test sizing-symdiff_ota-22 {a gain floor just above the chosen estimate moves the sizing} -body {
    set estimate [dict get [sizing] gain_db]
    set below [::amiflatgm::size::cell [cell_options gain [expr {$estimate - 3.0 - 1e-6}]]]
    set above [::amiflatgm::size::cell [cell_options gain [expr {$estimate - 3.0 + 1e-6}]]]
    list [expr {[sizes $below] eq [sizes [sizing]]}] [expr {[sizes $above] eq [sizes [sizing]]}] \
        [expr {[dict get $above gain_db] >= $estimate - 3.0 + 1e-6 + 3.0}]
} -result {1 0 1}

test sizing-symdiff_ota-23 {a lowest supply just short of the chosen unit's headroom moves the unit} -body {
    # The tail node is the operating point's source at ss, -20 C and 1.8 V
    # (gate 0.9 V, 5 nA in W/L = 2/4), moved by kappa / sigma with the gate
    # to vdd_low / 2 and by -Ut / sigma ln(density) for the unit of 1 um by
    # 4 um at 2.5 nA. It reaches 4 Ut at this supply.
    set row [::amiflatgm::point::lookup [::amiflatgm::point::read_table $point_path] ss -20 1.8]
    lassign [lmap name {source_v kappa sigma ut_v} {dict get $row $name}] source kappa sigma ut
    set log [expr {log(2.5e-9 / (1.0 / 4.0) / (5e-9 / (2.0 / 4.0)))}]
    set limit [expr {2.0 * (0.9 + (4.0 * $ut - $source + $ut / $sigma * $log) * $sigma / $kappa)}]
    puts "  lowest supply at the limit $limit V"
    list [lrange [sizes [::amiflatgm::size::cell [cell_options vdd_low [expr {$limit * (1 + 1e-6)}]]]] 2 3] \
        [expr {[lrange [sizes [::amiflatgm::size::cell [cell_options vdd_low [expr {$limit * (1 - 1e-6)}]]]] 2 3] ne {1 4}}]
} -result {{1 4} 1}

test sizing-symdiff_ota-12 {the tail node equals a hand calculation at ss, -20 C and 1.62 V} -body {
    # The source of the operating point at ss, -20 C and 1.8 V (gate 0.9 V,
    # 5 nA in W/L = 2/4), with the gate moved to 0.81 V and the current
    # density to the unit's 2.5 nA in W/L = 1/4
    set row [::amiflatgm::point::lookup [::amiflatgm::point::read_table $point_path] ss -20 1.8]
    lassign [lmap name {source_v kappa sigma ut_v} {dict get $row $name}] source kappa sigma ut
    set hand [expr {$source + $kappa / $sigma * (0.81 - 0.9)
        - $ut / $sigma * log(2.5e-9 / (1.0 / 4.0) / (5e-9 / (2.0 / 4.0)))}]
    set node [dict get [sizing] tail_node]
    puts "  hand [expr {1e3 * $hand}] mV, tool [expr {1e3 * $node}] mV"
    set used [dict get [sizing] tail_point]
    list [dict get $used process] [dict get $used temp_c] [dict get $used vdd_v] [expr {abs($node - $hand) < 1e-9}]
} -result {ss -20 1.8 1}

test sizing-symdiff_ota-13 {a supply too low for the tails is refused} -body {
    list [catch {::amiflatgm::size::cell [cell_options vdd_low 0.9 vdd_high 1.98]} message] $message
} -match glob -result {1 {no unit and load size meets the cell's rules; refused for tail headroom (*)*}}

test sizing-symdiff_ota-14 {bad options fail with their reason} -body {
    list [tool size --target x] [tool size --vdd-low 2 --vdd-high 1.8] [tool size --bogus 1] \
        [tool size --fits [file join $cases no_such.tsv]] [tool size --kit nokit]
} -match glob -result {{1 {amiflatgm: --target must be a number, got "x"}} {1 {amiflatgm: the lowest supply 2 V lies above the highest 1.8 V}} {1 {amiflatgm: unknown option "--bogus"*}} {1 {amiflatgm: fit table *no_such.tsv is missing}} {1 {amiflatgm: no kit "nokit" under PDK_ROOT*}}}

test sizing-symdiff_ota-15 {a kit file without the mismatch coefficients fails} -body {
    set kit [file join $run_folder kit]
    file mkdir [file join $kit fakekit libs.tech combined continuous]
    close [open [file join $kit fakekit libs.tech combined sky130.lib.spice] w]
    set channel [open [file join $kit fakekit libs.tech combined continuous models_global.spice] w]
    puts $channel ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT"
    close $channel
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $kit
    set status [catch {::amiflatgm::size::mismatch fakekit} message]
    set env(PDK_ROOT) $saved
    list $status [string match "*gives no VT mismatch coefficient sw_mm_vth0_sky130_fd_pr__pfet_01v8" $message]
} -result {1 1}

test sizing-symdiff_ota-16 {the kit's mismatch coefficients are read} -body {
    ::amiflatgm::size::mismatch sky130A
} -result {nfet_01v8 3.356e-03 pfet_01v8 5.856e-03}

# Predictions against second simulations

# Give ngspice the start-up settings that signoff uses, on one thread
set channel [open [file join $run_folder .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $channel
set env(SPICE_USERINIT_DIR) $run_folder

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a deck at tt and 27 C with a cell netlist ahead of its body, and return the log
proc run_bench {bench cell} {
    global run_folder env
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [lrange [split [slurp [file join benches symdiff_ota $bench.spice]] \n] 1 end]
    set body [join [lrange $lines 0 [lsearch -regexp $lines {^\.subckt symdiff_ota }]-1] \n]
    set deck [file join $run_folder $bench.sp]
    set channel [open $deck w]
    puts $channel "* $bench bench\n.lib $models tt\n.temp 27\n.param vdd=1.8 ib=20n"
    puts $channel [slurp $cell]
    puts $channel $body
    puts $channel ".end"
    close $channel
    puts "  running the $bench bench"
    catch {exec ngspice -b $deck 2>@1} log
    return $log
}

proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)$" $log -> value] || ![string is double -strict $value]} {
        error "the run printed no $name"
    }
    return $value
}

# Log of the dc bench on the schematic at tt and 27 C, run once
proc schematic_dc {} {
    global schematic_dc cell_netlist
    if {![info exists schematic_dc]} {
        set schematic_dc [run_bench dc $cell_netlist]
    }
    return $schematic_dc
}

proc schematic_gm0 {} {
    figure [schematic_dc] gm0_ns
}

test sizing-symdiff_ota-17 {the predicted Gm0 at tt and 27 C agrees with the dc bench on the schematic} -body {
    set measured [schematic_gm0]
    set predicted [dict get [sizing] gm0_ns tt 27]
    puts [format "  dc bench %.2f nS, predicted %.2f nS, %+.2f %%" $measured $predicted \
        [expr {100 * ($measured - $predicted) / $predicted}]]
    expr {[apart $measured $predicted] < 0.05}
} -result 1

test sizing-symdiff_ota-24 {the window fit predicts the schematic Gm0 at tt and 27 C closer than the operating-window fit} -body {
    # The prediction scales with kappa, so the operating-window one is the
    # window one times the ratio of the two kappas
    set measured [schematic_gm0]
    set row [::amiflatgm::fit::lookup $fits nfet_01v8 tt 27]
    set window [expr {1e9 * [::amiflatgm::size::gm0 $row 0.5 20e-9]}]
    set operating [expr {$window * [dict get $row op_kappa] / [dict get $row kappa]}]
    puts [format "  dc bench %.2f nS; window fit %.2f nS (%+.2f %%), operating-window fit %.2f nS (%+.2f %%)" \
        $measured $window [expr {100 * ($measured - $window) / $window}] \
        $operating [expr {100 * ($measured - $operating) / $operating}]]
    expr {abs($measured - $window) < abs($measured - $operating)}
} -result 1

test sizing-symdiff_ota-27 {the corrected range at tt and 27 C lies within 5 % of the dc bench on the schematic, the closed form does not} -body {
    # The bench reads the range in 0.5 mV steps
    set measured [figure [schematic_dc] flat_mv]
    set points [::amiflatgm::point::read_table $point_path]
    set corrected [expr {1e3 * [dict get [::amiflatgm::range::corrected_band 0.5 [::amiflatgm::point::lookup $points tt 27] 0.1] half]}]
    set row [::amiflatgm::fit::lookup $fits nfet_01v8 tt 27]
    set electrical [::amiflatgm::range::electrical ut [dict get $row ut_v] kappa [dict get $row kappa]]
    set closed [expr {1e3 * [dict get [::amiflatgm::range::band_range symmetric_diffusors $electrical \
        [dict create kappa [dict get $row kappa] m 0.5] 0.1] half]}]
    puts [format "  dc bench %.1f mV; corrected %.2f mV (%+.1f %%), closed form %.2f mV (%+.1f %%)" $measured \
        $corrected [expr {100 * ($corrected - $measured) / $measured}] $closed [expr {100 * ($closed - $measured) / $measured}]]
    list [expr {[apart $corrected $measured] < 0.05}] [expr {[apart $closed $measured] < 0.05}]
} -result {1 0}

test sizing-symdiff_ota-18 {the gain estimate agrees with the gain bench on the schematic} -body {
    set measured [figure [run_bench gain $cell_netlist] av_db]
    set estimate [dict get [sizing] gain_db]
    puts [format "  gain bench %.2f dB, estimate %.2f dB" $measured $estimate]
    expr {abs($measured - $estimate) < 1.0}
} -result 1

# Shift the gate of each device by 1 mV in turn and refer the output current to the input
proc gate_weights {} {
    global run_folder env cell_netlist
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set cell [slurp $cell_netlist]
    set result [dict create]
    foreach device {none XM1 XM2 XM5 XM6 XM7 XM8} {
        set shifted $cell
        if {$device ne "none"} {
            regexp -line "^$device (\\S+) (\\S+) (.*)$" $cell line drain gate rest
            set shifted [string map [list $line "$device $drain shifted $rest\nVshift shifted $gate 1m"] $cell]
        }
        set deck [file join $run_folder shift_$device.sp]
        set channel [open $deck w]
        puts $channel "* gate shift of $device\n.lib $models tt\n.temp 27"
        puts $channel $shifted
        puts $channel "Vvdd vdd 0 1.8\nIbias vdd nbias 10n"
        puts $channel "XMbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 mult=1 m=1"
        puts $channel "Vout out 0 0.9\nVinp inp 0 0.90025\nVinn inn 0 0.89975"
        puts $channel "xdut vdd 0 inp inn out nbias symdiff_ota"
        puts $channel ".control\nset num_threads=1\noption gmin=1e-15\ndc Vinp 0.89975 0.90025 0.0005"
        puts $channel "let current = i(vout)\nlet slope = (current\[1\] - current\[0\]) / 0.0005"
        puts $channel "let middle = (current\[1\] + current\[0\]) / 2"
        puts $channel "echo \"middle = \$&middle\"\necho \"slope = \$&slope\"\n.endc\n.end"
        close $channel
        catch {exec ngspice -b $deck 2>@1} log
        dict set result $device [list [figure $log middle] [figure $log slope]]
    }
    set base [lindex [dict get $result none] 0]
    set weights [dict create]
    foreach device {XM1 XM2 XM5 XM6 XM7 XM8} {
        lassign [dict get $result $device] middle slope
        dict set weights $device [expr {abs($middle - $base) / $slope / 1e-3}]
    }
    return $weights
}

# The tool takes gm/I of every device as kappa / Ut. The tails (W/L = 1/8)
# and the load carry 10 nA near moderate inversion, where gm/I is lower, so
# their weights read high by a quarter to a third. The test asks that each
# weight is not below the simulated one and within 40 %, which a factor of 2
# or a swap of the tail and mirror weights would break.
test sizing-symdiff_ota-19 {the offset weights agree with a gate-shift simulation} -body {
    set simulated [gate_weights]
    set typical_n [dict get [::amiflatgm::fit::lookup $fits nfet_01v8 tt 27] kappa]
    set typical_p [dict get [::amiflatgm::fit::lookup $fits pfet_01v8 tt 27] kappa]
    set tool [::amiflatgm::size::weights 0.5 $typical_n $typical_p]
    set rows {}
    foreach {device role} {XM1 input XM2 input XM5 tail XM6 tail XM7 mirror XM8 mirror} {
        set value [dict get $simulated $device]
        set weight [dict get $tool $role]
        puts [format "  %s (%s) simulated %.3f, tool %.3f" $device $role $value $weight]
        lappend rows [expr {[apart $value $weight] < 0.4 && $weight >= 0.98 * $value}]
    }
    set rows
} -result {1 1 1 1 1 1}

# Area against the built layout

test sizing-symdiff_ota-20 {the area estimate agrees with the bounding box of the built layout} -body {
    set folder [file join $run_folder layout]
    file mkdir [file join $folder cells symdiff_ota] [file join $folder layout]
    file copy $cell_netlist [file join $folder cells symdiff_ota]
    file copy [file join layout symdiff_ota.tcl] [file join layout netlist.tcl] [file join layout draw.tcl] [file join $folder layout]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc layout/symdiff_ota.tcl < /dev/null 2>@1} log]
    cd $here
    if {![regexp {layout: bounding box ([0-9.]+) um by ([0-9.]+) um} $log -> width height]} {
        error "the layout printed no bounding box:\n$log"
    }
    set built [expr {$width * $height}]
    set estimate [dict get [sizing] area_um2]
    puts [format "  built %.1f um2 (%.2f by %.2f um), estimate %.1f um2" $built $width $height $estimate]
    expr {[apart $estimate $built] < 0.05}
} -result 1

# The cell's tail node against the kit's transistor

test size-tail_node-1 {the cell's tail-node estimate lies within 10 mV of the source that the operating-point bench measured at tt and 27 C} -body {
    # size::cell's call, with its unit at Ib/(2q), at tt and 27 C with the gate at 1.8 V / 2
    set sized [sizing]
    set cell [dict get $sized cell]
    set points [::amiflatgm::point::at_supply [::amiflatgm::point::read_table $point_path]]
    set estimate [::amiflatgm::size::point_tail_node $points tt 27 [expr {1.8 / 2.0}] \
        [expr {[dict get $sized ib] / (2.0 * [dict get $cell q])}] [expr {[dict get $cell unit_w] / double([dict get $cell unit_l])}]]
    set measured [dict get [::amiflatgm::point::lookup [::amiflatgm::point::read_table $point_path] tt 27] source_v]
    puts [format "  estimate %.1f mV, measured %.1f mV" [expr {1e3 * $estimate}] [expr {1e3 * $measured}]]
    expr {abs($estimate - $measured) < 0.010}
} -result 1

test size-tail_node-2 {the estimate moves with the gate and the current density as a hand calculation} -body {
    # A unit of 2 um by 4 um at 2.5 nA runs at half the bench's density
    # (5 nA in W/L = 2/4), its gate at 0.7 V, at ss and 85 C
    set points [::amiflatgm::point::at_supply [::amiflatgm::point::read_table $point_path]]
    set row [::amiflatgm::point::lookup $points ss 85]
    lassign [lmap name {source_v kappa sigma ut_v} {dict get $row $name}] source kappa sigma ut
    set hand [expr {$source + $kappa / $sigma * (0.7 - 0.9) - $ut / $sigma * log(0.5)}]
    set node [::amiflatgm::size::point_tail_node $points ss 85 0.7 2.5e-9 0.5]
    puts "  hand [expr {1e3 * $hand}] mV, tool [expr {1e3 * $node}] mV"
    expr {abs($node - $hand) < 1e-9}
} -result 1

test size-tail_node-3 {the cell's estimate equals the scheme cell's tail node of the same devices at ss, -20 C and 1.62 V} -body {
    set sized [sizing]
    set cell [dict get $sized cell]
    set tails [::amiflatgm::cells::tails symmetric_diffusors {}]
    set devices [::amiflatgm::cells::devices symmetric_diffusors [dict get $cell p] [dict get $cell q] $tails]
    set point [::amiflatgm::point::lookup [::amiflatgm::point::read_table $point_path] ss -20]
    set nodes [::amiflatgm::cells::nodes $devices $point [::amiflatgm::point::conditions] 0.81 20e-9 \
        [dict create w [dict get $cell unit_w] l [dict get $cell unit_l]]]
    puts "  scheme cell s1 [expr {1e3 * [dict get $nodes s1]}] mV, s2 [expr {1e3 * [dict get $nodes s2]}] mV, cell [expr {1e3 * [dict get $sized tail_node]}] mV"
    list [expr {abs([dict get $nodes s1] - [dict get $sized tail_node]) < 1e-12}] \
        [expr {abs([dict get $nodes s2] - [dict get $sized tail_node]) < 1e-12}]
} -result {1 1}

test size-tail_node-4 {the estimate at half the lowest and highest supplies lies within 10 mV of the source measured at those supplies} -body {
    # The estimate takes the row at 1.8 V and moves the gate; the bench
    # measured the same device with its gate at each supply's half
    set table [::amiflatgm::point::read_table $point_path]
    set points [::amiflatgm::point::at_supply $table]
    set worst 0.0
    foreach row $points {
        set corner [list [dict get $row process] [dict get $row temp_c]]
        foreach vdd {1.62 1.98} {
            set estimate [::amiflatgm::size::point_tail_node $points {*}$corner [expr {$vdd / 2.0}] 5e-9 0.5]
            set measured [dict get [::amiflatgm::point::lookup $table {*}$corner $vdd] source_v]
            set worst [expr {max($worst, abs($estimate - $measured))}]
        }
    }
    puts [format "  worst %.2f mV" [expr {1e3 * $worst}]]
    expr {$worst < 0.010}
} -result 1

test size-tail_node-5 {a current or aspect just above zero is taken, zero, a negative or a word fails} -body {
    set points [::amiflatgm::point::at_supply [::amiflatgm::point::read_table $point_path]]
    set result {}
    foreach {current aspect} {1e-300 0.25 2.5e-9 1e-300} {
        lappend result [string is double -strict [::amiflatgm::size::point_tail_node $points ss -20 0.81 $current $aspect]]
    }
    foreach {vcm current aspect} {0.81 0 0.25 0.81 -2.5e-9 0.25 0.81 2.5e-9 0 0.81 2.5e-9 -0.25 0.81 x 0.25 x 2.5e-9 0.25} {
        lappend result [catch {::amiflatgm::size::point_tail_node $points ss -20 $vcm $current $aspect} message] $message
    }
    set result
} -result {1 1 1 {unit current must be a positive number, got "0"} 1 {unit current must be a positive number, got "-2.5e-9"} 1 {unit aspect must be a positive number, got "0"} 1 {unit aspect must be a positive number, got "-0.25"} 1 {unit current must be a positive number, got "x"} 1 {common mode must be a number of volts, got "x"}}

test size-tail_node-6 {no point row at the corner and the typical supply, or a garbled one, fails} -body {
    set table [::amiflatgm::point::read_table $point_path]
    set result {}
    # No row at ss and -20 C, and rows at ss and -20 C only at 1.62 V
    set others [lmap row $table {expr {[dict get $row process] eq "ss" && [dict get $row temp_c] == -20 ? [continue] : $row}}]
    set low [lmap row $table {expr {[dict get $row process] eq "ss" && [dict get $row temp_c] == -20
        && [dict get $row vdd_v] != 1.62 ? [continue] : $row}}]
    foreach points [list $others $low] {
        lappend result [catch {::amiflatgm::size::point_tail_node $points ss -20 0.81 2.5e-9 0.25} message] $message
    }
    # A row whose sigma is garbled or zero, or missing
    set row [::amiflatgm::point::lookup $table ss -20]
    foreach garbled [list [dict replace $row sigma x] [dict replace $row sigma 0] [dict remove $row kappa]] {
        lappend result [catch {::amiflatgm::size::point_tail_node [list $garbled] ss -20 0.81 2.5e-9 0.25} message] $message
    }
    set result
} -result {1 {no operating point at ss, -20 C, 1.8 V} 1 {no operating point at ss, -20 C, 1.8 V} 1 {the operating point at ss, -20 C gives no usable sigma} 1 {the operating point at ss, -20 C gives no usable sigma} 1 {the operating point at ss, -20 C gives no usable kappa}}

test size-tail_node-7 {the sizing fails on a point table without the slow and cold row at 1.8 V} -body {
    set channel [open $point_path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines {^nfet_01v8\tss\t-20\t1\.8\t}]
    set path [file join $run_folder no_slow_cold.tsv]
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
    list [expr {[llength $lines] - [llength $kept]}] \
        [catch {::amiflatgm::size::cell [cell_options point $path]} message] $message
} -result {1 1 {no operating point at ss, -20 C, 1.8 V}}

file delete -force $run_folder
cleanupTests
