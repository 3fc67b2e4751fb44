# Scheme cell tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm
source [file join layout netlist.tcl]

set tool [file join [pwd] bin amiflatgm]
set cases [file join [pwd] tests cases cells]
set schemes [::amiflatgm::schemes::names]
set kit [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]

# Make a run folder under the system's temporary folder
close [file tempfile run_folder cells]
file delete $run_folder
file mkdir $run_folder

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Options of make scheme-views for one scheme
proc options {scheme args} {
    global kit
    dict merge [dict create scheme $scheme mmgr 0.9 ib 20e-9 vdd_low 1.62 vdd_high 1.98 gain 40 \
        offset 0.005 units 16 fits benches/fit/fits.tsv early benches/fit/early.tsv \
        point benches/fit/point.tsv kit $kit cell cells/symdiff_ota/symdiff_ota.params] $args
}

# Size each scheme once, as make scheme-views does
set sized [dict create]
proc sizing {scheme} {
    global sized
    if {![dict exists $sized $scheme]} {
        puts "  sizing $scheme"
        dict set sized $scheme [::amiflatgm::cells::size [options $scheme]]
    }
    return [dict get $sized $scheme]
}

# Run the tool and return its exit code and what it printed
proc command {args} {
    global tool
    set code [catch {exec tclsh $tool {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# Tail units of each node and the reference current in nA
proc tail_text {sizing} {
    set tails {}
    dict for {node tail} [dict get $sizing tails nodes] {
        lappend tails $node [dict get $tail units] [format %.5f [dict get $tail share]]
    }
    list $tails [format %.4f [expr {1e9 * [dict get $sizing ib] * [dict get $sizing tails reference]}]]
}

# Ratios and tail splits

test cells-ratio-1 {two pairs draw m = 2 + sqrt(3) as 11:3 within 16 units} -body {
    set sizing [sizing two_pairs]
    set flat [expr {2.0 + sqrt(3.0)}]
    list [dict get $sizing ratio p] [dict get $sizing ratio q] \
        [expr {abs([dict get $sizing flat m] - $flat) < 1e-9}] \
        [format %.5f [dict get $sizing ratio miss]] [format %.5f [expr {(double($flat) - 11.0 / 3.0) / $flat}]]
} -result {11 3 1 0.01752 0.01752}

test cells-ratio-2 {the diffusor schemes draw their flat ratios with even units, 2:8 and 2:4} -body {
    lmap scheme {single_diffusor symmetric_diffusors} {
        set sizing [sizing $scheme]
        list [dict get $sizing ratio p] [dict get $sizing ratio q] [format %.6g [dict get $sizing flat m]]
    }
} -result {{2 8 0.25} {2 4 0.5}}

test cells-ratio-3 {three pairs draw m as 8:1, and r re-solved there as 5:8 tail units} -body {
    set sizing [sizing three_pairs]
    # At m = 8, cosh L = 65/16, D = cosh L + 1 and r = -2 h3 / (-1/4) with h3 = (D - 3) / D^2
    set D [expr {65.0 / 16.0 + 1.0}]
    set hand [expr {8.0 * ($D - 3.0) / ($D * $D)}]
    set error [dict get $sizing rounding r]
    list [dict get $sizing ratio p] [dict get $sizing ratio q] [format %.6f [dict get $error exact]] [format %.6f $hand] \
        [dict get $sizing split] [dict get $sizing design r]
} -result {8 1 0.643804 0.643804 {8 5} 0.625}

test cells-ratio-4 {the rounding error of r is the closed form of G''(0)/G(0) at 8:1 and 5:8} -body {
    set sizing [sizing three_pairs]
    set L [expr {log(8.0)}]
    set r 0.625
    set c [expr {1.0 / cosh($L / 2.0)}]
    set t [expr {tanh($L / 2.0)}]
    set f [expr {$c * $c}]
    set second [expr {4.0 * $f * $t * $t - 2.0 * $f * $f}]
    set hand [expr {0.25 * (2.0 * $second - 2.0 * $r) / (2.0 * $f + $r)}]
    set figure [dict get $sizing rounding r curvature]
    list [format %.6f $figure] [format %.6f $hand] [expr {abs($figure - $hand) < 1e-7}]
} -result {0.006644 0.006644 1}

test cells-ratio-5 {the rounding of m for three pairs keeps G''(0) at zero, its error showing in the range} -body {
    set error [dict get [sizing three_pairs] rounding m]
    list [expr {abs([dict get $error curvature]) < 1e-8}] [format %.3f [expr {1e3 * [dict get $error change]}]]
} -result {1 0.759}

test cells-tails-1 {the tails split Ib as the closed form assumes, one tail unit a reference current} -body {
    lmap scheme $schemes {
        list $scheme {*}[tail_text [sizing $scheme]]
    }
} -result {{basic_pair {tail 2 1.00000} 10.0000} {diode_degeneration {tail 2 1.00000} 10.0000} {single_diffusor {s1 1 0.50000 s2 1 0.50000} 10.0000} {symmetric_diffusors {s1 1 0.50000 s2 1 0.50000} 10.0000} {two_pairs {sa 1 0.50000 sb 1 0.50000} 10.0000} {three_pairs {sa 8 0.38095 sb 8 0.38095 sc 5 0.23810} 0.9524}}

test cells-tails-2 {three pairs give each asymmetric pair Ib / (2 + r) and the plain pair r Ib / (2 + r)} -body {
    set nodes [dict get [sizing three_pairs] tails nodes]
    set r 0.625
    list [format %.5f [dict get $nodes sa share]] [format %.5f [expr {1.0 / (2.0 + $r)}]] \
        [format %.5f [dict get $nodes sc share]] [format %.5f [expr {$r / (2.0 + $r)}]]
} -result {0.38095 0.38095 0.23810 0.23810}

test cells-devices-1 {an asymmetric pair splits its tail as its widths, and diode degeneration has a diode in each source} -body {
    set currents {}
    foreach device [dict get [sizing two_pairs] devices] {
        lappend currents [dict get $device name] [format %.4f [expr {1e9 * 20e-9 * [dict get $device current]}]]
    }
    set diodes {}
    foreach device [dict get [sizing diode_degeneration] devices] {
        if {[dict get $device role] eq "diode"} {
            lappend diodes [dict get $device name] [dict get $device drain] [dict get $device gate] [dict get $device source]
        }
    }
    list [lrange $currents 0 7] [format %.4f [expr {10.0 * 11 / 14}]] [format %.4f [expr {10.0 * 3 / 14}]] $diodes
} -result {{XM1 7.8571 XM2 2.1429 XM3 2.1429 XM4 7.8571} 7.8571 2.1429 {XM3 s1 s1 tail XM4 s2 s2 tail}}

test cells-units-1 {a ratio that cannot be drawn within --units fails} -body {
    command size --scheme two_pairs --units 3
} -result {1 {amiflatgm: no ratio of whole units fits a limit of 3 units}}

test cells-units-3 {three pairs fail within four units, where no whole ratio near 7.87 fits} -body {
    command size --scheme three_pairs --units 4
} -result {1 {amiflatgm: no ratio of whole units fits a limit of 4 units}}

test cells-units-2 {three pairs, whose 7:1 needs eight units, fail within seven} -body {
    command size --scheme three_pairs --units 7
} -result {1 {amiflatgm: no ratio of whole units fits a limit of 7 units}}

test cells-scheme-1 {an unknown scheme fails} -body {
    command size --scheme nosuch
} -result {1 {amiflatgm: unknown scheme "nosuch", expected one of: basic_pair, diode_degeneration, single_diffusor, symmetric_diffusors, two_pairs, three_pairs}}

test cells-scheme-2 {a scheme cell takes no target, and --cell needs --scheme} -body {
    list [command size --scheme basic_pair --target 40] [command size --cell cells/symdiff_ota/symdiff_ota.params]
} -result {{1 {amiflatgm: --target does not apply to a scheme cell, which is sized for its flat ratio}} {1 {amiflatgm: --cell needs --scheme}}}

test cells-scheme-3 {a committed cell without its unit size fails} -body {
    ::amiflatgm::cells::size [options basic_pair cell [file join $cases no_unit.params]]
} -returnCodes error -match glob -result {parameter file */no_unit.params gives no unit_um}

# Rules

test cells-rules-1 {symmetric diffusors take the committed cell's figures} -body {
    set sizing [sizing symmetric_diffusors]
    set cell [::amiflatgm::views::read_parameters cells/symdiff_ota/symdiff_ota.params]
    list [format %.3f [dict get $sizing gain_db]] [dict get $cell gain_db estimate] \
        [format %.4f [expr {1e3 * [dict get $sizing offset_estimate sigma]}]] [dict get $cell offset_mv sigma] \
        [format %.4g [lindex [dict get $sizing busiest] 1]] [dict get $cell unit_ic] \
        [format %.1f [dict get $sizing area_um2]] [dict get $cell area_um2]
} -result {44.787 44.787 2.4039 2.4039 0.01897 0.01897 1549.5 1549.5}

test cells-rules-2 {the plain pair's gain estimate is Gm0 = Ib kappa / (2 Ut) over both output conductances} -body {
    set sizing [sizing basic_pair]
    set fits [::amiflatgm::fit::read_table benches/fit/fits.tsv]
    set early [::amiflatgm::early::read_table benches/fit/early.tsv]
    set row [::amiflatgm::fit::lookup $fits nfet_01v8 tt 27]
    set gm [expr {20e-9 * [dict get $row kappa] / (2.0 * [dict get $row ut_v])}]
    set out [expr {10e-9 / [::amiflatgm::early::voltage $early nfet_01v8 4] + 10e-9 / [::amiflatgm::early::voltage $early pfet_01v8 8]}]
    list [format %.3f [dict get $sizing gain_db]] [format %.3f [expr {20.0 * log10($gm / $out)}]] \
        [format %.3f [expr {1e9 * [dict get $sizing gm0_tt]}]] [format %.3f [expr {1e9 * $gm}]]
} -match regexp -result {^(\S+) \1 (\S+) \2$}

test cells-rules-3 {the plain pair's offset is the inputs and the mirror, its one tail adding nothing} -body {
    set sizing [sizing basic_pair]
    set fits [::amiflatgm::fit::read_table benches/fit/fits.tsv]
    set coefficients [::amiflatgm::size::mismatch $kit]
    set worst 0.0
    foreach row [::amiflatgm::size::rows_of $fits nfet_01v8] {
        set kappa_p [dict get [::amiflatgm::fit::lookup $fits pfet_01v8 [dict get $row process] [dict get $row temp_c]] kappa]
        set input [expr {[dict get $coefficients nfet_01v8] / sqrt(2 * 1 * 4)}]
        set mirror [expr {$kappa_p / [dict get $row kappa] * [dict get $coefficients pfet_01v8] / sqrt(5 * 8)}]
        set worst [expr {max($worst, sqrt(2.0 * ($input ** 2 + $mirror ** 2)))}]
    }
    list [format %.4f [expr {1e3 * [dict get $sizing offset_estimate sigma]}]] [format %.4f [expr {1e3 * $worst}]]
} -match regexp -result {^(\S+) \1$}

test cells-rules-4 {two pairs weigh each input half and each tail (m^2 - 1) / 4m, by hand at fs, 85 C} -body {
    set sizing [sizing two_pairs]
    set fits [::amiflatgm::fit::read_table benches/fit/fits.tsv]
    set coefficients [::amiflatgm::size::mismatch $kit]
    set an [dict get $coefficients nfet_01v8]
    set ap [dict get $coefficients pfet_01v8]
    set kappa_n [dict get [::amiflatgm::fit::lookup $fits nfet_01v8 fs 85] kappa]
    set kappa_p [dict get [::amiflatgm::fit::lookup $fits pfet_01v8 fs 85] kappa]
    set m [expr {11.0 / 3.0}]
    set g [expr {2.0 * $m / (1.0 + $m) ** 2}]
    set inputs [expr {2.0 * (0.5 * $an / sqrt(11 * 4.0)) ** 2 + 2.0 * (0.5 * $an / sqrt(3 * 4.0)) ** 2}]
    set tails [expr {2.0 * (($m * $m - 1.0) / (4.0 * $m) * $an / sqrt(8.0)) ** 2}]
    set mirror [expr {2.0 * ($kappa_p / $kappa_n * 0.5 / $g * $ap / sqrt(40.0)) ** 2}]
    list [dict get $sizing offset_estimate process] [dict get $sizing offset_estimate temp_c] \
        [format %.4f [expr {1e3 * [dict get $sizing offset_estimate sigma]}]] \
        [format %.4f [expr {1e3 * sqrt($inputs + $tails + $mirror)}]]
} -match regexp -result {^fs 85 (\S+) \1$}

test cells-rules-5 {the busiest unit of the plain pair carries twice the current of the cell's, so twice its inversion coefficient} -body {
    list [format %.5f [lindex [dict get [sizing basic_pair] busiest] 1]] \
        [format %.5f [expr {2.0 * [lindex [dict get [sizing symmetric_diffusors] busiest] 1]}]]
} -match regexp -result {^(\S+) \1$}

test cells-rules-6 {a rule that cannot be kept is named with its figure and amount} -body {
    list [dict get [sizing single_diffusor] broken] [llength [dict get [sizing symmetric_diffusors] broken]] \
        [lsearch -glob -inline [dict get [sizing diode_degeneration] broken] "input stage out of saturation at ss, -20 C*"]
} -match glob -result {{{offset estimate 5.161 mV at fs, 85 C over half the 5 mV sigma, by 2.661 mV}} 0 {input stage out of saturation at ss, -20 C, 1.62 V: VDS of XM1 * mV under 4 Ut (87 mV), by * mV}}

test cells-rules-7 {the gain, offset and inversion rules hold just inside their bounds and break just past them} -body {
    set gain [dict get [sizing two_pairs] gain_db]
    set sigma [dict get [sizing single_diffusor] offset_estimate sigma]
    set ic [lindex [dict get [sizing basic_pair] busiest] 1]
    set counts {}
    foreach {scheme changes} [list \
            two_pairs [list gain [expr {$gain - 3.0 - 0.001}]] \
            two_pairs [list gain [expr {$gain - 3.0 + 0.001}]] \
            single_diffusor [list offset [expr {2.0 * $sigma * 1.0001}]] \
            single_diffusor [list offset [expr {2.0 * $sigma * 0.9999}]] \
            basic_pair [list ib [expr {20e-9 * 0.1 / $ic * 0.9999}]] \
            basic_pair [list ib [expr {20e-9 * 0.1 / $ic * 1.0001}]]] {
        set broken [dict get [::amiflatgm::cells::size [options $scheme {*}$changes]] broken]
        lappend counts [llength [lsearch -all -regexp $broken {^(gain|offset|inversion)}]]
    }
    set counts
} -result {0 1 0 1 0 1}

# Common mode

test cells-mode-1 {every scheme but diode degeneration sits at vdd/2, and the single diffusor's gate with it} -body {
    set texts [lmap scheme $schemes {dict get [sizing $scheme] vcm_text}]
    list $texts [regexp {common_mode \{vcm vdd/2 gate vdd/2 } [::amiflatgm::cells::parameters [sizing single_diffusor] test]]
} -result {{vdd/2 1.28 vdd/2 vdd/2 vdd/2 vdd/2} 1}

test cells-mode-2 {the raised common mode of diode degeneration is the hand solution at ss, -20 C, rounded up to 10 mV} -body {
    set point [::amiflatgm::point::lookup [::amiflatgm::point::read_table benches/fit/point.tsv] ss -20]
    set slope [expr {[dict get $point kappa] / [dict get $point sigma]}]
    set drop [expr {[dict get $point ut_v] / [dict get $point sigma] * log(2.0)}]
    set floor [expr {4.0 * [dict get $point ut_v]}]
    set vs [dict get $point source_v]
    set top [expr {0.9 + ($floor - $vs + $drop) / $slope}]
    set vcm [expr {0.9 + ($top - $vs + $drop) / $slope}]
    list [format %.4f $vcm] [dict get [sizing diode_degeneration] vcm_text]
} -result {1.2793 1.28}

test cells-mode-3 {at vdd/2 diode degeneration puts its tail node under vss at ss, -20 C} -body {
    lassign [dict get [sizing diode_degeneration] common_mode node] node value
    list $node [expr {$value < 0}]
} -result {tail 1}

# Views

test cells-views-1 {make scheme-views writes every view and bench, each naming its command} -body {
    set folder [file join $run_folder views]
    lassign [command size --scheme single_diffusor --out $folder --bench [file join $folder bench.spice]] code output
    set firsts [lmap suffix {sym sch spice params} {
        string match "*generated by amiflatgm size --scheme single_diffusor, do not edit*" \
            [lindex [split [slurp [file join $folder single_diffusor.$suffix]] \n] 0]
    }]
    list $code $firsts [string match "* generated by amiflatgm size --scheme single_diffusor, do not edit" \
        [lindex [split [slurp [file join $folder bench.spice]] \n] 0]]
} -result {0 {1 1 1 1} 1}

test cells-views-2 {the single diffusor's symbol and netlist carry the vcm pin last} -body {
    set folder [file join $run_folder views]
    set pins [regexp -all -inline {name=(\w+) dir=} [slurp [file join $folder single_diffusor.sym]]]
    set cell [netlist::read_cell [file join $folder single_diffusor.spice] single_diffusor]
    list [lmap {-> name} $pins {set name}] [dict get $cell ports]
} -result {{vdd vss inp inn out nbias vcm} {vdd vss inp inn out nbias vcm}}

# Devices of an xschem netlist, whose quoted expressions the cell reader refuses
proc drawn_devices {path} {
    set text [string map {"\n+" " "} [slurp $path]]
    set devices [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(XM\d+) (\S+) (\S+) (\S+) (\S+) (\S+) L=(\S+) W=(\S+) .* mult=(\d+) m=(\d+)$} $line \
                -> name drain gate source bulk model length width mult units]} {
            dict set devices $name [list $drain $gate $source $bulk $model $length $width $mult $units]
        }
    }
    return $devices
}

foreach {number scheme} {3 three_pairs 4 diode_degeneration} {
    test cells-views-$number "the schematic of $scheme netlists through xschem to the devices of its netlist" -body {
        global env
        set out [file join $run_folder xschem_$scheme]
        file mkdir $out
        file mkdir [file join $env(HOME) .xschem]
        exec xschem -n -s -q -x --rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
            --tcl "set undo_type memory" -o $out -N cell.spice cells/schemes/$scheme/$scheme.sch 2>@1
        set drawn [drawn_devices [file join $out cell.spice]]
        set written [netlist::read_cell cells/schemes/$scheme/$scheme.spice $scheme]
        set rows {}
        dict for {name device} [dict get $written devices] {
            set expected [list {*}[dict values [dict get $device pins]] [dict get $device model] \
                [dict get $device l] [dict get $device w] [dict get $device m] [dict get $device m]]
            lappend rows [expr {[dict exists $drawn $name] && [dict get $drawn $name] eq $expected}]
        }
        list [expr {[dict size $drawn] == [dict size [dict get $written devices]]}] [lsort -unique $rows]
    } -result {1 1}
}

# Bias on transistors at tt

foreach scheme $schemes {
    test cells-bias-$scheme "the $scheme cell is biased at tt as the tool says" -body {
        puts "  running the bias bench of $scheme"
        set printed [::amiflatgm::cells::run_bias cells/schemes/$scheme/$scheme.spice benches/schemes/$scheme.spice \
            [file join $run_folder bias $scheme] $kit]
        set outcome [::amiflatgm::cells::compare_bias [sizing $scheme] $printed]
        foreach line [dict get $outcome lines] {
            puts "    $line"
        }
        list [dict get $outcome problems] [expr {abs([dict get $printed idd_na] - 20.0) < 1.0}]
    } -result {{} 1}
}

# Bias comparison

# Bench figures that agree with the tool for a sizing, each changed as given
proc agreeing {sizing args} {
    set typical [dict get $sizing bias tt 27]
    set printed [dict create]
    foreach device [dict get $sizing devices] {
        set name [string tolower [dict get $device name]]
        switch -- [dict get $device role] {
            tail {dict set printed tail_${name}_na [expr {1e9 * [dict get $sizing ib] * [dict get $device current]}]}
            input {
                set vds [expr {1e3 * [dict get $typical vds [dict get $device name]]}]
                dict set printed vds_${name}_mv $vds
                dict set printed least_vds_${name}_mv [expr {$vds - 50.0}]
            }
        }
    }
    dict for {node value} [dict get $typical tails] {
        dict set printed node_${node}_mv [expr {1e3 * $value}]
        dict set printed least_node_${node}_mv [expr {1e3 * $value - 5.0}]
    }
    foreach {key change} $args {
        if {$change eq "drop"} {
            dict unset printed $key
        } else {
            dict set printed $key [expr {[dict get $printed $key] + $change}]
        }
    }
    return $printed
}

test cells-compare-1 {a tail current just inside 5 % passes and just past it fails, above and below} -body {
    set sizing [sizing two_pairs]
    lmap change {0.499 -0.499 0.501 -0.501} {
        llength [dict get [::amiflatgm::cells::compare_bias $sizing [agreeing $sizing tail_xm5_na $change]] problems]
    }
} -result {0 0 1 1}

test cells-compare-2 {a tail node just inside 10 mV passes and just past it fails, above and below} -body {
    set sizing [sizing two_pairs]
    lmap change {9.9 -9.9 10.1 -10.1} {
        llength [dict get [::amiflatgm::cells::compare_bias $sizing [agreeing $sizing node_sb_mv $change]] problems]
    }
} -result {0 0 1 1}

test cells-compare-3 {a VDS just inside 40 mV passes and just past it fails, above and below} -body {
    set sizing [sizing two_pairs]
    lmap change {39.9 -39.9 40.1 -40.1} {
        llength [dict get [::amiflatgm::cells::compare_bias $sizing [agreeing $sizing vds_xm3_mv $change]] problems]
    }
} -result {0 0 1 1}

test cells-compare-4 {a device or node that falls under 4 Ut in the sweep fails} -body {
    set sizing [sizing basic_pair]
    set floor [expr {4e3 * [dict get $sizing bias tt 27 ut]}]
    set printed [agreeing $sizing]
    set low [dict replace $printed least_vds_xm2_mv [expr {$floor - 0.1}]]
    set node [dict replace $printed least_node_tail_mv [expr {$floor - 0.1}]]
    set edge [dict replace $printed least_vds_xm2_mv [expr {$floor + 0.1}]]
    lmap case [list $low $node $edge] {
        llength [dict get [::amiflatgm::cells::compare_bias $sizing $case] problems]
    }
} -result {1 1 0}

test cells-compare-5 {a figure the bench did not print fails} -body {
    set sizing [sizing three_pairs]
    dict get [::amiflatgm::cells::compare_bias $sizing [agreeing $sizing tail_xm11_na drop node_sc_mv drop]] problems
} -result {{the bench printed no tail_xm11_na} {the bench printed no node_sc_mv}}

test cells-compare-6 {a bench that prints a garbled figure and a missing bench fail} -body {
    set garbled [catch {::amiflatgm::cells::run_bias cells/schemes/basic_pair/basic_pair.spice \
        [file join $cases garbled_bias.spice] [file join $run_folder garbled] $kit} message]
    set missing [catch {::amiflatgm::cells::run_bias cells/schemes/basic_pair/basic_pair.spice \
        [file join $cases absent.spice] [file join $run_folder missing] $kit} other]
    list $garbled [string match "deck log * gives idd_na \"1.2.3\"" $message] $missing \
        [string match "bias run needs */absent.spice, which is missing" $other]
} -result {1 1 1 1}

file delete -force $run_folder
cleanupTests
