# Topology choice

namespace eval ::amiflatgm::topology {
    # Load of every scheme, in devices of the fitted pfet size
    variable loads 2
}

# Units, tails and unit current of a scheme at a drawn ratio
#
# Every input-side device is made of units of the fitted nfet size. An
# input of the plain and diode schemes has two units, so that the layout
# can split it over two rows. The result holds units, tails and current,
# the largest current of one unit at zero input as a fraction of Ib.
proc ::amiflatgm::topology::inventory {scheme whole design} {
    set p [dict get $whole p]
    set q [dict get $whole q]
    switch -- [::amiflatgm::schemes::check $scheme] {
        basic_pair {
            return [dict create units 4 tails 2 current 0.25]
        }
        diode_degeneration {
            return [dict create units 8 tails 2 current 0.25]
        }
        single_diffusor {
            return [dict create units [expr {2 * $q + $p}] tails 2 current [expr {0.5 / $q}]]
        }
        symmetric_diffusors {
            return [dict create units [expr {2 * ($q + $p)}] tails 2 current [expr {0.5 / $q}]]
        }
        two_pairs {
            return [dict create units [expr {2 * ($p + $q)}] tails 2 current [expr {0.5 / ($p + $q)}]]
        }
        three_pairs {
            # The plain pair has one unit a side and a third tail of r Ib / (2 + r)
            set r [dict get $design r]
            set pairs [expr {1.0 / ((2.0 + $r) * ($p + $q))}]
            set plain [expr {$r / (2.0 + $r) / 2.0}]
            return [dict create units [expr {2 * ($p + $q) + 2}] tails 3 current [expr {max($pairs, $plain)}]]
        }
    }
}

# Rows of a scheme as the cell's layout would draw them
proc ::amiflatgm::topology::rows {units tails unit tail load} {
    variable loads
    set upper [expr {($units + 1) / 2}]
    set lower [expr {$units - $upper}]
    return [list \
        [list nmos [expr {$tails + 2}] [dict get $tail l] [dict get $tail w]] \
        [list nmos [expr {$lower + 2}] [dict get $unit l] [dict get $unit w]] \
        [list nmos [expr {$upper + 2}] [dict get $unit l] [dict get $unit w]] \
        [list pmos [expr {$loads + 2}] [dict get $load l] [dict get $load w]]]
}

# Judge every scheme against a one-sided target
#
# The options are a dict of target (V), mmgr, ib (A), vdd_low (V), vcm (V,
# empty when no common-mode control voltage is given), units (largest
# p + q), fits (a path) and cell (the committed cell's parameter file, whose
# unit, tail and load every scheme takes). The area is the scheme cell's, from
# the row and overhead model of the committed cell. The result holds one dict a scheme under
# schemes, and the least-area scheme that meets the target and can be
# offered under choice, empty when there is none.
proc ::amiflatgm::topology::judge {options} {
    dict with options {}
    ::amiflatgm::range::check_target $target
    if {![string is double -strict $vdd_low] || $vdd_low <= 0} {
        return -code error "vdd_low must be a positive number, got \"$vdd_low\""
    }
    if {![string is integer -strict $units] || $units < 2} {
        return -code error "unit limit must be a whole number of at least 2, got \"$units\""
    }
    if {$vcm ne "" && ![string is double -strict $vcm]} {
        return -code error "vcm must be a number in volts, got \"$vcm\""
    }
    set fits [::amiflatgm::fit::read_table $fits]
    set narrowest [::amiflatgm::fit::narrowest $fits nfet_01v8]
    set electrical [::amiflatgm::size::corner $narrowest $mmgr $ib]
    set kappa [dict get $electrical kappa]
    set slow_cold [::amiflatgm::fit::coldest $fits nfet_01v8 ss]
    set floor [expr {$::amiflatgm::size::saturation * [dict get $slow_cold ut_v]}]

    # Unit, tail and load of the committed cell, as every scheme cell takes them
    set sizes [::amiflatgm::cells::committed_sizes $cell]

    set judged [dict create]
    foreach scheme [::amiflatgm::schemes::names] {
        if {[::amiflatgm::flat::has_ratio $scheme]} {
            set flat [dict get [::amiflatgm::flat::solve $scheme] m]
            set even [expr {$scheme in {single_diffusor symmetric_diffusors}}]
            if {[catch {::amiflatgm::size::ratio $flat $units $even} whole]} {
                dict set judged $scheme [dict create ratio {p 0 q 0 m 0} half 0.0 meets 0 units 0 \
                    area 0.0 tail_node 0.0 refusal "no ratio within $units units"]
                continue
            }
            set design [::amiflatgm::size::drawn $scheme [dict get $whole m] $kappa]
            set split {}
            if {[dict exists $design r] && [dict get $design r] <= 0} {
                dict set judged $scheme [dict create ratio $whole half 0.0 meets 0 units 0 \
                    area 0.0 tail_node 0.0 refusal [format "no plain-pair tail at %d:%d" \
                    [dict get $whole p] [dict get $whole q]]]
                continue
            }
            if {$scheme eq "three_pairs"} {
                # The plain pair's tail in whole tail units, as the scheme cell draws it
                set tail_whole [::amiflatgm::size::ratio [dict get $design r] $units]
                set split [list [dict get $tail_whole q] [dict get $tail_whole p]]
                dict set design r [dict get $tail_whole m]
            }
        } else {
            set whole [dict create p 0 q 2 m 0]
            set design [dict create kappa $kappa]
            set split {}
        }
        set result [::amiflatgm::range::measure $scheme $electrical $design]
        set stock [inventory $scheme $whole $design]
        set layout [::amiflatgm::cells::layout_area $scheme $whole $split $sizes]
        set size [dict get $layout area]
        dict set stock units [dict get $layout input_units]

        # Headroom of the tails at the lowest supply, from the slow and cold fit
        set node [::amiflatgm::size::tail_node $slow_cold [expr {$vdd_low / 2.0}] \
            [expr {$ib * [dict get $stock current]}] 1.0 [expr {$scheme eq "diode_degeneration"}]]
        set refusal ""
        if {$scheme eq "single_diffusor" && $vcm eq ""} {
            set refusal "needs a common-mode control voltage"
        } elseif {$node < $floor} {
            set refusal [format "tail node at %.0f mV at %g V, ss, %s C" [expr {1e3 * $node}] $vdd_low \
                [dict get $slow_cold temp_c]]
        }

        set meets [::amiflatgm::range::reaches $result $target]
        dict set judged $scheme [dict create ratio $whole design $design half [dict get $result half] \
            meets $meets units [dict get $stock units] area $size tail_node $node refusal $refusal]
    }
    return [dict create schemes $judged choice [least $judged] narrowest $narrowest]
}

# Scheme of least area among those that meet the target and are offered
#
# Areas within half a square micron are equal, and then the fewer units
# win. The result is empty when no scheme qualifies.
proc ::amiflatgm::topology::least {judged} {
    set choice ""
    dict for {scheme row} $judged {
        if {![dict get $row meets] || [dict get $row refusal] ne ""} {
            continue
        }
        if {$choice eq ""} {
            set choice $scheme
            continue
        }
        set best [dict get $judged $choice]
        set area [dict get $row area]
        if {$area < [dict get $best area] - 0.5
                || ($area < [dict get $best area] + 0.5 && [dict get $row units] < [dict get $best units])} {
            set choice $scheme
        }
    }
    return $choice
}
