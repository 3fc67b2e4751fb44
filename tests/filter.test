# Low-pass sizing tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm

set tool [file join [pwd] bin amiflatgm]
set cell_parameters [file join cells symdiff_ota symdiff_ota.params]
set pi [expr {acos(-1)}]

# Make a run folder under the system's temporary folder
close [file tempfile run_folder filter]
file delete $run_folder
file mkdir $run_folder
set env(OMP_NUM_THREADS) 1

proc apart {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

# Run the tool and return its exit code and output
proc tool {args} {
    global tool
    set status [catch {exec tclsh $tool {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set code error
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc options {args} {
    global cell_parameters
    dict merge [dict create parameters $cell_parameters f0 1000 q 0.707 max_units 64 kit sky130A] $args
}

proc sizing {args} {
    ::amiflatgm::filter::size [options {*}$args]
}

# Gm0 of the cell at tt and 27 C, read straight from its parameter file
proc cell_gm {} {
    global cell_parameters
    expr {1e-9 * [dict get [::amiflatgm::views::read_parameters $cell_parameters] gm0_ns tt 27]}
}

# Capacitance of one unit by the kit's formula at the nominal corner
proc hand_unit {side} {
    expr {2e-15 * ($side + 0.15) ** 2}
}

# The committed sizing

test filter-sizing-1 {C1 and C2 follow from the cell's Gm0, f0 and Q} -body {
    # C1 = Gm / (2 pi f0 Q) and C2 = Q^2 C1
    set found [sizing]
    set c1 [expr {[cell_gm] / (2 * $::pi * 1000 * 0.707)}]
    puts [format "  C1 %.4f pF, C2 %.4f pF" [expr {1e12 * [dict get $found c1]}] [expr {1e12 * [dict get $found c2]}]]
    list [expr {[apart [dict get $found c1] $c1] < 1e-12}] [expr {[apart [dict get $found c2] [expr {0.707 ** 2 * $c1}]] < 1e-12}]
} -result {1 1}

test filter-sizing-2 {the committed low-pass has 24 and 12 units of 28.83 um and its realised f0 and Q equal a hand calculation} -body {
    set found [sizing]
    set unit [hand_unit 28.83]
    set f0 [expr {[cell_gm] / (2 * $::pi * $unit * sqrt(24 * 12))}]
    puts [format "  hand unit %.5f pF, f0 %.3f Hz; tool %.5f pF, %.3f Hz" [expr {1e12 * $unit}] $f0 \
        [expr {1e12 * [dict get $found unit]}] [dict get $found realised]]
    list [dict get $found n1] [dict get $found n2] [dict get $found side] \
        [expr {[apart [dict get $found unit] $unit] < 1e-12}] [expr {[apart [dict get $found realised] $f0] < 1e-12}] \
        [format %.6f [dict get $found quality]] [expr {abs([dict get $found f0_error]) < 0.001}]
} -result {24 12 28.83 1 1 0.707107 1}

test filter-sizing-3 {a cutoff just above the edge of 30 um keeps 22 and 11 units and one just below needs 24 and 12} -body {
    # With 22 and 11 units a 30 um unit gives f0 = Gm / (2 pi C(30) sqrt(242))
    set edge [expr {[cell_gm] / (2 * $::pi * [hand_unit 30.0] * sqrt(22 * 11))}]
    puts [format "  edge at %.4f Hz" $edge]
    set above [sizing f0 [expr {$edge * 1.001}]]
    set below [sizing f0 [expr {$edge * 0.999}]]
    list [dict get $above n1] [dict get $above n2] [expr {[dict get $above side] <= 30.0}] \
        [dict get $below n1] [dict get $below n2]
} -result {22 11 1 24 12}

test filter-sizing-4 {a target that needs exactly the unit limit passes and one unit fewer fails} -body {
    list [dict get [sizing max_units 36] n1] [catch {sizing max_units 35} message] $message
} -result {24 1 {C1 = 40.33 pF and C2 = 20.16 pF need about 34 units of 30 um, more than the 35 allowed}}

test filter-sizing-5 {a cutoff that needs more capacitance than the limit allows fails with a clear message} -body {
    tool filter --cutoff 100
} -match glob -result {1 {amiflatgm: C1 = 403.3 pF and C2 = 201.6 pF need about 333 units of 30 um, more than the 64 allowed}}

test filter-sizing-6 {the predicted cutoff of every corner follows its Gm0, its absolute temperature and its capacitor corner} -body {
    # ss_cold_caphigh: Gm0 of ss at -20 C times 253.15 / 300.15, unit of 2.23 fF/um2 at 28.83 + 0.245 um
    set cell [::amiflatgm::views::read_parameters $::cell_parameters]
    set gm [expr {1e-9 * [dict get $cell gm0_ns ss -20] * 253.15 / 300.15}]
    set unit [expr {2.23e-15 * (28.83 + 0.245) ** 2}]
    set hand [expr {$gm / (2 * $::pi * $unit * sqrt(24 * 12))}]
    set predicted [dict get [sizing] predictions ss_cold_caphigh f0]
    puts [format "  hand %.2f Hz, tool %.2f Hz" $hand $predicted]
    list [expr {[apart $predicted $hand] < 1e-9}] [lsort [dict keys [dict get [sizing] predictions]]]
} -result {1 {ff_cold ff_hot ff_hot_caplow ss_cold ss_cold_caphigh ss_hot tt}}

test filter-sizing-7 {the trim range is the least and greatest trim whichever corner comes first} -body {
    set low {trim 0.86}
    set high {trim 1.16}
    set middle {trim 1.0}
    list [::amiflatgm::filter::trim_range [dict create a $low b $middle c $high]] \
        [::amiflatgm::filter::trim_range [dict create c $high b $middle a $low]]
} -result {{least {a 0.86} greatest {c 1.16}} {least {a 0.86} greatest {c 1.16}}}

test filter-sizing-8 {a missing or garbled parameter file, a bad target and the kit nokit fail} -body {
    set garbled [file join $run_folder garbled.params]
    set channel [open $garbled w]
    puts $channel "gm0_ns \{ tt \{27 fast\}"
    close $channel
    set empty [file join $run_folder empty.params]
    set channel [open $empty w]
    puts $channel "cell symdiff_ota"
    close $channel
    list [tool filter --cell [file join $run_folder absent.params]] [tool filter --cell $garbled] \
        [tool filter --cell $empty] [tool filter --q 0] [tool filter --kit nokit] [tool filter --bogus 1]
} -match glob -result {{1 {amiflatgm: parameter file *absent.params is missing}} {1 {amiflatgm: parameter file *garbled.params is not a Tcl dict}} {1 {amiflatgm: the cell's parameter file holds no Gm0 for process tt}} {1 {amiflatgm: q must be a positive number, got "0"}} {1 {amiflatgm: no kit "nokit" under PDK_ROOT*}} {1 {amiflatgm: unknown option "--bogus"*}}}

test filter-sizing-9 {the MiM model of each capacitor corner is read from the kit} -body {
    lmap corner {nom high low} {
        set model [::amiflatgm::filter::mim sky130A $corner]
        format "%s %.4g %.4g" $corner [expr {1e15 * [dict get $model ca]}] [dict get $model dw]
    }
} -result {{nom 2 0.15} {high 2.23 0.245} {low 1.78 0.055}}

# A second simulation of one unit

test filter-sizing-10 {the unit's capacitance equals an ngspice AC run of one unit at tt} -body {
    # The current through the unit at 1 kHz and 1 V is 2 pi f C
    set deck [file join $run_folder unit.sp]
    set channel [open $deck w]
    puts $channel "* one MiM unit\n.lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt"
    puts $channel "Vtop top 0 dc 0 ac 1\nXC1 top 0 sky130_fd_pr__cap_mim_m3_1 W=28.83 L=28.83 MF=1 m=1"
    puts $channel ".control\nset num_threads=1\nac lin 1 1k 1k\nlet c = abs(imag(i(vtop))) / (2 * 3.141592653589793 * 1000)\nprint c\n.endc\n.end"
    close $channel
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^c = (\S+)} $log -> simulated]} {
        error "ngspice printed no capacitance"
    }
    set tool [dict get [sizing] unit]
    puts [format "  ngspice %.5f pF, tool %.5f pF" [expr {1e12 * $simulated}] [expr {1e12 * $tool}]]
    expr {[apart $simulated $tool] < 0.005}
} -result 1

# Views

test filter-views-1 {the netlist holds both cells as two instances, every unit on its own line with bottom plates on vss, and the trim array} -body {
    set text [::amiflatgm::filter::netlist [sizing] "amiflatgm filter"]
    set lines [split $text \n]
    list [lindex $lines 0] [lsearch -all -inline -regexp $lines {^x[12] }] \
        [llength [lsearch -all -regexp $lines {^XC1_[0-9]+ n1 vss sky130_fd_pr__cap_mim_m3_1 W=28.83 L=28.83 MF=1 m=1$}]] \
        [llength [lsearch -all -regexp $lines {^XC2_[0-9]+ vout vss sky130_fd_pr__cap_mim_m3_1 W=28.83 L=28.83 MF=1 m=1$}]] \
        [lsearch -all -inline -regexp $lines {m=[02-9]}] \
        [llength [lsearch -all -regexp $lines {^XMB[0-4]_[0-9]+ \S+ nbias \S+ vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 mult=1 m=1$}]] \
        [lsearch -all -inline -regexp $lines {^XMS}] [lsearch -all -inline -regexp $lines {^\.subckt}]
} -result {{* generated by amiflatgm filter, do not edit} {{x1 vdd vss vin vout n1 nbias symdiff_ota} {x2 vdd vss n1 vout vout nbias symdiff_ota}} 24 12 {{XMF nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 mult=3 m=3}} 31 {{XMS0 b0_16 trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1} {XMS1 b1_8 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1} {XMS2 b2_4 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1} {XMS3 b3_2 trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1} {XMS4 b4_1 trim4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1}} {{.subckt gmc_lowpass vdd vss vin vout nbias trim0 trim1 trim2 trim3 trim4}}}

test filter-views-2 {the committed views equal a fresh sizing} -body {
    set folder [file join $run_folder views]
    ::amiflatgm::filter::write [sizing] "amiflatgm filter" $folder
    lmap suffix {sym sch spice params} {
        expr {[::tcltest::viewFile [file join $folder gmc_lowpass.$suffix]] eq
            [::tcltest::viewFile [file join cells gmc_lowpass gmc_lowpass.$suffix]]}
    }
} -result {1 1 1 1}

# The trim array

set trim_point [::amiflatgm::point::lookup [::amiflatgm::point::read_table [file join benches fit point.tsv]] tt 27]

test trim-width-1 {the array's widths and their widest step, by hand on two bits} -body {
    # Fixed 2 units and bits of 0.5 and 1 units give widths 2, 2.5, 3 and 3.5;
    # the widest step of 1/width is 1/2 - 1/2.5 = 0.1
    set weights [dict create fixed 2 bits {0.5 1.0}]
    list [lmap code {0 1 2 3} {::amiflatgm::filter::array_width $weights $code}] \
        [format %.6f [::amiflatgm::filter::widest_gap $weights]]
} -result {{2.0 2.5 3.0 3.5} 0.100000}

test trim-width-2 {bit k of n is a stack of 2^(n-1-k) units, with the point table's weights} -body {
    set weights [::amiflatgm::filter::branch_weights $trim_point 5 3]
    list [dict get $weights fixed] [expr {[lrange [dict get $weights bits] 0 3] eq [list [dict get $trim_point stack_16] \
        [dict get $trim_point stack_8] [dict get $trim_point stack_4] [dict get $trim_point stack_2]]}] [lindex [dict get $weights bits] end] \
        [catch {::amiflatgm::filter::branch_weights $trim_point 6 3} message] $message
} -result {3 1 1.0 1 {the operating point gives no weight for a stack of 32 units}}

test trim-array-1 {the array covers its range in steps of at most 4 % of Ib, by hand at both ends} -body {
    set array [::amiflatgm::filter::trim_array 0.84 1.26 $trim_point 20e-9]
    set weights [dict get $array weights]
    set full [expr {(1 << [dict get $array bits]) - 1}]
    set width_full [expr {[dict get $weights fixed] + [::tcl::mathop::+ {*}[dict get $weights bits]]}]
    # The tails carry Iref (tail over unit) / width, so at Iref and Ib/2 = 10 nA the factor is
    set a [expr {[dict get $array reference] / 10e-9 * [dict get $trim_point tail_ratio] / [dict get $trim_point unit_ratio]}]
    puts [format "  %d bits, %d fixed units, %.1f nA, range %.4f to %.4f, step %.2f %%" [dict get $array bits] \
        [dict get $array fixed] [expr {1e9 * [dict get $array reference]}] {*}[dict get $array range] [expr {100 * [dict get $array step]}]]
    list [expr {abs($a - [dict get $array a]) < 1e-9}] \
        [expr {abs([lindex [dict get $array range] 1] - $a / [dict get $weights fixed]) < 1e-9}] \
        [expr {abs([lindex [dict get $array range] 0] - $a / $width_full) < 1e-9}] \
        [expr {[lindex [dict get $array range] 0] <= 0.84 && [lindex [dict get $array range] 1] >= 1.26}] \
        [expr {[dict get $array step] <= 0.04}]
} -result {1 1 1 1 1}

test trim-array-2 {a step limit a hair under the chosen array's step refuses it, and one a hair over keeps it} -body {
    set array [::amiflatgm::filter::trim_array 0.84 1.26 $trim_point 20e-9]
    set kept $::amiflatgm::filter::step_limit
    try {
        set ::amiflatgm::filter::step_limit [expr {[dict get $array step] + 1e-6}]
        set over [::amiflatgm::filter::trim_array 0.84 1.26 $trim_point 20e-9]
        set ::amiflatgm::filter::step_limit [expr {[dict get $array step] - 1e-6}]
        if {[catch {::amiflatgm::filter::trim_array 0.84 1.26 $trim_point 20e-9} under]} {
            set under {}
        }
    } finally {
        set ::amiflatgm::filter::step_limit $kept
    }
    list [expr {[dict get $over fixed] == [dict get $array fixed] && [dict get $over bits] == [dict get $array bits]}] \
        [expr {$under eq "" || [dict get $under step] < [dict get $array step] - 1e-7}]
} -result {1 1}

test trim-array-3 {a range that no array covers, or no range at all, fails} -body {
    list [catch {::amiflatgm::filter::trim_array 0.3 3.0 $trim_point 20e-9} one] $one \
        [catch {::amiflatgm::filter::trim_array 1.2 0.9 $trim_point 20e-9} two] $two
} -result {1 {no array of 3, 4, 5 bits and at most 12 fixed units covers the bias factors 0.3000 to 3.0000 in steps of 0.04 of Ib} 1 {the trim range must run from a positive low to a higher high, got 1.2 to 0.9}}

test trim-code-1 {the code nearest a wanted factor is picked from either side, and a tie goes to the lower code} -body {
    # One fixed unit and one bit of one unit: factors 1 at code 0 and 0.5 at code 1
    set array [dict create bits 1 a 1.0 weights [dict create fixed 1 bits {1.0}]]
    lmap wanted {0.8 0.7 0.75} {dict get [::amiflatgm::filter::code_for $array $wanted] code}
} -result {0 1 0}

file delete -force $run_folder
cleanupTests
