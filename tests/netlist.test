# Cell netlist reader tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

source [file join layout netlist.tcl]

set cases [file join tests cases netlist]
set cell_netlist [file join cells symdiff_ota symdiff_ota.spice]

# Read one case file
proc read_case {name {cell cell}} {
    global cases
    netlist::read_cell [file join $cases $name.spice] $cell
}

# Pick a few fields of one device
proc device_fields {netlist name} {
    set device [dict get $netlist devices $name]
    return [list [dict get $device model] [dict get $device class] \
        [dict get $device pins] [dict get $device w] [dict get $device l] \
        [dict get $device nf] [dict get $device m]]
}

test netlist-cell-1 {the cell netlist gives its ports in order} -body {
    dict get [netlist::read_cell $cell_netlist symdiff_ota] ports
} -result {vdd vss inp inn out nbias}

test netlist-cell-2 {the cell netlist gives every device and size} -body {
    set netlist [netlist::read_cell $cell_netlist symdiff_ota]
    set rows {}
    foreach name [lsort [dict keys [dict get $netlist devices]]] {
        lappend rows [list $name {*}[device_fields $netlist $name]]
    }
    join $rows \n
} -result [join {
    {XM1 sky130_fd_pr__nfet_01v8 nmos {d d1 g inp s s1 b vss} 1 4 1 4}
    {XM2 sky130_fd_pr__nfet_01v8 nmos {d out g inn s s2 b vss} 1 4 1 4}
    {XM3 sky130_fd_pr__nfet_01v8 nmos {d s1 g inp s s2 b vss} 1 4 1 2}
    {XM4 sky130_fd_pr__nfet_01v8 nmos {d s1 g inn s s2 b vss} 1 4 1 2}
    {XM5 sky130_fd_pr__nfet_01v8 nmos {d s1 g nbias s vss b vss} 1 8 1 1}
    {XM6 sky130_fd_pr__nfet_01v8 nmos {d s2 g nbias s vss b vss} 1 8 1 1}
    {XM7 sky130_fd_pr__pfet_01v8 pmos {d d1 g d1 s vdd b vdd} 5 8 1 1}
    {XM8 sky130_fd_pr__pfet_01v8 pmos {d out g d1 s vdd b vdd} 5 8 1 1}
} \n]

test netlist-continued-1 {continuation lines and comments join into one card} -body {
    set netlist [netlist::read_cell [file join $cases continued.spice] pair]
    list [dict get $netlist ports] [device_fields $netlist XM1] [device_fields $netlist xm2]
} -result {{vdd vss in out} {sky130_fd_pr__nfet_01v8 nmos {d out g in s vss b vss} 3.5 0.5 1 4} {sky130_fd_pr__pfet_01v8 pmos {d out g out s vdd b vdd} 2 1 1 1}}

test netlist-continued-2 {only the named subcircuit is read} -body {
    dict keys [dict get [netlist::read_cell [file join $cases continued.spice] other] devices]
} -result {XM1}

test netlist-missing-1 {a missing netlist fails} -body {
    netlist::read_cell [file join $cases no_such_file.spice] cell
} -returnCodes error -match glob -result {netlist *no_such_file.spice is missing or unreadable}

test netlist-missing-2 {a missing subcircuit fails} -body {
    netlist::read_cell $cell_netlist no_such_cell
} -returnCodes error -match glob -result {*has no subcircuit no_such_cell}

test netlist-missing-3 {a subcircuit without .ends fails} -body {
    read_case no_ends
} -returnCodes error -match glob -result {*subcircuit cell has no .ends}

test netlist-garbled-1 {a transistor with three pins fails} -body {
    read_case three_pins
} -returnCodes error -match glob -result {*line 3: XM1 has 3 pins, a transistor has 4}

test netlist-garbled-2 {a transistor with five pins fails} -body {
    read_case five_pins
} -returnCodes error -match glob -result {*line 3: XM1 has 5 pins, a transistor has 4}

test netlist-garbled-3 {a transistor without W fails} -body {
    read_case no_width
} -returnCodes error -match glob -result {*line 3: XM1 has no W}

test netlist-garbled-4 {an L that is not a number fails} -body {
    read_case length_text
} -returnCodes error -match glob -result {*line 3: L=four is not a positive number}

test netlist-garbled-5 {a zero W fails} -body {
    read_case width_zero
} -returnCodes error -match glob -result {*line 3: W=0 is not a positive number}

test netlist-garbled-6 {a W with a unit suffix fails} -body {
    read_case width_suffix
} -returnCodes error -match glob -result {*line 3: W=2u is not a positive number}

test netlist-garbled-7 {a unit count that is not a decimal number fails} -body {
    read_case units_text
} -returnCodes error -match glob -result {*line 3: m=0x2 is not a positive whole number}

test netlist-garbled-8 {a parameter without = fails} -body {
    read_case bare_parameter
} -returnCodes error -match glob -result {*line 3: parameter nf of XM1 has no value (no =)}

test netlist-garbled-9 {a model of no known class fails} -body {
    read_case unknown_model
} -returnCodes error -match glob -result {*line 3: model sky130_fd_pr__special_nfet_latch of XM1 is of no known class}

test netlist-garbled-10 {a unit count of zero fails} -body {
    read_case units_zero
} -returnCodes error -match glob -result {*line 3: m=0 is not a positive whole number}

test netlist-garbled-11 {mult that differs from m fails} -body {
    read_case mult_differs
} -returnCodes error -match glob -result {*line 3: XM1 has mult=2 but m=1}

test netlist-garbled-12 {a card that is not a transistor fails} -body {
    read_case resistor
} -returnCodes error -match glob -result {*line 3: R1 is not a transistor*}

test netlist-garbled-13 {a device name used twice fails} -body {
    read_case twice
} -returnCodes error -match glob -result {*line 4: device XM1 is defined twice}

test netlist-garbled-14 {a continuation line with no card above it fails} -body {
    read_case leading_plus
} -returnCodes error -match glob -result {*line 1: continuation line with no card above it}

# Block reader

set filter_netlist [file join cells gmc_lowpass gmc_lowpass.spice]

test netlist-block-1 {the filter netlist gives its ports and instances in order} -body {
    set block [netlist::read_block $filter_netlist gmc_lowpass]
    list [dict get $block ports] [dict get $block instances]
} -result {{vdd vss vin vout nbias trim0 trim1 trim2 trim3 trim4} {x1 {cell symdiff_ota nets {vdd vss vin vout n1 nbias}} x2 {cell symdiff_ota nets {vdd vss n1 vout vout nbias}}}}

test netlist-block-5 {the filter netlist's trim array is read as transistors: the fixed units, 31 stacked units and 5 switches} -body {
    set devices [dict get [netlist::read_block $filter_netlist gmc_lowpass] devices]
    set units [dict filter $devices key XMB*]
    set switches [dict filter $devices key XMS*]
    list [dict get $devices XMF m] [dict get $devices XMF pins] [dict size $units] \
        [lsort -unique [lmap {name device} $units {list [dict get $device w] [dict get $device l] [dict get $device pins g]}]] \
        [lmap {name device} $switches {dict get $device pins g}]
} -result {3 {d nbias g nbias s vss b vss} 31 {{1 20 nbias}} {trim0 trim1 trim2 trim3 trim4}}

test netlist-block-6 {the trim array's chains are followed from nbias to each switch, and a broken chain or a stray transistor fails} -body {
    source [file join layout trim.tcl]
    set devices [dict get [netlist::read_block $filter_netlist gmc_lowpass] devices]
    set found [trim::chains $devices]
    set broken [dict replace $devices XMB0_5 [dict replace [dict get $devices XMB0_5] pins \
        [dict replace [dict get $devices XMB0_5 pins] d b0_9]]]
    set stray [dict replace $devices XMX [dict get $devices XMB4_1]]
    list [dict get $found fixed] [lmap bit [dict get $found bits] {llength [lindex $bit 0]}] [dict get $found switch] \
        [catch {trim::chains $broken} one] $one [catch {trim::chains $stray} two] $two
} -result {3 {16 8 4 2 1} {1 0.15} 1 {XMB0_5 does not continue bit 0's chain of units from b0_4} 1 {the netlist has 38 transistors, the trim array draws 37}}

# Row sizes top to bottom, each bit's chain order by row, and each bit's centroid in unit pitches and rows
proc plan_summary {rows} {
    set middle [expr {([llength $rows] - 1) / 2.0}]
    set sizes {}
    set sums [dict create]
    foreach row $rows number [lsearch -all $rows *] {
        set units [dict get $row units]
        lappend sizes [llength $units]
        set n [llength $units]
        foreach name $units slot [lsearch -all $units *] {
            regexp {^(XM[A-Z][0-9]*)} $name -> device
            dict lappend sums $device [list [expr {$slot - ($n - 1) / 2.0}] [expr {$number - $middle}]]
        }
    }
    set centres {}
    foreach device [lsort [dict keys $sums]] {
        set points [dict get $sums $device]
        set x [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]] / double([llength $points])}]
        set y [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] / double([llength $points])}]
        lappend centres $device [format "%.3f %.3f" $x $y]
    }
    return [list $sizes $centres]
}

test netlist-block-7 {the trim array's rows mirror every even bit about the middle row, where the fixed units hold the least bit} -body {
    source [file join layout trim.tcl]
    set rows [trim::plan [trim::chains [dict get [netlist::read_block $filter_netlist gmc_lowpass] devices]] 6]
    list {*}[plan_summary $rows] [lmap row $rows {list [dict get $row bit] [dict get $row order]}] \
        [dict get [lindex $rows 5] units] [dict get [lindex $rows 0] units] [dict get [lindex $rows end] units]
} -result {{4 4 4 2 1 4 1 2 4 4 4} {XMB0 {0.000 0.000} XMB1 {0.000 0.000} XMB2 {0.000 0.000} XMB3 {0.000 0.000} XMB4 {0.500 0.000} XMF {-0.167 0.000}} {{0 0} {0 1} {1 0} {2 0} {3 0} {{} 0} {3 1} {2 1} {1 1} {0 2} {0 3}} {XMF_1 XMF_2 XMB4_1 XMF_3} {XMB0_1 XMB0_2 XMB0_3 XMB0_4} {XMB0_13 XMB0_14 XMB0_15 XMB0_16}}

test netlist-block-8 {a row limit just under a half's units adds a row, and the rows stay balanced and mirrored} -body {
    set found [dict create fixed 2 unit {1 20} switch {1 0.15} bits [list \
        [list [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14} {string cat XMB0_ $k}] XMS0] [list {XMB1_1} XMS1]]]
    lmap most {7 6 3} {lindex [plan_summary [trim::plan $found $most]] 0}
} -result {{7 3 7} {4 3 3 3 4} {3 2 2 3 2 2 3}}

test netlist-block-9 {an odd bit, two single-unit bits, an empty middle row and a row of no unit fail} -body {
    set base [dict create fixed 0 unit {1 20} switch {1 0.15}]
    list [catch {trim::plan [dict replace $base fixed 1 bits {{{XMB0_1 XMB0_2 XMB0_3} XMS0}}] 6} one] $one \
        [catch {trim::plan [dict replace $base fixed 1 bits {{{XMB0_1} XMS0} {{XMB1_1} XMS1}}] 6} two] $two \
        [catch {trim::plan [dict replace $base bits {{{XMB0_1 XMB0_2} XMS0}}] 6} three] $three \
        [catch {trim::plan [dict replace $base fixed 1 bits {{{XMB0_1 XMB0_2} XMS0}}] 0} four] $four
} -result {1 {bit 0 has 3 units, an odd count that no mirrored placement holds} 1 {bits 0 and 1 have one unit each, and the middle row holds one} 1 {the middle row has no unit} 1 {a row must hold at least one unit, not 0}}

test netlist-block-2 {the filter netlist gives 24 units on n1 and 12 on vout, bottom plates on vss} -body {
    set counts [dict create]
    dict for {name capacitor} [dict get [netlist::read_block $filter_netlist gmc_lowpass] capacitors] {
        dict incr counts [list [dict get $capacitor pins] [dict get $capacitor w] [dict get $capacitor l] \
            [dict get $capacitor m]]
    }
    set counts
} -result {{{c0 n1 c1 vss} 28.83 28.83 1} 24 {{c0 vout c1 vss} 28.83 28.83 1} 12}

test netlist-block-3 {a capacitor with an MF other than 1 fails} -body {
    netlist::read_block [file join $cases block_mf.spice] block
} -returnCodes error -match glob -result {*line 3: XC1 has MF=2, but only m multiplies}

test netlist-block-4 {a capacitor with three pins fails} -body {
    netlist::read_block [file join $cases block_cap_pins.spice] block
} -returnCodes error -match glob -result {*line 3: capacitor XC1 has 3 pins, a MiM capacitor has 2}

cleanupTests
