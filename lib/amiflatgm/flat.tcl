# Maximally flat ratios

package require math::calculus

namespace eval ::amiflatgm::flat {
    namespace export solve equation has_ratio

    # Search limits in L = ln m
    variable lowest 1e-3
    variable highest 30.0
    variable widenings 40
    variable tolerance 1e-14
}

proc ::amiflatgm::flat::has_ratio {scheme} {
    ::amiflatgm::schemes::check $scheme
    return [expr {$scheme ni {basic_pair diode_degeneration}}]
}

# The pair equations are even in L, so only L > 0 is searched
proc ::amiflatgm::flat::is_even {scheme} {
    return [expr {$scheme in {two_pairs three_pairs}}]
}

# Plain-pair tail of three pairs that zeroes G''(0) at L
proc ::amiflatgm::flat::plain_share {L} {
    set C [expr {cosh($L)}]
    set h3 [::amiflatgm::schemes::taylor 3 $C]
    return [expr {-2.0 * $h3 / [::amiflatgm::schemes::plain_taylor 3]}]
}

# Lowest non-zero even derivative of G at zero input, as a function of L
#
# Positive factors are dropped, so only the sign and the root matter. For
# three pairs G''(0) is linear in r, so r is eliminated first and the
# numerator of G''''(0) is returned.
proc ::amiflatgm::flat::equation {scheme L} {
    set m [expr {exp($L)}]
    switch -- [::amiflatgm::schemes::check $scheme] {
        single_diffusor {
            return [::amiflatgm::schemes::taylor 3 [expr {1.0 / (2.0 * $m)}]]
        }
        symmetric_diffusors {
            return [::amiflatgm::schemes::taylor 3 [expr {(1.0 + 2.0 * $m) / (2.0 * $m)}]]
        }
        two_pairs {
            return [::amiflatgm::schemes::taylor 3 [expr {cosh($L)}]]
        }
        three_pairs {
            set r [plain_share $L]
            set h5 [::amiflatgm::schemes::taylor 5 [expr {cosh($L)}]]
            return [expr {2.0 * $h5 + $r * [::amiflatgm::schemes::plain_taylor 5]}]
        }
        default {
            return -code error "scheme $scheme has no ratio to make flat"
        }
    }
}

# Interval of L covered by an interval of m
proc ::amiflatgm::flat::span {scheme low high} {
    variable lowest
    foreach m [list $low $high] {
        if {![string is double -strict $m] || $m <= 0} {
            return -code error "ratio bracket must hold two positive numbers, got \"$low $high\""
        }
    }
    set a [expr {log(min($low, $high))}]
    set b [expr {log(max($low, $high))}]
    if {![is_even $scheme]} {
        return [list $a $b]
    }

    # Fold onto L > 0, where a bracket across m = 1 starts near zero
    if {$a <= 0 && $b >= 0} {
        return [list $lowest [expr {max(-$a, $b, $lowest)}]]
    }
    set a [expr {abs($a)}]
    set b [expr {abs($b)}]
    return [list [expr {max(min($a, $b), $lowest)}] [expr {max($a, $b, $lowest)}]]
}

# Widen a bracket around a start value until it holds a sign change
proc ::amiflatgm::flat::widen {scheme L} {
    variable lowest
    variable highest
    variable widenings
    set step 0.25
    for {set count 0} {$count < $widenings} {incr count} {
        set a [expr {max($L - $step, [is_even $scheme] ? $lowest : -$highest)}]
        set b [expr {min($L + $step, $highest)}]
        if {[equation $scheme $a] * [equation $scheme $b] <= 0} {
            return [list $a $b]
        }
        set step [expr {2.0 * $step}]
    }
    return [list $a $b]
}

# Find the flat ratio of a scheme
#
# Options are -start M, a ratio to widen a bracket from, or -bracket {M1 M2}.
# The result is a dict with m, and r for three pairs.
proc ::amiflatgm::flat::solve {scheme args} {
    variable lowest
    variable tolerance
    if {![has_ratio $scheme]} {
        return -code error "scheme $scheme has no ratio to make flat"
    }
    if {[llength $args] % 2} {
        return -code error "option [lindex $args end] needs a value"
    }
    set bracket {}
    set start 1.0
    foreach {option value} $args {
        switch -- $option {
            -start {
                if {![string is double -strict $value] || $value <= 0} {
                    return -code error "start ratio must be a positive number, got \"$value\""
                }
                set start $value
            }
            -bracket {
                if {[llength $value] != 2} {
                    return -code error "ratio bracket must hold two positive numbers, got \"$value\""
                }
                set bracket $value
            }
            default {
                return -code error "unknown option \"$option\", expected -start or -bracket"
            }
        }
    }

    # Bracket the root in L
    if {$bracket ne ""} {
        lassign [span $scheme {*}$bracket] a b
    } else {
        set L [expr {log($start)}]
        if {[is_even $scheme]} {
            set L [expr {max(abs($L), $lowest)}]
        }
        lassign [widen $scheme $L] a b
    }
    set fa [equation $scheme $a]
    set fb [equation $scheme $b]
    if {$fa * $fb > 0} {
        return -code error [format "no sign change of the flatness equation of %s between m = %.6g and m = %.6g" \
            $scheme [expr {exp($a)}] [expr {exp($b)}]]
    }

    # Refine by bisection
    if {$fa == 0} {
        set L $a
    } elseif {$fb == 0} {
        set L $b
    } else {
        interp alias {} ::amiflatgm::flat::target {} ::amiflatgm::flat::equation $scheme
        set L [::math::calculus::root_bisection ::amiflatgm::flat::target $a $b $tolerance]
    }
    set result [dict create m [expr {exp($L)}]]
    if {$scheme eq "three_pairs"} {
        dict set result r [plain_share $L]
    }
    return $result
}
