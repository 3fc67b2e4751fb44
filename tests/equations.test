# Scheme equation tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm

set tool [file join [pwd] bin amiflatgm]
set decks [file join tests cases schemes]
set names [::amiflatgm::schemes::names]
set typical [::amiflatgm::range::electrical]

# Make a run folder under the system's temporary folder
close [file tempfile run_folder equations]
file delete $run_folder
file mkdir $run_folder
set env(OMP_NUM_THREADS) 1

# Measure a scheme at its flat ratio, lr in mV and efficiency in percent
proc table_row {scheme {electrical {}}} {
    global typical
    if {$electrical eq ""} {
        set electrical $typical
    }
    set result [::amiflatgm::range::measure $scheme $electrical]
    return [list [expr {1e3 * [dict get $result lr]}] [expr {100.0 * [dict get $result efficiency]}]]
}

# Round to the paper's one decimal
proc printed {values} {
    lmap value $values {format %.1f $value}
}

# Relative difference
proc apart {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

# Run the tool and return its exit code and both outputs
proc run_tool {args} {
    global tool
    set status [catch {exec tclsh $tool {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set code error
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $code $output]
    }
    return [list 0 $output]
}

# Run a behavioural deck in its own folder and return its lr_mv
proc deck_range {path} {
    global run_folder
    if {![file readable $path]} {
        error "deck $path is missing"
    }
    set folder [file join $run_folder [file rootname [file tail $path]]]
    file mkdir $folder
    set deck [file normalize $path]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck'" 2>@1} log]
    puts "ngspice [file tail $path]: exit $status"
    set found [regexp -all -inline -line {^\s*lr_mv\s*=\s*(\S+)\s*$} $log]
    if {[llength $found] != 2} {
        error "deck [file tail $path] printed [expr {[llength $found] / 2}] lr_mv lines:\n$log"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value <= 0} {
        error "deck [file tail $path] printed lr_mv = $value"
    }
    return $value
}

# Inverse hyperbolic cosine, which expr lacks
proc arcosh {y} {
    expr {log($y + sqrt($y * $y - 1.0))}
}

# Central difference of a command prefix at x
proc slope {command x step} {
    expr {([{*}$command [expr {$x + $step}]] - [{*}$command [expr {$x - $step}]]) / (2.0 * $step)}
}

# Largest relative miss of the analytic G against differences of IDM
proc worst_slope_miss {scheme design} {
    set worst 0.0
    foreach x {-2.3 -0.4 0.0 0.35 1.1 3.0} {
        set numeric [slope [list ::apply {{scheme design x} {
            ::amiflatgm::schemes::idm $scheme $x $design
        }} $scheme $design] $x 1e-4]
        set analytic [::amiflatgm::schemes::gm $scheme $x $design]
        set worst [expr {max($worst, [apart $analytic $numeric])}]
    }
    return $worst
}

# The paper's table
foreach {scheme expected} {
    basic_pair          {14.7 10.0}
    diode_degeneration  {35.8 10.0}
    single_diffusor     {116.8 26.5}
    symmetric_diffusors {58.4 26.5}
    two_pairs           {58.4 26.5}
    three_pairs         {98.1 36.4}
} {
    test equations-$scheme-1 "$scheme gives the paper's linear range and efficiency" -body {
        printed [table_row $scheme]
    } -result $expected
}

# Flat ratios
test equations-single_diffusor-2 {the single diffusor is flat at m = 0.25} -body {
    expr {abs([dict get [::amiflatgm::flat::solve single_diffusor] m] - 0.25) < 1e-9}
} -result 1

test equations-symmetric_diffusors-2 {symmetric diffusors are flat at m = 0.5} -body {
    expr {abs([dict get [::amiflatgm::flat::solve symmetric_diffusors] m] - 0.5) < 1e-9}
} -result 1

test equations-two_pairs-2 {two pairs are flat at m = 2 + sqrt(3)} -body {
    expr {abs([dict get [::amiflatgm::flat::solve two_pairs] m] - (2.0 + sqrt(3.0))) < 1e-9}
} -result 1

test equations-three_pairs-2 {three pairs are flat at m = 4 + sqrt(15) and r = 0.64} -body {
    set design [::amiflatgm::flat::solve three_pairs]
    list [expr {abs([dict get $design m] - (4.0 + sqrt(15.0))) < 1e-9}] \
        [expr {abs([dict get $design r] - 0.64) < 1e-9}]
} -result {1 1}

# Hand forms of the plain and degenerated pairs
test equations-basic_pair-2 {the plain pair matches LR = 4 (Ut/kappa) acosh(1/sqrt(MMGR))} -body {
    set misses {}
    foreach {ut kappa mmgr} {0.0257 0.7 0.99 0.0218 0.7 0.9 0.0294 0.6 0.5} {
        set electrical [::amiflatgm::range::electrical ut $ut kappa $kappa mmgr $mmgr]
        set result [::amiflatgm::range::measure basic_pair $electrical]
        set lr [expr {4.0 * $ut / $kappa * [arcosh [expr {1.0 / sqrt($mmgr)}]]}]
        lappend misses [expr {[apart [dict get $result lr] $lr] < 1e-9}] \
            [expr {abs([dict get $result efficiency] - sqrt(1.0 - $mmgr)) < 1e-9}]
    }
    set misses
} -result {1 1 1 1 1 1}

test equations-diode_degeneration-2 {degeneration widens the plain pair by (1 + kappa)/kappa} -body {
    set misses {}
    foreach kappa {0.5 0.7 0.85} {
        set electrical [::amiflatgm::range::electrical kappa $kappa]
        set plain [::amiflatgm::range::measure basic_pair $electrical]
        set diode [::amiflatgm::range::measure diode_degeneration $electrical]
        lappend misses [expr {[apart [dict get $diode lr] \
            [expr {[dict get $plain lr] * (1.0 + $kappa) / $kappa}]] < 1e-9}]
    }
    set misses
} -result {1 1 1}

# Identities between the flat forms
test equations-single_diffusor-4 {the single diffusor has twice the range of symmetric diffusors} -body {
    set single [::amiflatgm::range::measure single_diffusor $typical]
    set symmetric [::amiflatgm::range::measure symmetric_diffusors $typical]
    list [expr {[apart [dict get $single lr] [expr {2.0 * [dict get $symmetric lr]}]] < 1e-9}] \
        [expr {abs([dict get $single efficiency] - [dict get $symmetric efficiency]) < 1e-9}]
} -result {1 1}

test equations-two_pairs-7 {two flat pairs give sinh(x) / (2 + cosh(x))} -body {
    set design [::amiflatgm::flat::solve two_pairs]
    set worst 0.0
    foreach x {-1.5 0.2 0.9 2.4} {
        set hand [expr {sinh($x) / (2.0 + cosh($x))}]
        set worst [expr {max($worst, [apart [::amiflatgm::schemes::idm two_pairs $x $design] $hand])}]
    }
    expr {$worst < 1e-12}
} -result 1

# Solves from the mirror side and from m = 1
foreach scheme {two_pairs three_pairs} root [list [expr {2.0 + sqrt(3.0)}] [expr {4.0 + sqrt(15.0)}]] {
    test equations-$scheme-4 "a $scheme solve started at m = 1 finds m > 1" -body {
        set m [dict get [::amiflatgm::flat::solve $scheme -start 1] m]
        list [expr {$m > 1}] [expr {abs($m - $root) < 1e-9}]
    } -result {1 1}

    test equations-$scheme-5 "a $scheme bracket \[1/M, M\] finds m > 1" -body {
        set found {}
        foreach M {10 100 1e4} {
            set m [dict get [::amiflatgm::flat::solve $scheme -bracket [list [expr {1.0 / $M}] $M]] m]
            lappend found [expr {abs($m - $root) < 1e-9}]
        }
        set found
    } -result {1 1 1}

    test equations-$scheme-6 "a $scheme bracket without a sign change fails" -body {
        ::amiflatgm::flat::solve $scheme -bracket {0.5 2}
    } -returnCodes error -match glob -result "no sign change of the flatness equation of $scheme between m = * and m = 2"
}

test equations-two_pairs-8 {a bracket on the mirror side only gives the root above one} -body {
    set m [dict get [::amiflatgm::flat::solve two_pairs -bracket {0.2 0.3}] m]
    expr {abs($m - (2.0 + sqrt(3.0))) < 1e-9}
} -result 1

test equations-three_pairs-7 {three pairs at their flat ratio have G'' and G'''' near zero} -body {
    set design [::amiflatgm::flat::solve three_pairs]
    set conductance [list ::apply {{design x} {
        ::amiflatgm::schemes::gm three_pairs $x $design
    }} $design]
    set step 0.02
    set g [lmap k {-2 -1 0 1 2} {{*}$conductance [expr {$k * $step}]}]
    lassign $g m2 m1 g0 p1 p2
    set second [expr {($p1 - 2.0 * $g0 + $m1) / ($step ** 2) / $g0}]
    set fourth [expr {($p2 - 4.0 * $p1 + 6.0 * $g0 - 4.0 * $m1 + $m2) / ($step ** 4) / $g0}]

    # A plain pair at the same step shows what non-zero looks like
    set plain [lmap k {-2 -1 0 1 2} {::amiflatgm::schemes::gm basic_pair [expr {$k * $step}] {}}]
    lassign $plain m2 m1 g0 p1 p2
    set plain_second [expr {($p1 - 2.0 * $g0 + $m1) / ($step ** 2) / $g0}]
    list [expr {abs($second) < 1e-6}] [expr {abs($fourth) < 1e-2}] [expr {abs($plain_second) > 0.1}]
} -result {1 1 1}

# Analytic G against differences of IDM
foreach scheme $names {
    test equations-derivative_check-$scheme "G of $scheme equals the slope of its IDM" -body {
        set designs {}
        lappend designs [::amiflatgm::range::design $scheme $typical]
        lappend designs {kappa 0.55 m 1.7 r 0.3}
        set worst 0.0
        foreach design $designs {
            set worst [expr {max($worst, [worst_slope_miss $scheme $design])}]
        }
        expr {$worst < 1e-7 ? "agrees" : "misses by $worst"}
    } -result agrees
}

test equations-derivative_check-volts {G in siemens equals the slope of IDM in amperes} -body {
    set electrical [::amiflatgm::range::electrical ut 0.0257 kappa 0.7 ib 20e-9]
    set worst 0.0
    foreach scheme $names {
        set design [::amiflatgm::range::design $scheme $electrical]
        foreach vdm {-0.03 0.0 0.012 0.05} {
            set numeric [slope [list ::apply {{scheme design electrical vdm} {
                ::amiflatgm::schemes::current $scheme $vdm $design $electrical
            }} $scheme $design $electrical] $vdm 1e-6]
            set analytic [::amiflatgm::schemes::transconductance $scheme $vdm $design $electrical]
            set worst [expr {max($worst, [apart $analytic $numeric])}]
        }
    }
    expr {$worst < 1e-6 ? "agrees" : "misses by $worst"}
} -result agrees

test equations-derivative_check-hand {the plain pair's G(0) is Ib kappa / (2 Ut)} -body {
    set electrical [::amiflatgm::range::electrical ut 0.0257 kappa 0.7 ib 20e-9]
    set g [::amiflatgm::schemes::transconductance basic_pair 0.0 {} $electrical]
    format %.2f [expr {1e9 * $g}]
} -result 272.37

test equations-derivative_check-taylor {the Taylor coefficients at zero equal differences of h} -body {
    set forms {}
    foreach C {1.0 2.0 4.0 0.3} {
        lappend forms [list ::apply {{C x} {expr {sinh($x) / ($C + cosh($x))}}} $C] \
            [::amiflatgm::schemes::taylor 3 $C] [::amiflatgm::schemes::taylor 5 $C]
    }
    lappend forms [list ::apply {{x} {expr {tanh($x / 2.0)}}}] \
        [::amiflatgm::schemes::plain_taylor 3] [::amiflatgm::schemes::plain_taylor 5]
    set step 0.005
    set worst 0.0
    foreach {form third fifth} $forms {
        lassign [lmap k {-3 -2 -1 1 2 3} {{*}$form [expr {$k * $step}]}] m3 m2 m1 p1 p2 p3
        set numeric3 [expr {($p2 - 2.0 * $p1 + 2.0 * $m1 - $m2) / (2.0 * $step ** 3)}]
        set numeric5 [expr {($p3 - 4.0 * $p2 + 5.0 * $p1 - 5.0 * $m1 + 4.0 * $m2 - $m3) / (2.0 * $step ** 5)}]
        set worst [expr {max($worst,
            abs($numeric3 - $third) / max(1.0, abs($third)),
            abs($numeric5 - $fifth) / max(1.0, abs($fifth)))}]
    }
    expr {$worst < 1e-3 ? "agrees" : "misses by $worst"}
} -result agrees

# The running least and greatest G
test equations-range-1 {a G that rises and one that falls give the same half width} -body {
    set rising [list ::apply {{x} {expr {1.0 + $x * $x}}}]
    set falling [list ::apply {{x} {expr {1.0 / (1.0 + $x * $x)}}}]
    set hand [expr {sqrt(1.0 / 0.99 - 1.0)}]
    list [expr {abs([::amiflatgm::range::half_width $rising 0.99] - $hand) < 1e-12}] \
        [expr {abs([::amiflatgm::range::half_width $falling 0.99] - $hand) < 1e-12}]
} -result {1 1}

test equations-range-2 {a G with a hump is judged by its greatest value, not G(0)} -body {
    # 1 + x^2 - x^4 peaks at 1.25, so with MMGR 0.7 the range ends where G
    # falls to 0.875 beyond the peak, not where it falls to 0.7. The peak
    # is taken on the scan grid, which costs about 1e-8 in x.
    set hump [list ::apply {{x} {expr {1.0 + $x ** 2 - $x ** 4}}}]
    set x [::amiflatgm::range::half_width $hump 0.7]
    set hand [expr {sqrt((1.0 + sqrt(1.5)) / 2.0)}]
    expr {abs($x - $hand) < 1e-6}
} -result 1

test equations-range-3 {a G that never falls gives an error} -body {
    ::amiflatgm::range::half_width [list ::apply {{x} {return 1.0}}] 0.99
} -returnCodes error -result {min(G)/max(G) stays above 0.99 up to x = 60.0}

test equations-range-4 {an MMGR just below 1 gives a small positive range} -body {
    set electrical [::amiflatgm::range::electrical mmgr 0.999999]
    set lr [dict get [::amiflatgm::range::measure basic_pair $electrical] lr]
    set hand [expr {4.0 * 0.0257 / 0.7 * [arcosh [expr {1.0 / sqrt(0.999999)}]]}]
    list [expr {$lr > 0}] [expr {[apart $lr $hand] < 1e-6}]
} -result {1 1}

# Second computation in ngspice
foreach scheme $names {
    test equations-$scheme-3 "the linear range of $scheme agrees with its behavioural deck" -body {
        set deck [deck_range [file join $decks $scheme.spice]]
        set lr [lindex [table_row $scheme] 0]
        puts [format "%s: tool %.4f mV, deck %.4f mV" $scheme $lr $deck]
        expr {[apart $lr $deck] <= 0.005 ? "within 0.5 %" : "tool $lr mV, deck $deck mV"}
    } -result {within 0.5 %}
}

test equations-deck-1 {a deck that finds no crossing fails} -body {
    deck_range [file join tests cases decks no_crossing.spice]
} -returnCodes error -match glob -result {deck no_crossing.spice printed 0 lr_mv lines:*lr_mv not found*}

test equations-deck-2 {a deck that ngspice cannot read fails} -body {
    deck_range [file join tests cases decks garbled.spice]
} -returnCodes error -match glob -result {deck garbled.spice printed 0 lr_mv lines:*Error: unknown subckt*}

test equations-deck-3 {a missing deck fails} -body {
    deck_range [file join tests cases decks no_such_deck.spice]
} -returnCodes error -match glob -result {deck * is missing}

# The one-sided target
test review-DR14-1 {a +/-40 mV target at MMGR 0.9 and -20 C rejects the plain pair} -body {
    set cold [::amiflatgm::range::electrical ut 0.0218 kappa 0.7 mmgr 0.9]
    set plain [::amiflatgm::range::measure basic_pair $cold]
    list [format %.1f [expr {1e3 * [dict get $plain half]}]] \
        [::amiflatgm::range::meets basic_pair $cold 0.040] \
        [::amiflatgm::range::meets symmetric_diffusors $cold 0.040]
} -result {20.4 0 1}

test review-DR14-2 {a target just past half the range fails and one just inside meets} -body {
    set half [dict get [::amiflatgm::range::measure symmetric_diffusors $typical] half]
    list [::amiflatgm::range::meets symmetric_diffusors $typical [expr {$half * (1.0 + 1e-9)}]] \
        [::amiflatgm::range::meets symmetric_diffusors $typical [expr {$half * (1.0 - 1e-9)}]]
} -result {0 1}

test review-DR14-3 {the command marks the plain pair as missing a +/-40 mV target} -body {
    lassign [run_tool schemes --ut 0.0218 --mmgr 0.9 --target 40] code output
    list $code [regexp -line {^basic_pair .* no$} $output] \
        [regexp -line {^symmetric_diffusors .* yes$} $output]
} -result {0 1 1}

test review-DR14-4 {a target that is not a positive number fails} -body {
    lassign [run_tool schemes --target 0] zero_code zero_output
    lassign [run_tool schemes --target wide] word_code word_output
    list $zero_code $zero_output $word_code $word_output \
        [catch {::amiflatgm::range::meets basic_pair $typical -0.04}]
} -result {1 {amiflatgm: target must be a positive one-sided range, got "0"} 1 {amiflatgm: target must be a one-sided range in mV, got "wide"} 1}

# Bad arguments to the library
test equations-inputs-14 {the solver refuses bad starts, brackets and options} -body {
    set messages {}
    foreach arguments {
        {two_pairs -start 0}
        {two_pairs -start many}
        {two_pairs -bracket 2}
        {two_pairs -bracket {0 2}}
        {two_pairs -step 2}
        {two_pairs -start}
        {basic_pair}
    } {
        catch {::amiflatgm::flat::solve {*}$arguments} message
        lappend messages $message
    }
    join $messages \n
} -result [join {
    {start ratio must be a positive number, got "0"}
    {start ratio must be a positive number, got "many"}
    {ratio bracket must hold two positive numbers, got "2"}
    {ratio bracket must hold two positive numbers, got "0 2"}
    {unknown option "-step", expected -start or -bracket}
    {option -start needs a value}
    {scheme basic_pair has no ratio to make flat}
} \n]

test equations-inputs-15 {the electrical parameters refuse a missing value and an unknown name} -body {
    list [catch {::amiflatgm::range::electrical mmgr} first] $first \
        [catch {::amiflatgm::range::electrical vt 0.025} second] $second
} -result {1 {parameter mmgr needs a value} 1 {unknown parameter "vt", expected ut, kappa, mmgr or ib}}

test equations-inputs-16 {kappa and Ut are taken up to their limits and refused just past} -body {
    list [catch {::amiflatgm::range::electrical kappa 1.0}] \
        [catch {::amiflatgm::range::electrical kappa 1.000001}] \
        [catch {::amiflatgm::range::electrical ut 0.1}] \
        [catch {::amiflatgm::range::electrical ut 0.100001}] \
        [catch {::amiflatgm::range::electrical ib 0}]
} -result {0 1 0 1 1}

# The command
test equations-table-1 {the command prints the paper's table} -body {
    lassign [run_tool schemes] code output
    set rows {}
    foreach line [lrange [split [string trim $output] \n] 2 end] {
        lappend rows [lindex $line 0] [lindex $line end-1] [lindex $line end]
    }
    list $code $rows
} -result {0 {basic_pair 14.7 10.0 diode_degeneration 35.8 10.0 single_diffusor 116.8 26.5 symmetric_diffusors 58.4 26.5 two_pairs 58.4 26.5 three_pairs 98.1 36.4}}

foreach {number arguments message} {
    1 {schemes --mmgr 0} {mmgr must lie strictly between 0 and 1, got 0.0}
    2 {schemes --mmgr 1} {mmgr must lie strictly between 0 and 1, got 1.0}
    3 {schemes --mmgr 1.000001} {mmgr must lie strictly between 0 and 1, got 1.000001}
    4 {schemes --mmgr flat} {mmgr must be a number, got "flat"}
    5 {schemes --kappa 0} {kappa must lie in (0, 1\], got 0.0}
    6 {schemes --scheme pentode} {unknown scheme "pentode", expected one of: *}
    7 {schemes --ut} {option --ut needs a value}
    8 {schemes --ut 25.7} {ut is the thermal voltage in volts and must lie in (0, 0.1\], got 25.7}
    9 {schemes --width 2} {unknown option "--width", expected one of *}
    10 {} {no command given*}
    11 {sizes} {unknown command "sizes"*}
    12 {schemes --mmgr nan} {mmgr must be a number, got "nan"}
} {
    test equations-inputs-$number "bad input fails: $arguments" -body {
        lassign [run_tool {*}$arguments] code output
        list $code [string match "amiflatgm: $message" $output]
    } -result {1 1}
}

test equations-inputs-13 {one scheme is printed on its own} -body {
    lassign [run_tool schemes --scheme two_pairs] code output
    list $code [llength [split [string trim $output] \n]] [lindex [split $output \n] end]
} -result {0 3 {two_pairs            m = 3.73205                  58.4            26.5}}

file delete -force $run_folder
cleanupTests
