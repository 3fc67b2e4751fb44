# Layout check tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [pwd]
set cases [file join $root tests cases layout]
set checker [file join $root layout check_layout.py]
set groups {--group inputs=XM1,XM2 --group diffusors=XM3,XM4}

# Make a run folder under the system's temporary folder
close [file tempfile run_folder layout]
file delete $run_folder
file mkdir $run_folder

proc python {} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, so the layout check cannot run"
    }
    return $env(PYTHON_EXE)
}

# Run a command and return its exit code and output
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "[lindex $args 0] did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Draw the cell in a folder of its own, after the given patches
proc build {name args} {
    global root run_folder env
    set folder [file join $run_folder $name]
    file delete -force $folder
    file mkdir [file join $folder layout] [file join $folder cells symdiff_ota]
    foreach file {symdiff_ota.tcl netlist.tcl draw.tcl trim.tcl} {
        file copy [file join $root layout $file] [file join $folder layout]
    }
    file copy [file join $root cells symdiff_ota symdiff_ota.spice] [file join $folder cells symdiff_ota]
    foreach patch $args {
        puts "  applying [file tail $patch]"
        exec patch -s -p1 -d $folder -i $patch
    }
    puts "  drawing $name"
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc layout/symdiff_ota.tcl < /dev/null} output]
    cd $here
    set gds [file join $folder build gds symdiff_ota.gds]
    if {![file exists $gds]} {
        error "magic wrote no GDS for $name: $output"
    }
    return $gds
}

# Run the check on a GDS and return its exit code and last line
proc check {gds args} {
    global checker groups
    if {[llength $args] == 0} {
        set args $groups
    }
    lassign [run [python] $checker $gds {*}$args] code output
    puts [join [lmap line [split $output \n] {string cat "  | " $line}] \n]
    return [list $code [lindex [split $output \n] end]]
}

# Lines of the check's output that match a pattern
proc lines {gds pattern args} {
    global checker groups
    if {[llength $args] == 0} {
        set args $groups
    }
    lassign [run [python] $checker $gds {*}$args] code output
    return [lsearch -all -inline -regexp [split $output \n] $pattern]
}

set built [build clean]
set faults [file join $root tests faults]

# Guard ring

test layout-guard_ring_check-1 {the built cell passes with both rings closed and on their supplies} -body {
    list [check $built] [llength [lines $built {^guard ring p\+: closed around 20 gates, [0-9]+ contacts, net vss$}]] \
        [llength [lines $built {^guard ring n\+: closed around 4 gates, [0-9]+ contacts, net vdd$}]]
} -result {{0 {check_layout: PASS}} 1 1}

test layout-guard_ring_check-2 {a cell with the p+ ring removed fails} -body {
    check [build ring_removed [file join $faults guard_ring_missing.patch]]
} -result {1 {check_layout: FAIL no closed p+ guard ring around the NMOS devices}}

test review-DR12-1 {a p+ ring with one gap fails} -body {
    check [build ring_gap [file join $cases ring_gap.patch]]
} -result {1 {check_layout: FAIL no closed p+ guard ring around the NMOS devices}}

# Unreadable input

test layout-input-1 {a missing GDS fails} -body {
    check [file join $run_folder no_such.gds]
} -match glob -result {1 {check_layout: FAIL no GDS at *no_such.gds}}

test layout-input-2 {an empty GDS fails} -body {
    set path [file join $run_folder empty.gds]
    close [open $path w]
    check $path
} -match glob -result {1 {check_layout: FAIL *empty.gds is empty}}

test layout-input-3 {a garbled GDS fails} -body {
    set path [file join $run_folder garbled.gds]
    set channel [open $path w]
    puts $channel "this is not a GDS stream"
    close $channel
    check $path
} -match glob -result {1 {check_layout: FAIL *garbled.gds cannot be read as GDS*}}

test layout-input-4 {a group that names no drawn device or has one member fails} -body {
    list [check $built --group inputs=XM1,XM9] [lindex [check $built --group inputs=XM1] 0]
} -result {{1 {check_layout: FAIL inputs: no unit of XM9 found}} 2}

test layout-input-5 {a run with no matched group fails} -body {
    check $built --
} -result {1 {check_layout: FAIL no matched group given, so no centroid was checked}}

# Common centroid

set side_by_side [build side_by_side [file join $cases diffusors_side_by_side.patch]]

test layout-centroid-1 {the built cell reports both pairs on one centroid} -body {
    lines $built {offset}
} -result {{centroid inputs: XM2 against XM1 offset (0.000, 0.000) um} {centroid diffusors: XM4 against XM3 offset (0.000, 0.000) um}}

test layout-centroid-2 {diffusors side by side in both rows fail, whichever group comes first} -body {
    list [check $side_by_side --group inputs=XM1,XM2 --group diffusors=XM3,XM4] \
        [check $side_by_side --group diffusors=XM3,XM4 --group inputs=XM1,XM2]
} -result {{1 {check_layout: FAIL diffusors are not common-centroid: XM4 lies (-5.180, 0.000) um from XM3}} {1 {check_layout: FAIL diffusors are not common-centroid: XM4 lies (-5.180, 0.000) um from XM3}}}

test layout-centroid-3 {the pair fails in either order of its members} -body {
    list [check $side_by_side --group diffusors=XM3,XM4] [check $side_by_side --group diffusors=XM4,XM3]
} -result {{1 {check_layout: FAIL diffusors are not common-centroid: XM4 lies (-5.180, 0.000) um from XM3}} {1 {check_layout: FAIL diffusors are not common-centroid: XM3 lies (5.180, 0.000) um from XM4}}}

test layout-centroid-4 {the offset equals the unit pitch read from the instance placements} -body {
    # Side by side, XM3 sits one slot right of XM4 in both rows, so the
    # centroids lie one pitch apart; the pitch is taken from the GDS origins
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
origin = {}
for instance in layout.top_cell().each_inst():
    for key, value in layout.properties(instance.prop_id):
        if key == 61:
            origin[value] = instance.trans.disp.x * layout.dbu
print(f"{origin['upper_XM3_1'] - origin['upper_XM4_1']:.3f}")
}
    set path [file join $run_folder origins.py]
    set channel [open $path w]
    puts $channel $script
    close $channel
    set pitch [exec [python] $path $side_by_side]
    set line [lindex [lines $side_by_side {offset} --group diffusors=XM3,XM4] 0]
    regexp {offset \((-?[0-9.]+),} $line -> offset
    puts "  pitch $pitch um, offset $offset um"
    expr {abs($offset + $pitch) < 1e-6 && $pitch > 1.0}
} -result 1

test layout-centroid-5 {an offset of one grid step passes and one of two steps fails} -body {
    list [check [build shift_10nm [file join $cases unit_shift_10nm.patch]]] \
        [check [build shift_20nm [file join $cases unit_shift_20nm.patch]]]
} -result {{0 {check_layout: PASS}} {1 {check_layout: FAIL diffusors are not common-centroid: XM4 lies (-0.010, 0.000) um from XM3}}}

# Dummies

test layout-dummies-1 {every row of the built cell ends in a dummy tied to its ring} -body {
    lines $built {^dummies}
} -result {{dummies: row 1 at y 4.18 um (4 devices): left tail_dummy_left tied to vss, right tail_dummy_right tied to vss} {dummies: row 2 at y 6.24 um (8 devices): left lower_dummy_left tied to vss, right lower_dummy_right tied to vss} {dummies: row 3 at y 12.45 um (8 devices): left upper_dummy_left tied to vss, right upper_dummy_right tied to vss} {dummies: row 4 at y 27.25 um (4 devices): left load_dummy_left tied to vdd, right load_dummy_right tied to vdd}}

test layout-dummies-2 {a row whose end device is not tied to the ring fails} -body {
    check [build dummy_untied [file join $cases dummy_untied.patch]]
} -result {1 {check_layout: FAIL row 1 has no dummy at its left end}}

test layout-dummies-3 {a device drawn flat outside every instance fails} -body {
    check [build loose_device [file join $cases loose_device.patch]]
} -result {1 {check_layout: FAIL 1 of 25 gates lie outside the device instances}}

# The cell as the filter places it

test layout-filter-1 {the cell placed twice in the filter passes in place, a cell the GDS lacks fails, and the block's own p+ ring holds every NMOS device} -body {
    global root run_folder env
    set folder [file join $run_folder clean]
    file copy -force [file join $root layout gmc_lowpass.tcl] [file join $folder layout]
    file mkdir [file join $folder cells gmc_lowpass]
    file copy -force [file join $root cells gmc_lowpass gmc_lowpass.spice] [file join $folder cells gmc_lowpass]
    puts "  drawing the filter"
    set here [pwd]
    cd $folder
    catch {exec magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        layout/gmc_lowpass.tcl < /dev/null} output
    cd $here
    set gds [file join $folder build gds gmc_lowpass.gds]
    if {![file exists $gds]} {
        error "magic wrote no filter GDS: $output"
    }
    list [check $gds --cell symdiff_ota {*}$groups] [lindex [check $gds --cell nosuch {*}$groups] 0] \
        [lindex [check $gds {*}$groups] 1]
} -result {{0 {check_layout: PASS}} 1 {check_layout: FAIL no closed n+ guard ring around the PMOS devices}}

# The filter's trim array

# Draw the filter in a folder of its own beside the clean cell, after the given patches
proc build_filter {name args} {
    global root run_folder env
    set clean [file join $run_folder clean]
    set folder [file join $run_folder filter_$name]
    file delete -force $folder
    file mkdir [file join $folder build gds] [file join $folder cells]
    file copy [file join $clean layout] [file join $folder layout]
    foreach file {gmc_lowpass.tcl trim.tcl netlist.tcl draw.tcl} {
        file copy -force [file join $root layout $file] [file join $folder layout]
    }
    file copy [file join $root cells gmc_lowpass] [file join $folder cells]
    file copy [file join $clean cells symdiff_ota] [file join $folder cells]
    file copy [file join $clean build gds symdiff_ota.gds] [file join $folder build gds]
    foreach patch $args {
        puts "  applying [file tail $patch]"
        exec patch -s -p1 -d $folder -i $patch
    }
    puts "  drawing the filter $name"
    set here [pwd]
    cd $folder
    catch {exec magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        layout/gmc_lowpass.tcl < /dev/null} output
    cd $here
    set gds [file join $folder build gds gmc_lowpass.gds]
    if {![file exists $gds]} {
        error "magic wrote no filter GDS for $name: $output"
    }
    return $gds
}

set trim_only [list --only {trim[0-9]+_.*}]
set trim_bits [list --centred trim_bits=XMB0,XMB1,XMB2,XMB3]
set trim_filter [build_filter clean]

test layout-trim-1 {the trim array's binary bits share one centroid, its middle row lies within a unit pitch of it, and every row ends in a dummy} -body {
    list [check $trim_filter {*}$trim_only {*}$trim_bits --centred trim_middle=XMB0,XMF,XMB4:21.2] \
        [lines $trim_filter {offset|^dummies: row (1|6) |match --only} {*}$trim_only {*}$trim_bits --centred trim_middle=XMB0,XMF,XMB4:21.2]
} -result {{0 {check_layout: PASS}} {{check_layout: 66 device instances match --only trim[0-9]+_.*} {centred trim_bits: XMB1 against XMB0 offset (0.000, 0.000) um, within 0.005 um} {centred trim_bits: XMB2 against XMB0 offset (0.000, 0.000) um, within 0.005 um} {centred trim_bits: XMB3 against XMB0 offset (0.000, 0.000) um, within 0.005 um} {centred trim_middle: XMF against XMB0 offset (-3.530, 0.000) um, within 21.200 um} {centred trim_middle: XMB4 against XMB0 offset (10.590, 0.000) um, within 21.200 um} {dummies: row 1 at y -240.38 um (8 devices): left trim11_dummy_left tied to vss, right trim11_dummy_switch tied to vss} {dummies: row 6 at y -217.88 um (8 devices): left trim6_dummy_left tied to vss, right trim6_dummy_switch tied to vss}}}

test layout-trim-2 {the least bit half a unit pitch off the centre fails a tolerance a hair under it and passes one a hair over} -body {
    list [lindex [check $trim_filter {*}$trim_only --centred trim_middle=XMB0,XMB4:10.58] 1] \
        [lindex [check $trim_filter {*}$trim_only --centred trim_middle=XMB0,XMB4:10.60] 1]
} -result {{check_layout: FAIL trim_middle do not share a centroid: XMB4 lies (10.590, 0.000) um from XMB0} {check_layout: PASS}}

test layout-trim-3 {rows that start at one left edge instead of the centre line fail the bits' centroid, whichever bit comes first} -body {
    # By hand: a row of 4 units has its centroid 2.5 slots from its left
    # dummy, a row of 2 units 1.5 and a row of 1 unit 1, so at a pitch of
    # 21.18 um bit 2 lies one pitch left of bit 0 and bit 0 1.5 pitches right of bit 3.
    set gds [build_filter left_aligned [file join $cases trim_left_aligned.patch]]
    list [lindex [check $gds {*}$trim_only {*}$trim_bits] 1] \
        [lindex [check $gds {*}$trim_only --centred trim_bits=XMB3,XMB0] 1]
} -result {{check_layout: FAIL trim_bits do not share a centroid: XMB2 lies (-21.180, 0.000) um from XMB0} {check_layout: FAIL trim_bits do not share a centroid: XMB0 lies (31.770, 0.000) um from XMB3}}

test layout-trim-4 {a row that ends in its switch, with no dummy after it, fails} -body {
    check [build_filter undummied [file join $cases trim_switch_undummied.patch]] {*}$trim_only {*}$trim_bits
} -result {1 {check_layout: FAIL row 1 has no dummy at its right end}}

test layout-trim-5 {an --only that matches nothing, a garbled tolerance and a garbled expression fail} -body {
    list [check $trim_filter --only {nosuch_.*} {*}$trim_bits] \
        [lindex [check $trim_filter {*}$trim_only --centred trim_bits=XMB0,XMB1:wide] 0] \
        [lindex [check $trim_filter {*}$trim_only --centred trim_bits=XMB0,XMB1:-1] 0] \
        [lindex [check $trim_filter --only {trim[} {*}$trim_bits] 0]
} -result {{1 {check_layout: FAIL no device instance matches --only nosuch_.*}} 2 2 2}

test layout-trim-6 {with --only, a gate inside the array that the expression leaves out counts as stray} -body {
    # The box of the 34 units' and 5 switches' 39 gates leaves out, by hand, the
    # left dummies of the 7 rows of 4 units and the switch dummies of the 3 of
    # them that end in a switch, so 17 of the 27 dummies' gates lie inside it
    check $trim_filter --only {trim[0-9]+_XM.*} {*}$trim_bits
} -result {1 {check_layout: FAIL 17 of 56 gates lie outside the device instances}}

file delete -force $run_folder
cleanupTests
