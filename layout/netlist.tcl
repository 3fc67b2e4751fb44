# Cell netlist reader

namespace eval netlist {
    # Model name patterns and the device class each one gives
    variable classes {
        sky130_fd_pr__nfet_* nmos
        sky130_fd_pr__pfet_* pmos
    }

    variable pin_names {d g s b}
}

# Read a SPICE file into logical lines, each {line_number text}
proc netlist::logical_lines {path} {
    if {![file readable $path]} {
        error "netlist $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }

        # Join continuation lines onto the card above
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path line $number: continuation line with no card above it"
            }
            lassign [lindex $lines end] first card
            lset lines end [list $first "$card [string range $line 1 end]"]
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Check that a value is a plain positive number, in um for W and L
proc netlist::positive_number {where name value} {
    if {![regexp {^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value] || $value <= 0} {
        error "$where: $name=$value is not a positive number"
    }
    return $value
}

# Check that a value is a positive whole number
proc netlist::positive_count {where name value} {
    if {![regexp {^\d+$} $value] || [scan $value %d] < 1} {
        error "$where: $name=$value is not a positive whole number"
    }
    return [scan $value %d]
}

# Parse one device card into a dict
proc netlist::parse_device {where card} {
    variable classes
    variable pin_names

    regsub -all {\s*=\s*} $card = card
    set words [regexp -all -inline {\S+} $card]
    set name [lindex $words 0]
    if {![string match -nocase {[xm]*} $name]} {
        error "$where: $name is not a transistor (only X and M cards are read)"
    }

    # Split positional words from parameters
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lassign [split $word =] key value
            set key [string tolower $key]
            if {$key eq "" || $value eq "" || [llength [split $word =]] != 2} {
                error "$where: parameter $word of $name is garbled"
            }
            if {[dict exists $parameters $key]} {
                error "$where: parameter $key of $name is given twice"
            }
            dict set parameters $key $value
        } elseif {[dict size $parameters]} {
            error "$where: parameter $word of $name has no value (no =)"
        } else {
            lappend positional $word
        }
    }

    set model [lindex $positional end]
    set pins [lrange $positional 0 end-1]
    if {[llength $pins] != [llength $pin_names]} {
        error "$where: $name has [llength $pins] pins, a transistor has [llength $pin_names]"
    }

    set class ""
    foreach {pattern kind} $classes {
        if {[string match -nocase $pattern $model]} {
            set class $kind
            break
        }
    }
    if {$class eq ""} {
        error "$where: model $model of $name is of no known class"
    }

    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$where: $name has no [string toupper $key]"
        }
    }

    set device [dict create model $model class $class]
    foreach pin $pin_names net $pins {
        dict set device pins $pin $net
    }
    dict set device w [positive_number $where W [dict get $parameters w]]
    dict set device l [positive_number $where L [dict get $parameters l]]
    dict set device nf 1
    if {[dict exists $parameters nf]} {
        dict set device nf [positive_count $where nf [dict get $parameters nf]]
    }
    dict set device m 1
    if {[dict exists $parameters m]} {
        dict set device m [positive_count $where m [dict get $parameters m]]
    }

    # Only m multiplies, so a differing mult would draw one count and simulate another
    if {[dict exists $parameters mult]} {
        set mult [positive_count $where mult [dict get $parameters mult]]
        if {$mult != [dict get $device m]} {
            error "$where: $name has mult=$mult but m=[dict get $device m]"
        }
    }
    return [list $name $device]
}

# Find one subcircuit and return its ports and cards
#
# Each card is {where text}, for the cards between .subckt and .ends.
proc netlist::subcircuit {path cell} {
    set ports {}
    set cards {}
    set inside 0
    set found 0
    foreach entry [logical_lines $path] {
        lassign $entry number card
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        set where "$path line $number"

        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                if {$found} {
                    error "$where: subcircuit $cell is defined twice"
                }
                set ports [lmap port [lrange $words 2 end] {
                    if {[string first = $port] >= 0} {
                        error "$where: subcircuit $cell has parameters, which are not read"
                    }
                    set port
                }]
                set inside 1
                set found 1
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        lappend cards [list $where $card]
    }

    if {!$found} {
        error "$path has no subcircuit $cell"
    }
    if {$inside} {
        error "$path: subcircuit $cell has no .ends"
    }
    return [list $ports $cards]
}

# Read one subcircuit: a dict of name, ports and devices
proc netlist::read_cell {path cell} {
    lassign [subcircuit $path $cell] ports cards
    set devices [dict create]
    foreach entry $cards {
        lassign $entry where card
        set keyword [string tolower [lindex [regexp -all -inline {\S+} $card] 0]]
        if {[string index $keyword 0] eq "."} {
            error "$where: $keyword inside subcircuit $cell is not read"
        }
        lassign [parse_device $where $card] name device
        if {[dict exists $devices $name]} {
            error "$where: device $name is defined twice"
        }
        dict set devices $name $device
    }
    return [dict create name $cell ports $ports devices $devices]
}

# Model name patterns of the capacitors a block can hold
namespace eval netlist {
    variable capacitor_models {
        sky130_fd_pr__cap_mim_m3_1
        sky130_fd_pr__cap_mim_m3_2
    }
}

# Read one block of subcircuit instances and capacitors: a dict of name, ports, instances and capacitors
proc netlist::read_block {path cell} {
    variable capacitor_models
    variable classes
    lassign [subcircuit $path $cell] ports cards
    set instances [dict create]
    set capacitors [dict create]
    set devices [dict create]
    foreach entry $cards {
        lassign $entry where card
        regsub -all {\s*=\s*} $card = card
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        if {[string index $keyword 0] ne "x"} {
            error "$where: [lindex $words 0] is not a subcircuit instance, a transistor or a capacitor"
        }

        # A transistor of the kit is read as a device
        set positional [lsearch -all -inline -not [lrange $words 1 end] *=*]
        set transistor 0
        foreach {pattern kind} $classes {
            if {[string match -nocase $pattern [lindex $positional end]]} {
                set transistor 1
            }
        }
        if {$transistor} {
            lassign [parse_device $where $card] name device
            if {[dict exists $instances $name] || [dict exists $capacitors $name] || [dict exists $devices $name]} {
                error "$where: $name is defined twice"
            }
            dict set devices $name $device
            continue
        }

        # Split positional words from parameters
        set name [lindex $words 0]
        set positional {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            set parts [split $word =]
            if {[llength $parts] == 2} {
                dict set parameters [string tolower [lindex $parts 0]] [lindex $parts 1]
            } elseif {[llength $parts] == 1 && ![dict size $parameters]} {
                lappend positional $word
            } else {
                error "$where: parameter $word of $name is garbled"
            }
        }
        if {[dict exists $instances $name] || [dict exists $capacitors $name] || [dict exists $devices $name]} {
            error "$where: $name is defined twice"
        }
        set model [lindex $positional end]
        set nets [lrange $positional 0 end-1]

        # A known capacitor model is a device, any other name an instance
        if {[lsearch -exact -nocase $capacitor_models $model] < 0} {
            if {[dict size $parameters]} {
                error "$where: instance $name of $model has parameters, which are not read"
            }
            dict set instances $name [dict create cell $model nets $nets]
            continue
        }
        if {[llength $nets] != 2} {
            error "$where: capacitor $name has [llength $nets] pins, a MiM capacitor has 2"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$where: $name has no [string toupper $key]"
            }
        }
        set capacitor [dict create model $model pins [dict create c0 [lindex $nets 0] c1 [lindex $nets 1]]]
        dict set capacitor w [positive_number $where W [dict get $parameters w]]
        dict set capacitor l [positive_number $where L [dict get $parameters l]]
        dict set capacitor m 1
        if {[dict exists $parameters m]} {
            dict set capacitor m [positive_count $where m [dict get $parameters m]]
        }

        # Only m multiplies, so an mf other than 1 would draw one count and simulate another
        if {[dict exists $parameters mf] && [positive_count $where mf [dict get $parameters mf]] != 1} {
            error "$where: $name has MF=[dict get $parameters mf], but only m multiplies"
        }
        dict set capacitors $name $capacitor
    }
    return [dict create name $cell ports $ports instances $instances capacitors $capacitors devices $devices]
}
