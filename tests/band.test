# Band range tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm

set tool [file join [pwd] bin amiflatgm]
set electrical [::amiflatgm::range::electrical ut 0.0258 kappa 0.67]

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

proc band {m tolerance} {
    global electrical
    ::amiflatgm::range::band_range symmetric_diffusors $electrical [dict create kappa 0.67 m $m] $tolerance
}

# The symmetric diffusors give G(c)/G(0) = (1 + a)(c + a) / (1 + a c)^2 with
# c = cosh(x) and a = 2m / (1 + 2m). It equals L where
# L a^2 c^2 + (2 a L - 1 - a) c + L - a (1 + a) = 0, and it peaks at
# c = (1 - 2 a^2) / a.
proc crossings {m level} {
    set a [expr {2.0 * $m / (1.0 + 2.0 * $m)}]
    set A [expr {$level * $a * $a}]
    set B [expr {2.0 * $a * $level - 1.0 - $a}]
    set C [expr {$level - $a * (1.0 + $a)}]
    set root [expr {sqrt($B * $B - 4.0 * $A * $C)}]
    set xs {}
    foreach c [list [expr {(-$B - $root) / (2.0 * $A)}] [expr {(-$B + $root) / (2.0 * $A)}]] {
        if {$c > 1.0} {
            lappend xs [expr {log($c + sqrt($c * $c - 1.0))}]
        }
    }
    return $xs
}

proc peak {m} {
    set a [expr {2.0 * $m / (1.0 + 2.0 * $m)}]
    set c [expr {max(1.0, (1.0 - 2.0 * $a * $a) / $a)}]
    expr {(1.0 + $a) * ($c + $a) / (1.0 + $a * $c) ** 2}
}

test band-hand-1 {at m = 0.5 the 10 % band equals the one-sided range at MMGR 0.9} -body {
    set found [band 0.5 0.1]
    set hand [lindex [crossings 0.5 0.9] end]
    set mmgr [dict get [::amiflatgm::range::measure symmetric_diffusors \
        [dict replace $electrical mmgr 0.9] [dict create kappa 0.67 m 0.5]] half]
    puts [format "  x %.6f, hand %.6f; %.4f mV, MMGR 0.9 %.4f mV" [dict get $found x] $hand \
        [expr {1e3 * [dict get $found half]}] [expr {1e3 * $mmgr}]]
    list [expr {abs([dict get $found x] - $hand) < 1e-9}] [format %.4f $hand] \
        [expr {abs([dict get $found half] - $mmgr) < 1e-9}] [dict get $found edge]
} -result {1 1.5163 1 lower}

test band-hand-2 {at m = 1/3 Gm peaks at 1.042 and the band ends at its lower edge} -body {
    set found [band [expr {1.0 / 3.0}] 0.1]
    set hand [lindex [crossings [expr {1.0 / 3.0}] 0.9] end]
    list [format %.4f [peak [expr {1.0 / 3.0}]]] [expr {abs([dict get $found x] - $hand) < 1e-9}] \
        [dict get $found edge]
} -result {1.0417 1 lower}

test band-hand-3 {at m = 0.25 Gm peaks at 1.125 and the band ends where it rises through 1.1} -body {
    set found [band 0.25 0.1]
    set hand [lindex [crossings 0.25 1.1] 0]
    puts [format "  x %.6f, hand %.6f, %.3f mV" [dict get $found x] $hand [expr {1e3 * [dict get $found half]}]]
    list [format %.4f [peak 0.25]] [expr {abs([dict get $found x] - $hand) < 1e-9}] [dict get $found edge]
} -result {1.1250 1 upper}

test band-edge-1 {a band just inside the peak of m = 1/3 ends at the upper edge and one just outside at the lower} -body {
    set excess [expr {[peak [expr {1.0 / 3.0}]] - 1.0}]
    list [dict get [band [expr {1.0 / 3.0}] [expr {$excess * 0.999}]] edge] \
        [dict get [band [expr {1.0 / 3.0}] [expr {$excess * 1.001}]] edge]
} -result {upper lower}

test band-edge-2 {a band just inside the peak of m = 0.25 ends at the upper edge and one just outside at the lower} -body {
    set excess [expr {[peak 0.25] - 1.0}]
    list [dict get [band 0.25 [expr {$excess * 0.999}]] edge] [dict get [band 0.25 [expr {$excess * 1.001}]] edge]
} -result {upper lower}

test band-edge-3 {the search reaches past t = 3} -body {
    # At m = 0.3 a band of 50 % is left at x = 3.35
    set found [band 0.3 0.5]
    list [expr {[dict get $found x] > 3.0}] [expr {abs([dict get $found x] - [lindex [crossings 0.3 0.5] end]) < 1e-9}]
} -result {1 1}

test band-edge-4 {a band that is never left inside the search fails} -body {
    band 0.5 1.0
} -returnCodes error -result {G stays within 100 % of its zero-input value up to x = 10}

test band-edge-5 {a band that is not a positive fraction fails} -body {
    list [catch {band 0.5 0} one] $one [catch {band 0.5 x} two] $two
} -result {1 {band must be a positive fraction, got "0"} 1 {band must be a positive fraction, got "x"}}

# Command line

test band-cli-1 {schemes gives the band range of a drawn ratio} -body {
    lassign [tool schemes --scheme symmetric_diffusors --ratio 0.25 --band 10 --ut 0.0258 --kappa 0.67 --format tsv] code output
    set fields [split [lindex [split $output \n] 1] \t]
    set hand [expr {[lindex [crossings 0.25 1.1] 0] * 0.0258 / 0.67 * 1e3}]
    list $code [lindex $fields 0] [lindex $fields 1] [expr {abs([lindex $fields 5] - $hand) < 1e-6}] [lindex $fields 6]
} -result {0 symmetric_diffusors 0.25 1 upper}

test band-cli-2 {a ratio without one scheme, a scheme without a ratio and a bad band fail} -body {
    list [tool schemes --ratio 0.3] [tool schemes --scheme three_pairs --ratio 0.3] \
        [tool schemes --scheme symmetric_diffusors --ratio -1] [tool schemes --band 100]
} -result {{1 {amiflatgm: --ratio needs --scheme single_diffusor, symmetric_diffusors or two_pairs}} {1 {amiflatgm: --ratio needs --scheme single_diffusor, symmetric_diffusors or two_pairs}} {1 {amiflatgm: --ratio must be a positive number, got "-1"}} {1 {amiflatgm: --band must be a tolerance in percent between 0 and 100, got "100"}}}

# A curve centred off zero input
#
# The plain pair's G(x) = sech^2(x / 2) in x = kappa V / Ut. Centred at
# s, G(0) = sech^2(s / 2), and the side away from the centre leaves the 10 %
# band where sech^2((x + s) / 2) = 0.9 sech^2(s / 2), at
# x = 2 acosh(cosh(s / 2) / sqrt(0.9)) - s.
proc acosh_of {y} {
    expr {log($y + sqrt($y * $y - 1.0))}
}

proc pair_centred {center} {
    global electrical
    ::amiflatgm::range::centred_band basic_pair $electrical [dict create kappa 0.67] 0.1 $center
}

test band-centre-1 {a pair centred 2 mV to either side leaves the band on the far side, as by hand} -body {
    set s [expr {0.002 * 0.67 / 0.0258}]
    set hand [expr {(2.0 * [acosh_of [expr {cosh($s / 2.0) / sqrt(0.9)}]] - $s) * 0.0258 / 0.67}]
    set right [pair_centred 0.002]
    set left [pair_centred -0.002]
    puts [format "  tool %.5f and %.5f mV, hand %.5f mV" [expr {1e3 * [dict get $right half]}] \
        [expr {1e3 * [dict get $left half]}] [expr {1e3 * $hand}]]
    list [expr {abs([dict get $right half] - $hand) < 1e-8}] [dict get $right side] \
        [expr {abs([dict get $left half] - $hand) < 1e-8}] [dict get $left side]
} -result {1 lower 1 upper}

test band-centre-2 {at a centre of zero the band is the scheme's own} -body {
    set own [::amiflatgm::range::band_range symmetric_diffusors $electrical [dict create kappa 0.67 m 0.5] 0.1]
    set centred [::amiflatgm::range::centred_band symmetric_diffusors $electrical [dict create kappa 0.67 m 0.5] 0.1 0.0]
    expr {abs([dict get $own half] - [dict get $centred half]) < 1e-12}
} -result 1

test band-centre-3 {a centre that is no number fails} -body {
    pair_centred 2mV
} -returnCodes error -result {centre must be a number of volts, got "2mV"}

# The window [-v, v] about zero input holds the pair's peak once v passes
# s, and its least G is sech^2((v + s) / 2), so at MMGR 0.9 its half width
# is v = 2 acosh(1 / sqrt(0.9)) - s, and the efficiency the mean of
# tanh((v - s) / 2) and tanh((v + s) / 2).
test band-centre-4 {a centred pair's MMGR range and efficiency against the hand's} -body {
    set s [expr {0.002 * 0.67 / 0.0258}]
    set v [expr {2.0 * [acosh_of [expr {1.0 / sqrt(0.9)}]] - $s}]
    set found [::amiflatgm::range::centred_measure basic_pair [dict replace $electrical mmgr 0.9] \
        [dict create kappa 0.67] 0.002]
    set efficiency [expr {(tanh(($v - $s) / 2.0) + tanh(($v + $s) / 2.0)) / 2.0}]
    puts [format "  tool LR %.5f mV, hand %.5f mV; efficiency %.6f, hand %.6f" [expr {1e3 * [dict get $found lr]}] \
        [expr {2e3 * $v * 0.0258 / 0.67}] [dict get $found efficiency] $efficiency]
    list [expr {abs([dict get $found lr] - 2.0 * $v * 0.0258 / 0.67) < 1e-8}] \
        [expr {abs([dict get $found efficiency] - $efficiency) < 1e-8}]
} -result {1 1}

# Band sizing

# Candidates of a scheme at every whole ratio within a unit limit, judged by the closed form at one set of constants
proc closed_candidates {scheme units ut kappa} {
    set electrical [::amiflatgm::range::electrical ut $ut kappa $kappa]
    set options [dict remove [::amiflatgm::cli::size_options {}] target]
    dict set options cell [file join cells symdiff_ota symdiff_ota.params]
    dict set options scheme $scheme
    dict set options units $units
    lmap whole [::amiflatgm::band::ratios $scheme $units] {
        set cell [::amiflatgm::cells::size [dict replace $options drawn_units [list [dict get $whole p] [dict get $whole q]]]]
        set found [::amiflatgm::band::closed $scheme [dict get $cell design] $electrical]
        dict create label "[dict get $whole p]:[dict get $whole q]" area [dict get $cell area_um2] \
            units [dict get $cell input_units] \
            claim [dict create band_mv [dict get $found band_mv] corner paper peak_pct [dict get $found peak_pct] peak_corner paper]
    }
}

test sizing-band-1 {at the paper's constants band sizing draws symmetric diffusors 2:6, whose band and peak equal the closed form's by hand} -body {
    set candidates [closed_candidates symmetric_diffusors 16 0.0257 0.7]
    set pick [::amiflatgm::band::model_widest $candidates "symmetric diffusors"]
    set third [expr {1.0 / 3.0}]
    set hand_band [expr {1e3 * [lindex [crossings $third 0.9] end] * 0.0257 / 0.7}]
    set hand_peak [expr {100.0 * ([peak $third] - 1.0)}]
    set quarter [lsearch -inline -index 1 $candidates 2:8]
    puts [format "  %s: %.3f mV (hand %.3f), peak %.4f %% (hand %.4f); 2:8 peaks %.2f %%" [dict get $pick label] \
        [dict get $pick claim band_mv] $hand_band [dict get $pick claim peak_pct] $hand_peak [dict get $quarter claim peak_pct]]
    list [dict get $pick label] [format %.2f $hand_band] [expr {abs([dict get $pick claim band_mv] - $hand_band) < 1e-6}] \
        [format %.3f $hand_peak] [expr {abs([dict get $pick claim peak_pct] - $hand_peak) < 0.01}] \
        [format %.1f [dict get $quarter claim peak_pct]]
} -result {2:6 77.19 1 4.167 1 10.0}

test sizing-band-2 {a model peak of 5.001 % breaks the rule and one of 4.999 % keeps it} -body {
    set over {label over area 1000.0 units 8 claim {band_mv 70.0 corner tt peak_pct 5.001 peak_corner tt}}
    set under {label under area 2000.0 units 16 claim {band_mv 60.0 corner tt peak_pct 4.999 peak_corner tt}}
    list [::amiflatgm::band::keeps [dict get $over claim]] [::amiflatgm::band::keeps [dict get $under claim]] \
        [dict get [::amiflatgm::band::model_widest [list $over $under] test] label] \
        [dict get [::amiflatgm::band::model_least [list $over $under] 50 test] label]
} -result {0 1 under under}

test sizing-band-3 {of two ratios of equal band the smaller is taken, and of two of equal area the wider claim is tried first, in either order} -body {
    set small {label small area 1443.7 units 8 claim {band_mv 60.0 corner tt peak_pct 1.0 peak_corner tt}}
    set large {label large area 1549.5 units 8 claim {band_mv 60.004 corner tt peak_pct 1.0 peak_corner tt}}
    set narrow {label narrow area 1443.7 units 8 claim {band_mv 55.0 corner tt peak_pct 1.0 peak_corner tt}}
    set wide {label wide area 1443.9 units 8 claim {band_mv 58.0 corner tt peak_pct 1.0 peak_corner tt}}
    list [dict get [::amiflatgm::band::model_widest [list $small $large] test] label] \
        [dict get [::amiflatgm::band::model_widest [list $large $small] test] label] \
        [lmap candidate [::amiflatgm::verify::order [list $narrow $wide]] {dict get $candidate label}] \
        [lmap candidate [::amiflatgm::verify::order [list $wide $narrow]] {dict get $candidate label}] \
        [dict get [::amiflatgm::band::model_least [list $narrow $wide] 50 test] label] \
        [dict get [::amiflatgm::band::model_least [list $wide $narrow] 50 test] label]
} -result {small small {wide narrow} {wide narrow} wide wide}

test sizing-band-4 {ratios of which none keeps the peak rule, and a unit limit that leaves three pairs no ratio, fail with a message} -body {
    # Every unit limit keeps a ratio near the flat one, whose Gm hardly
    # peaks, so the ratios of two pairs that peak past 5 % are taken alone
    set peaked [lmap candidate [closed_candidates two_pairs 16 0.0257 0.7] {
        if {[dict get $candidate claim peak_pct] <= 5.0} continue
        set candidate
    }]
    set none [catch {::amiflatgm::band::model_widest $peaked "two pairs within 16 units"} message]
    lassign [tool size --scheme three_pairs --sizing band --units 4 --model-only] code output
    list $none [string match "no ratio of two pairs within 16 units keeps its Gm peak within 5 % of Gm0 at every corner; the least is * % at paper (*)" $message] \
        $code $output
} -result {1 1 1 {amiflatgm: three_pairs within 4 units offer no whole-unit ratio}}

test sizing-band-5 {band sizing of a scheme without a free ratio, and an unknown sizing, fail} -body {
    list [tool size --scheme basic_pair --sizing band] [tool size --scheme diode_degeneration --sizing band --target 30] \
        [tool size --sizing wide] [catch {::amiflatgm::band::ratios basic_pair 16} message] $message
} -result {{1 {amiflatgm: --sizing band needs a scheme with a free ratio; basic_pair has none}} {1 {amiflatgm: --sizing band needs a scheme with a free ratio; diode_degeneration has none}} {1 {amiflatgm: unknown sizing "wide", expected flat or band}} 1 {scheme basic_pair has no free ratio to size for its band}}

test sizing-band-6 {the ratios come once each with their fewest units, even for the diffusors and wide first for the pairs} -body {
    list [lmap whole [::amiflatgm::band::ratios symmetric_diffusors 8] {format %d:%d [dict get $whole p] [dict get $whole q]}] \
        [lmap whole [::amiflatgm::band::ratios two_pairs 5] {format %d:%d [dict get $whole p] [dict get $whole q]}] \
        [catch {::amiflatgm::band::ratios two_pairs 1} message] $message
} -result {{2:2 2:4 4:2 2:6 6:2} {2:1 3:1 3:2 4:1} 1 {unit limit must be a whole number of at least 2, got "1"}}

test sizing-band-7 {each committed band cell is the model's widest band under the rule, verified at every corner with its peak under 5 %} -body {
    set options [dict remove [::amiflatgm::cli::size_options {}] target]
    dict set options cell [file join cells symdiff_ota symdiff_ota.params]
    set points [::amiflatgm::point::read_table [dict get $options point]]
    lmap scheme {single_diffusor symmetric_diffusors two_pairs three_pairs} {
        set pick [::amiflatgm::band::model_widest [::amiflatgm::band::scheme_candidates [dict replace $options scheme $scheme] $points] $scheme]
        set cell [::amiflatgm::views::read_parameters [file join cells schemes ${scheme}_band ${scheme}_band.params]]
        set peaks [dict values [dict get $cell peaks_pct]]
        puts "  $scheme: [dict get $pick ratio], verified [dict get $cell verified_band band_mv] mV, peaks up to [tcl::mathfunc::max {*}$peaks] %"
        list [expr {[dict get $pick ratio] eq "[dict get $cell units [lindex [dict keys [dict get $cell units]] 0]]:[dict get $cell units [lindex [dict keys [dict get $cell units]] 1]]"}] \
            [dict get $cell sizing] [llength $peaks] [expr {[tcl::mathfunc::max {*}$peaks] <= 5.0}]
    }
} -result {{1 band 15 1} {1 band 15 1} {1 band 15 1} {1 band 15 1}}

test sizing-band-8 {the measured peak of symmetric diffusors 2:6 at tt lies within a point of the model's, as a second calculation} -body {
    set points [::amiflatgm::point::read_table [file join benches fit point.tsv]]
    set claim [::amiflatgm::verify::claim symmetric_diffusors {kappa 0.7 m 0.3333333333333333} $points]
    set cell [::amiflatgm::views::read_parameters [file join cells schemes symmetric_diffusors_band symmetric_diffusors_band.params]]
    set model [dict get $claim peaks tt]
    set measured [dict get $cell peaks_pct tt]
    puts [format "  tt: model %.2f %%, measured %.1f %%" $model $measured]
    expr {abs($model - $measured) < 1.0 && $measured > 0.5}
} -result 1

cleanupTests
