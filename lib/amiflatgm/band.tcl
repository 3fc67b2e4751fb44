# Band-optimal sizing

namespace eval ::amiflatgm::band {
    # Greatest peak of Gm over Gm0 at any corner, in percent. A ratio past
    # the flat one lets Gm rise before it falls, which widens the +/-10 %
    # band; half of that tolerance leaves the band intact where the model
    # misjudges the peak.
    variable peak 5.0

    # Model bands within this many mV are equal
    variable equal_mv 0.005

    # Without a target, at most this many ratios are measured, in order of
    # model band, before the sizing gives up on a measured peak over the rule
    variable tries 3
}

# Check a sizing's name and return it
proc ::amiflatgm::band::check_sizing {sizing} {
    if {$sizing ni {flat band}} {
        return -code error "unknown sizing \"$sizing\", expected flat or band"
    }
    return $sizing
}

# Whole-unit ratios p:q of a scheme with p + q at most the unit limit
#
# Each ratio comes once, with its fewest units. The diffusor schemes take
# even p and q, as the layout splits each device over two rows. The pair
# schemes take the wide device first, p > q, since m and 1/m draw the same
# cell. The result is a list of dicts of p, q and m, by units and then p.
proc ::amiflatgm::band::ratios {scheme units} {
    if {![::amiflatgm::flat::has_ratio $scheme]} {
        return -code error "scheme $scheme has no free ratio to size for its band"
    }
    if {![string is integer -strict $units] || $units < 2} {
        return -code error "unit limit must be a whole number of at least 2, got \"$units\""
    }
    set even [expr {$scheme in {single_diffusor symmetric_diffusors}}]
    set pairs [expr {$scheme in {two_pairs three_pairs}}]
    set seen [dict create]
    set result {}
    for {set total 2} {$total <= $units} {incr total} {
        for {set p 1} {$p < $total} {incr p} {
            set q [expr {$total - $p}]
            if {($even && ($p % 2 || $q % 2)) || ($pairs && $p <= $q)} {
                continue
            }
            set divisor [gcd $p $q]
            set reduced [list [expr {$p / $divisor}] [expr {$q / $divisor}]]
            if {[dict exists $seen $reduced]} {
                continue
            }
            dict set seen $reduced 1
            lappend result [dict create p $p q $q m [expr {double($p) / $q}]]
        }
    }
    return $result
}

proc ::amiflatgm::band::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Band in mV and peak of Gm over Gm0 in percent of a design in the closed form
#
# One set of constants, the curve centred at zero input, as the paper's
# figures take it.
proc ::amiflatgm::band::closed {scheme design electrical {tolerance 0.1}} {
    set found [::amiflatgm::range::band_range $scheme $electrical $design $tolerance]
    return [dict create band_mv [expr {1e3 * [dict get $found half]}] peak_pct [expr {100.0 * [dict get $found peak]}] \
        edge [dict get $found edge]]
}

# Whether a model claim keeps the peak rule at every corner
proc ::amiflatgm::band::keeps {claim} {
    variable peak
    expr {[dict get $claim peak_pct] <= $peak}
}

# Candidates whose model claim keeps the peak rule
proc ::amiflatgm::band::kept {candidates} {
    lmap candidate $candidates {
        if {![keeps [dict get $candidate claim]]} continue
        set candidate
    }
}

# Candidates in order of model band, greatest first
#
# Bands within equal_mv are equal, and then the less area goes first, then
# the fewer units.
proc ::amiflatgm::band::widest_order {candidates} {
    lsort -command [list ::apply {{a b} {
        set apart [expr {[dict get $a claim band_mv] - [dict get $b claim band_mv]}]
        if {abs($apart) > $::amiflatgm::band::equal_mv} {
            return [expr {$apart > 0 ? -1 : 1}]
        }
        set apart [expr {[dict get $a area] - [dict get $b area]}]
        if {abs($apart) >= 0.5} {
            return [expr {$apart < 0 ? -1 : 1}]
        }
        expr {[dict get $a units] - [dict get $b units]}
    }}] $candidates
}

# Refuse a list with no ratio under the peak rule, naming the least peak
proc ::amiflatgm::band::none_kept {candidates what} {
    variable peak
    if {![llength $candidates]} {
        return -code error "$what offer no whole-unit ratio"
    }
    set least ""
    foreach candidate $candidates {
        if {$least eq "" || [dict get $candidate claim peak_pct] < [dict get $least claim peak_pct]} {
            set least $candidate
        }
    }
    return -code error [format "no ratio of %s keeps its Gm peak within %g %% of Gm0 at every corner; the least is %.2f %% at %s (%s)" \
        $what $peak [dict get $least claim peak_pct] [dict get $least claim peak_corner] [dict get $least label]]
}

# The model's choice without a target: the kept candidate of greatest model band
proc ::amiflatgm::band::model_widest {candidates what} {
    set kept [kept $candidates]
    if {![llength $kept]} {
        none_kept $candidates $what
    }
    return [lindex [widest_order $kept] 0]
}

# The model's choice for a target in mV: the kept candidate of least area whose claim clears it with the guard
proc ::amiflatgm::band::model_least {candidates target what} {
    set kept [kept $candidates]
    if {![llength $kept]} {
        none_kept $candidates $what
    }
    ::amiflatgm::verify::model_least $kept $target
}

# Verify the kept candidates in order of model band and take the first whose measured peak keeps the rule
#
# At most tries candidates are measured. The result holds pick (empty when
# none keeps the rule) and tried, as verify::pick gives them.
proc ::amiflatgm::band::verify_widest {candidates what cache kit jobs label} {
    variable peak
    variable tries
    set kept [kept $candidates]
    if {![llength $kept]} {
        none_kept $candidates $what
    }
    set tried {}
    foreach candidate [lrange [widest_order $kept] 0 $tries-1] {
        set measured [::amiflatgm::verify::measure $candidate $cache $kit $jobs $label]
        set worst [dict get $measured worst]
        set highest [::amiflatgm::verify::highest [dict get $measured bands]]
        set verdict [expr {[::amiflatgm::verify::keeps $candidate $measured] ? "kept" : "peaked"}]
        lappend tried [dict merge $candidate [dict create verdict $verdict measured $measured]]
        puts $::amiflatgm::fit::output [format "%s: %s measured%s, worst band %.1f mV at %s, model claim %.2f mV; Gm peaks %.1f %% over Gm0 at %s, %s the %g %% rule" \
            $label [dict get $candidate label] [expr {[dict get $measured cached] ? " from the cache" : ""}] \
            [dict get $worst band_mv] [dict get $worst corner] [dict get $candidate claim band_mv] \
            [dict get $highest peak_pct] [dict get $highest corner] [expr {$verdict eq "kept" ? "within" : "over"}] $peak]
        if {$verdict eq "kept"} {
            return [dict create pick [lindex $tried end] tried $tried]
        }
    }
    return [dict create pick "" tried $tried]
}

# Peaks measured at each corner, in percent rounded to 0.1, for views that must rebuild equal
proc ::amiflatgm::band::rounded_peaks {bands} {
    set result {}
    dict for {corner row} $bands {
        lappend result $corner [format %.1f [dict get $row peak_pct]]
    }
    return $result
}

# Lines of a band-sized cell's parameter file
#
# The sizing holds claim, the model's dict, and verified, the verification's
# (band_mv, corner, corners, guard_pct, peaks and peak_pct, peak_corner),
# or none when the verification did not run.
proc ::amiflatgm::band::parameter_lines {sizing} {
    variable peak
    set claim [dict get $sizing claim]
    set lines [list "sizing band" \
        [format "peak_rule_pct %g" $peak] \
        [format "model_band {band_mv %.2f corner %s peak_pct %.2f peak_corner %s}" [dict get $claim band_mv] \
            [dict get $claim corner] [dict get $claim peak_pct] [dict get $claim peak_corner]]]
    set verified [dict get $sizing verified]
    if {$verified eq "none"} {
        lappend lines "verified_band none"
    } else {
        lappend lines [format "verified_band {band_mv %s corner %s corners %d guard_pct %s peak_pct %s peak_corner %s}" \
            [dict get $verified band_mv] [dict get $verified corner] [dict get $verified corners] \
            [dict get $verified guard_pct] [dict get $verified peak_pct] [dict get $verified peak_corner]] \
            "peaks_pct {[dict get $verified peaks]}"
    }
    return $lines
}

# Candidates of a scheme cell under band sizing, one a whole ratio within the unit limit
#
# The options are what cells::size takes. Each candidate is the scheme
# cell at that ratio, named NAME_band, with its model claim, its area from
# the cell's row model and what the verification runs. A ratio at which
# three pairs need no plain pair is left out.
proc ::amiflatgm::band::scheme_candidates {options points} {
    variable peak
    set scheme [dict get $options scheme]
    set name ${scheme}_band
    set result {}
    foreach whole [ratios $scheme [dict get $options units]] {
        set p [dict get $whole p]
        set q [dict get $whole q]
        if {$scheme eq "three_pairs"
                && [dict get [::amiflatgm::size::drawn $scheme [dict get $whole m] 1.0] r] <= 0} {
            continue
        }
        set sizing [::amiflatgm::cells::size [dict merge $options [dict create drawn_units [list $p $q] name $name sizing band]]]
        lappend result [dict create name $name label "$scheme band $p:$q" scheme $scheme sizing band ratio "$p:$q" \
            area [dict get $sizing area_um2] units [dict get $sizing input_units] \
            claim [::amiflatgm::verify::claim $scheme [dict get $sizing design] $points] \
            netlist [::amiflatgm::cells::netlist $sizing "amiflatgm band sizing"] \
            reference [expr {[dict get $sizing ib] * [dict get $sizing tails reference]}] \
            vcm [dict get $sizing vcm_text] peak_limit $peak cell $sizing]
    }
    return $result
}

# The band sizing's choice among candidates, verified or on the model alone
#
# target is in mV, empty for none; checks holds verify, folder and jobs as
# the command line gives them; what names the candidates in a refusal. With
# a target the choice is the verified pick among the kept candidates;
# without one, the kept candidate of greatest model band whose measured
# peak keeps the rule. The result holds pick, the chosen candidate, with
# measured when it was verified.
proc ::amiflatgm::band::choose {candidates target checks kit label what} {
    variable peak
    variable tries
    if {![dict get $checks verify]} {
        if {$target eq ""} {
            return [model_widest $candidates $what]
        }
        set pick [model_least $candidates $target $what]
        if {$pick eq ""} {
            set widest [model_widest $candidates $what]
            return -code error [format "no ratio of %s under the %g %% peak rule clears +/-%g mV with the %g %% guard on the model; the widest claim is %.2f mV at %s (%s, unverified estimate)" \
                $what $peak $target [expr {100 * $::amiflatgm::verify::guard}] [dict get $widest claim band_mv] \
                [dict get $widest claim corner] [dict get $widest label]]
        }
        return $pick
    }
    if {$target eq ""} {
        set outcome [verify_widest $candidates $what [dict get $checks folder] $kit [dict get $checks jobs] $label]
        if {[dict get $outcome pick] eq ""} {
            set texts [lmap tried [dict get $outcome tried] {
                set highest [::amiflatgm::verify::highest [dict get $tried measured bands]]
                format "%s %.1f %% at %s" [dict get $tried label] [dict get $highest peak_pct] [dict get $highest corner]
            }]
            return -code error [format "none of the %d ratios of %s of greatest model band keeps its measured Gm peak within %g %% of Gm0 at every corner: %s" \
                [llength $texts] $what $peak [join $texts {; }]]
        }
        return [dict get $outcome pick]
    }
    set kept [kept $candidates]
    if {![llength $kept]} {
        none_kept $candidates $what
    }
    set outcome [::amiflatgm::verify::pick $kept $target [dict get $checks folder] $kit [dict get $checks jobs] $label]
    if {[dict get $outcome pick] eq ""} {
        set best [dict get $outcome best]
        if {$best eq ""} {
            return -code error [format "no ratio of %s under the %g %% peak rule was measured clearing +/-%g mV: every claim lies too far under it, or every cell measured peaked" \
                $what $peak $target]
        }
        return -code error [format "no ratio of %s under the %g %% peak rule clears +/-%g mV on transistors with the %g %% guard; the best band found is %.1f mV at %s (%s)" \
            $what $peak $target [expr {100 * $::amiflatgm::verify::guard}] [dict get $best measured worst band_mv] \
            [dict get $best measured worst corner] [dict get $best label]]
    }
    return [dict get $outcome pick]
}

# What the parameter file records of a chosen candidate's verification, or none
proc ::amiflatgm::band::verified {pick} {
    if {![dict exists $pick measured]} {
        return none
    }
    set measured [dict get $pick measured]
    set worst [dict get $measured worst]
    set highest [::amiflatgm::verify::highest [dict get $measured bands]]
    return [dict create band_mv [::amiflatgm::verify::rounded [dict get $worst band_mv]] corner [dict get $worst corner] \
        corners [dict size [dict get $measured bands]] guard_pct [format %g [expr {100 * $::amiflatgm::verify::guard}]] \
        peak_pct [format %.1f [dict get $highest peak_pct]] peak_corner [dict get $highest corner] \
        peaks [rounded_peaks [dict get $measured bands]]]
}

# The parameter file's line of a target in V, none when it is empty
proc ::amiflatgm::band::target_line {target} {
    format "target_mv %s" [expr {$target eq "" ? "none" : [format %g [expr {1e3 * $target}]]}]
}

# Candidates of the symmetric-diffusor cell under band sizing, one an even ratio within the unit limit
#
# The options are what size::cell takes, target in V or empty. Each ratio
# gets the cell's own search of unit and load; a ratio at which no size
# keeps the cell's rules is left out and listed under refused with the
# reason. The result holds candidates and refused.
proc ::amiflatgm::band::cell_candidates {options points} {
    variable peak
    set result {}
    set refused {}
    foreach whole [ratios symmetric_diffusors [dict get $options units]] {
        set p [dict get $whole p]
        set q [dict get $whole q]
        if {[catch {::amiflatgm::size::cell [dict merge $options [dict create drawn_units [list $p $q]]]} sizing]} {
            if {![string match "no unit and load size meets*" $sizing]} {
                return -code error $sizing
            }
            lappend refused "$p:$q" $sizing
            continue
        }
        dict set sizing sizing band
        lappend result [dict create name $::amiflatgm::views::cell label "symmetric_diffusors band $p:$q" \
            scheme symmetric_diffusors sizing band ratio "$p:$q" area [dict get $sizing area_um2] \
            units [expr {2 * ($p + $q)}] \
            claim [::amiflatgm::verify::claim symmetric_diffusors [dict create m [dict get $whole m]] $points] \
            netlist [::amiflatgm::views::netlist $sizing "amiflatgm band sizing"] \
            reference [expr {[dict get $sizing ib] / 2.0}] vcm vdd/2 peak_limit $peak cell $sizing]
    }
    return [dict create candidates $result refused $refused]
}
