# Linear range and efficiency

package require math::calculus

namespace eval ::amiflatgm::range {
    namespace export electrical design measure reaches meets band band_range

    # Scan of x = kappa VDM / Ut
    variable step 1e-3
    variable widest 60.0
    variable tolerance 1e-15

    # The band search stops at this x, past t = 3 where the sweeps end
    variable band_widest 10.0

    # Step of the band search in x. The crossing is refined by bisection, so
    # only a G that leaves the band and comes back within one step, some
    # 0.4 mV, would be missed; the peak is read on the steps.
    variable band_step 1e-2
}

# Check the electrical parameters and return them as a dict
#
# The dict holds ut (V), kappa, mmgr and ib (A).
proc ::amiflatgm::range::electrical {args} {
    set values [dict create ut 0.0257 kappa 0.7 mmgr 0.99 ib 20e-9]
    if {[llength $args] % 2} {
        return -code error "parameter [lindex $args end] needs a value"
    }
    foreach {name value} $args {
        if {![dict exists $values $name]} {
            return -code error "unknown parameter \"$name\", expected ut, kappa, mmgr or ib"
        }
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            return -code error "$name must be a number, got \"$value\""
        }
        dict set values $name [expr {double($value)}]
    }

    dict with values {}
    if {!($ut > 0 && $ut <= 0.1)} {
        return -code error "ut is the thermal voltage in volts and must lie in (0, 0.1], got $ut"
    }
    if {!($kappa > 0 && $kappa <= 1)} {
        return -code error "kappa must lie in (0, 1], got $kappa"
    }
    if {!($mmgr > 0 && $mmgr < 1)} {
        return -code error "mmgr must lie strictly between 0 and 1, got $mmgr"
    }
    if {!($ib > 0)} {
        return -code error "ib must be positive, got $ib"
    }
    return $values
}

# Design dict of a scheme at its flat ratio
proc ::amiflatgm::range::design {scheme electrical} {
    set result [dict create kappa [dict get $electrical kappa]]
    if {[::amiflatgm::flat::has_ratio $scheme]} {
        set result [dict merge $result [::amiflatgm::flat::solve $scheme]]
    }
    return $result
}

# Half width in x over which min(G)/max(G) stays at or above mmgr
#
# G is a command prefix called with x. The scan keeps the least and
# greatest G seen so far, because a flat G can rise before it falls. The
# crossing is refined inside the last step on the assumption that G has no
# turn there, so its extremes in the step lie at the ends.
proc ::amiflatgm::range::half_width {conductance mmgr} {
    variable step
    variable widest
    variable tolerance
    set g [{*}$conductance 0.0]
    set least $g
    set greatest $g
    set steps [expr {int(ceil($widest / $step))}]
    for {set k 1} {$k <= $steps} {incr k} {
        set x [expr {$k * $step}]
        set g [{*}$conductance $x]
        if {min($least, $g) / max($greatest, $g) < $mmgr} {
            interp alias {} ::amiflatgm::range::target {} ::amiflatgm::range::excess \
                $conductance $least $greatest $mmgr
            return [::math::calculus::root_bisection ::amiflatgm::range::target \
                [expr {($k - 1) * $step}] $x $tolerance]
        }
        set least [expr {min($least, $g)}]
        set greatest [expr {max($greatest, $g)}]
    }
    return -code error "min(G)/max(G) stays above $mmgr up to x = $widest"
}

proc ::amiflatgm::range::excess {conductance least greatest mmgr x} {
    set g [{*}$conductance $x]
    return [expr {min($least, $g) / max($greatest, $g) - $mmgr}]
}

# Linear range and efficiency of a scheme
#
# The result holds the design, lr (full width in volts), half (the
# one-sided range in volts) and efficiency, IDM(LR/2)/Ib as a fraction.
proc ::amiflatgm::range::measure {scheme electrical {design {}}} {
    ::amiflatgm::schemes::check $scheme
    if {$design eq ""} {
        set design [design $scheme $electrical]
    }
    set conductance [list ::apply {{scheme design x} {
        ::amiflatgm::schemes::gm $scheme $x $design
    }} $scheme $design]
    set x [half_width $conductance [dict get $electrical mmgr]]
    set half [expr {$x * [dict get $electrical ut] / [dict get $electrical kappa]}]
    return [dict create design $design lr [expr {2.0 * $half}] half $half \
        efficiency [::amiflatgm::schemes::idm $scheme $x $design]]
}

# Whether a measured range reaches a one-sided target in volts
#
# The target is the input on each side, as in a +/-40 mV specification, so
# it is held against LR/2 and never against the full width.
proc ::amiflatgm::range::reaches {result target} {
    return [expr {[dict get $result half] >= [check_target $target]}]
}

# Check a one-sided target and return it
proc ::amiflatgm::range::check_target {target} {
    if {![string is double -strict $target] || $target <= 0} {
        return -code error "target must be a positive one-sided range, got \"$target\""
    }
    return $target
}

# Whether a scheme reaches a one-sided target range in volts
proc ::amiflatgm::range::meets {scheme electrical target} {
    return [reaches [measure $scheme $electrical] $target]
}

# One-sided x up to which G(x)/G(0) stays within 1 +/- tolerance
#
# The scan leaves at whichever edge G crosses first, so a G that peaks
# above the band ends at the peak's rising crossing. The result holds x,
# the edge, upper or lower, and peak, the greatest G(x)/G(0) - 1 on the
# scan's steps up to the crossing, or the tolerance itself where the upper
# edge ends the band.
proc ::amiflatgm::range::band {conductance band_tolerance} {
    variable band_step
    variable band_widest
    variable tolerance
    if {![string is double -strict $band_tolerance] || $band_tolerance <= 0} {
        return -code error "band must be a positive fraction, got \"$band_tolerance\""
    }
    set g0 [{*}$conductance 0.0]
    set steps [expr {int(ceil($band_widest / $band_step))}]
    set peak 0.0
    for {set k 1} {$k <= $steps} {incr k} {
        set x [expr {$k * $band_step}]
        set ratio [expr {[{*}$conductance $x] / $g0}]
        if {$ratio > 1.0 + $band_tolerance || $ratio < 1.0 - $band_tolerance} {
            set edge [expr {$ratio > 1.0 ? "upper" : "lower"}]
            set level [expr {$edge eq "upper" ? 1.0 + $band_tolerance : 1.0 - $band_tolerance}]
            interp alias {} ::amiflatgm::range::band_target {} ::apply {{conductance g0 level x} {
                expr {[{*}$conductance $x] / $g0 - $level}
            }} $conductance $g0 $level
            set crossing [::math::calculus::root_bisection ::amiflatgm::range::band_target \
                [expr {($k - 1) * $band_step}] $x $tolerance]
            if {$edge eq "upper"} {
                set peak $band_tolerance
            }
            return [dict create x $crossing edge $edge peak $peak]
        }
        set peak [expr {max($peak, $ratio - 1.0)}]
    }
    return -code error [format "G stays within %g %% of its zero-input value up to x = %g" \
        [expr {100.0 * $band_tolerance}] $band_widest]
}

# Band range of a scheme in volts, with the edge that ends it
proc ::amiflatgm::range::band_range {scheme electrical design tolerance} {
    ::amiflatgm::schemes::check $scheme
    set conductance [list ::apply {{scheme design x} {
        ::amiflatgm::schemes::gm $scheme $x $design
    }} $scheme $design]
    set found [band $conductance $tolerance]
    return [dict create half [expr {[dict get $found x] * [dict get $electrical ut] / [dict get $electrical kappa]}] \
        x [dict get $found x] edge [dict get $found edge] peak [dict get $found peak]]
}

# Effective ratio of the symmetric diffusors at one operating point
#
# The closed form takes the source of an input device to couple as strongly
# as a diffusor conducts near VDS = 0. In the kit's nfet the forward current
# goes as exp(kappa VG - sigma VS) over Ut, while a diffusor conducts rho
# times the saturated current over Ut, so to first order the diffusors act
# as a ratio of m rho / sigma. The point is a row of the operating-point
# table.
proc ::amiflatgm::range::corrected_ratio {m point} {
    return [expr {$m * [dict get $point rho] / [dict get $point sigma]}]
}

# Band range in volts of the corrected model at one operating point
#
# The result holds half, x, edge and the effective ratio m.
proc ::amiflatgm::range::corrected_band {m point tolerance} {
    set effective [corrected_ratio $m $point]
    set kappa [dict get $point kappa]
    set electrical [electrical ut [dict get $point ut_v] kappa $kappa]
    set found [band_range symmetric_diffusors $electrical [dict create kappa $kappa m $effective] $tolerance]
    return [dict replace $found m $effective]
}

# Band range in volts of a scheme whose curve is centred off zero input
#
# With the curve's centre at c volts, G(v) = Gc(v - c) for the scheme's own
# curve Gc, which is even. The band is read from G(0) on each side, as the
# specification's row reads it, and the worse side gives the range. The
# result holds half, x and edge of that side, side, lower or upper, the
# side of the input that ends it, and peak, the greater of the two sides'
# peaks over G(0).
proc ::amiflatgm::range::centred_band {scheme electrical design tolerance center} {
    ::amiflatgm::schemes::check $scheme
    if {![string is double -strict $center]} {
        return -code error "centre must be a number of volts, got \"$center\""
    }
    set scale [expr {[dict get $electrical kappa] / [dict get $electrical ut]}]
    set shift [expr {$center * $scale}]
    set result ""
    set peak 0.0
    foreach side {upper lower} sign {-1.0 1.0} {
        set conductance [list ::apply {{scheme design offset x} {
            ::amiflatgm::schemes::gm $scheme [expr {$x + $offset}] $design
        }} $scheme $design [expr {$sign * $shift}]]
        set found [band $conductance $tolerance]
        set peak [expr {max($peak, [dict get $found peak])}]
        if {$result eq "" || [dict get $found x] < [dict get $result x]} {
            set result [dict merge $found [dict create side $side]]
        }
    }
    dict set result half [expr {[dict get $result x] / $scale}]
    dict set result peak $peak
    return $result
}

# MMGR range and efficiency of a scheme whose curve is centred off zero input
#
# As measure, but the window [-v, v] about zero input holds Gc(v - c) and
# Gc(v + c), and the efficiency is the mean of the output current at
# either edge, as a circuit's is read. The result holds lr (full width in
# volts), half and efficiency.
proc ::amiflatgm::range::centred_measure {scheme electrical design center} {
    variable step
    variable widest
    variable tolerance
    ::amiflatgm::schemes::check $scheme
    set scale [expr {[dict get $electrical kappa] / [dict get $electrical ut]}]
    set shift [expr {$center * $scale}]
    set mmgr [dict get $electrical mmgr]
    set g [::amiflatgm::schemes::gm $scheme $shift $design]
    set least $g
    set greatest $g
    set steps [expr {int(ceil($widest / $step))}]
    for {set k 1} {$k <= $steps} {incr k} {
        set x [expr {$k * $step}]
        if {[window $scheme $design $shift $least $greatest $mmgr $x] < 0} {
            interp alias {} ::amiflatgm::range::window_target {} ::amiflatgm::range::window \
                $scheme $design $shift $least $greatest $mmgr
            set x [::math::calculus::root_bisection ::amiflatgm::range::window_target \
                [expr {($k - 1) * $step}] $x $tolerance]
            set idm [expr {([::amiflatgm::schemes::idm $scheme [expr {$x - $shift}] $design]
                + [::amiflatgm::schemes::idm $scheme [expr {$x + $shift}] $design]) / 2.0}]
            return [dict create lr [expr {2.0 * $x / $scale}] half [expr {$x / $scale}] efficiency $idm]
        }
        foreach value [list [::amiflatgm::schemes::gm $scheme [expr {$x - $shift}] $design] \
                [::amiflatgm::schemes::gm $scheme [expr {$x + $shift}] $design]] {
            set least [expr {min($least, $value)}]
            set greatest [expr {max($greatest, $value)}]
        }
    }
    return -code error "min(G)/max(G) stays above $mmgr up to x = $widest"
}

# Least over greatest G of the window out to x, less mmgr
proc ::amiflatgm::range::window {scheme design shift least greatest mmgr x} {
    foreach value [list [::amiflatgm::schemes::gm $scheme [expr {$x - $shift}] $design] \
            [::amiflatgm::schemes::gm $scheme [expr {$x + $shift}] $design]] {
        set least [expr {min($least, $value)}]
        set greatest [expr {max($greatest, $value)}]
    }
    return [expr {$least / $greatest - $mmgr}]
}

# Band range in volts of the supply-aware model of the cell at one operating point
#
# The corrected model at the operating point of the corner's own supply,
# with the curve centred where the drains of the input devices put it. The
# result holds half, x, edge, side and the effective ratio m.
proc ::amiflatgm::range::supply_band {m point tolerance} {
    set effective [corrected_ratio $m $point]
    set kappa [dict get $point kappa]
    set electrical [electrical ut [dict get $point ut_v] kappa $kappa]
    set found [centred_band symmetric_diffusors $electrical [dict create kappa $kappa m $effective] \
        $tolerance [expr {1e-3 * [dict get $point center_mv]}]]
    return [dict replace $found m $effective]
}
