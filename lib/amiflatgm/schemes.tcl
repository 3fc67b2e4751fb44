# Linearisation schemes

namespace eval ::amiflatgm::schemes {
    namespace export names idm gm current transconductance taylor
    variable names {
        basic_pair diode_degeneration single_diffusor
        symmetric_diffusors two_pairs three_pairs
    }
}

proc ::amiflatgm::schemes::names {} {
    variable names
    return $names
}

# Check a scheme name and return it
proc ::amiflatgm::schemes::check {scheme} {
    variable names
    if {$scheme ni $names} {
        return -code error "unknown scheme \"$scheme\", expected one of: [join $names {, }]"
    }
    return $scheme
}

proc ::amiflatgm::schemes::sech2 {u} {
    set c [expr {cosh($u)}]
    return [expr {1.0 / ($c * $c)}]
}

# Differential output current over Ib at x = kappa VDM / Ut
#
# The design dict holds the ratio m (diffusor or pair ratio), r (tail of
# the plain pair in three pairs) and kappa (diode degeneration).
proc ::amiflatgm::schemes::idm {scheme x design} {
    switch -- [check $scheme] {
        basic_pair {
            return [expr {tanh($x / 2.0)}]
        }
        diode_degeneration {
            set q [degeneration [dict get $design kappa]]
            return [expr {tanh($q * $x / 2.0)}]
        }
        single_diffusor {
            set m [dict get $design m]
            set y [expr {$x / 2.0}]
            return [expr {2.0 * $m * sinh($y) / (1.0 + 2.0 * $m * cosh($y))}]
        }
        symmetric_diffusors {
            set a [diffusor_share [dict get $design m]]
            return [expr {$a * sinh($x) / (1.0 + $a * cosh($x))}]
        }
        two_pairs {
            set L [expr {log([dict get $design m])}]
            return [expr {(tanh(($x - $L) / 2.0) + tanh(($x + $L) / 2.0)) / 2.0}]
        }
        three_pairs {
            set L [expr {log([dict get $design m])}]
            set r [dict get $design r]
            return [expr {(tanh(($x - $L) / 2.0) + tanh(($x + $L) / 2.0)
                           + $r * tanh($x / 2.0)) / (2.0 + $r)}]
        }
    }
}

# dIDM/dx over Ib, so that G = Ib kappa / Ut times this
proc ::amiflatgm::schemes::gm {scheme x design} {
    switch -- [check $scheme] {
        basic_pair {
            return [expr {[sech2 [expr {$x / 2.0}]] / 2.0}]
        }
        diode_degeneration {
            set q [degeneration [dict get $design kappa]]
            return [expr {$q * [sech2 [expr {$q * $x / 2.0}]] / 2.0}]
        }
        single_diffusor {
            set m [dict get $design m]
            set c [expr {cosh($x / 2.0)}]
            return [expr {($m * $c + 2.0 * $m * $m) / (1.0 + 2.0 * $m * $c) ** 2}]
        }
        symmetric_diffusors {
            set a [diffusor_share [dict get $design m]]
            set c [expr {cosh($x)}]
            return [expr {($a * $c + $a * $a) / (1.0 + $a * $c) ** 2}]
        }
        two_pairs {
            set L [expr {log([dict get $design m])}]
            return [expr {([sech2 [expr {($x - $L) / 2.0}]]
                           + [sech2 [expr {($x + $L) / 2.0}]]) / 4.0}]
        }
        three_pairs {
            set L [expr {log([dict get $design m])}]
            set r [dict get $design r]
            return [expr {([sech2 [expr {($x - $L) / 2.0}]]
                           + [sech2 [expr {($x + $L) / 2.0}]]
                           + $r * [sech2 [expr {$x / 2.0}]]) / (2.0 * (2.0 + $r))}]
        }
    }
}

# Degenerated kappa over kappa, kappa' / kappa = kappa / (1 + kappa)
proc ::amiflatgm::schemes::degeneration {kappa} {
    return [expr {$kappa / (1.0 + $kappa)}]
}

# Share a = 2m / (1 + 2m) of the symmetric diffusors
proc ::amiflatgm::schemes::diffusor_share {m} {
    return [expr {2.0 * $m / (1.0 + 2.0 * $m)}]
}

# Differential output current in amperes at VDM volts
proc ::amiflatgm::schemes::current {scheme vdm design electrical} {
    set ib [dict get $electrical ib]
    set x [expr {[dict get $electrical kappa] * $vdm / [dict get $electrical ut]}]
    return [expr {$ib * [idm $scheme $x $design]}]
}

# Transconductance in siemens at VDM volts
proc ::amiflatgm::schemes::transconductance {scheme vdm design electrical} {
    set ib [dict get $electrical ib]
    set kappa [dict get $electrical kappa]
    set ut [dict get $electrical ut]
    set x [expr {$kappa * $vdm / $ut}]
    return [expr {$ib * $kappa / $ut * [gm $scheme $x $design]}]
}

# Taylor coefficients of the flat forms at zero input
#
# The diffusor and pair schemes share the form h(x) = sinh(x) / (C + cosh(x)).
# With D = C + 1 its third and fifth derivatives at zero are
# h3 = (D - 3) / D^2 and h5 = (D^2 - 15 D + 30) / D^3. For the plain pair
# tanh(x/2) they are -1/4 and 1/2.
proc ::amiflatgm::schemes::taylor {order C} {
    set D [expr {$C + 1.0}]
    switch -- $order {
        3 {return [expr {($D - 3.0) / ($D * $D)}]}
        5 {return [expr {($D * $D - 15.0 * $D + 30.0) / ($D ** 3)}]}
        default {return -code error "no Taylor coefficient of order $order"}
    }
}

proc ::amiflatgm::schemes::plain_taylor {order} {
    switch -- $order {
        3 {return -0.25}
        5 {return 0.5}
        default {return -code error "no Taylor coefficient of order $order"}
    }
}
