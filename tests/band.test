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

cleanupTests
