# Topology choice tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm

set tool [file join [pwd] bin amiflatgm]
set fits_path [file join benches fit fits.tsv]
set fits [::amiflatgm::fit::read_table $fits_path]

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

proc judge {args} {
    global fits_path
    set options [dict create target 0.04 mmgr 0.9 ib 20e-9 vdd_low 1.62 vcm "" units 16 fits $fits_path \
        cell [file join cells symdiff_ota symdiff_ota.params]]
    ::amiflatgm::topology::judge [dict merge $options $args]
}

# Schemes that meet the target, and those of them that are offered
proc verdict {judged} {
    set meets {}
    set offered {}
    dict for {scheme row} [dict get $judged schemes] {
        if {[dict get $row meets]} {
            lappend meets $scheme
            if {[dict get $row refusal] eq ""} {
                lappend offered $scheme
            }
        }
    }
    list $meets $offered [dict get $judged choice]
}

# With both pair schemes split over two rows, diffusors need an even p and q,
# so a limit of 6 units leaves three pairs with no ratio, draws symmetric
# diffusors 2:4 and lets two pairs reach further at 4:1 in fewer units.
test sizing-topology_choice-1 {at 6 units diode degeneration, symmetric diffusors and two pairs meet, and the diode has no headroom} -body {
    set judged [judge target 0.036 mmgr 0.95 units 6]
    foreach scheme {basic_pair diode_degeneration single_diffusor symmetric_diffusors two_pairs three_pairs} {
        puts [format "  %-20s +/-%.2f mV %s" $scheme [expr {1e3 * [dict get $judged schemes $scheme half]}] \
            [dict get $judged schemes $scheme refusal]]
    }
    list {*}[verdict $judged] [dict get $judged schemes three_pairs refusal]
} -result {{diode_degeneration symmetric_diffusors two_pairs} {symmetric_diffusors two_pairs} two_pairs {no ratio within 6 units}}

test sizing-topology_choice-2 {on the model alone the command names the least-area scheme whose claim clears the target, marked as an estimate} -body {
    lassign [tool topology --target 36 --mmgr 0.95 --units 6 --model-only] code output
    set lines [split $output \n]
    list $code [lindex $lines end] [llength [lsearch -all -not -glob $lines "* (unverified estimate)"]]
} -result {0 {topology: least area two_pairs (flat sizing at 4:1), 1444 um2, model claim 54.51 mV at sf_cold_low (unverified estimate)} 0}

test sizing-topology_choice-3 {the single diffusor is offered only with a common-mode control voltage} -body {
    list [dict get [judge] schemes single_diffusor refusal] [dict get [judge vcm 0.9] schemes single_diffusor refusal]
} -result {{needs a common-mode control voltage} {}}

test sizing-topology_choice-4 {a target that no scheme comes near exits non-zero with the widest claim and runs nothing} -body {
    tool topology --target 200 --vcm 0.9
} -match glob -result {1 {*amiflatgm: no scheme that can be offered comes near +/-200 mV on the model; the widest claim is single_diffusor band 2:10 with 120.93 mV at sf_cold_low, and none was simulated}}

test sizing-topology_choice-5 {a target just past the symmetric diffusors' range passes to three pairs} -body {
    set half [dict get [judge] schemes symmetric_diffusors half]
    list [dict get [judge target [expr {$half * (1 - 1e-9)}]] choice] \
        [dict get [judge target [expr {$half * (1 + 1e-9)}]] choice]
} -result {symmetric_diffusors three_pairs}

test sizing-topology_choice-6 {the area of two pairs grows with their units, and three pairs' with their 21 tail units} -body {
    set judged [judge]
    set rows {}
    foreach scheme {symmetric_diffusors three_pairs two_pairs} {
        lappend rows [dict get $judged schemes $scheme units]
    }
    list $rows [expr {[dict get $judged schemes symmetric_diffusors area] < [dict get $judged schemes two_pairs area]}] \
        [expr {[dict get $judged schemes two_pairs area] < [dict get $judged schemes three_pairs area]}]
} -result {{12 20 28} 1 1}

test topology-area-1 {every scheme's area is its scheme cell's, from the committed cell's row and overhead model} -body {
    set judged [judge]
    lmap scheme [::amiflatgm::schemes::names] {
        set cell [::amiflatgm::views::read_parameters [file join cells schemes $scheme $scheme.params]]
        expr {abs([dict get $judged schemes $scheme area] - [dict get $cell area_um2]) < 0.1}
    }
} -result {1 1 1 1 1 1}

test sizing-topology_choice-7 {equal areas go to the fewer units} -body {
    # At 3 V diode degeneration (8 units) has its headroom and two pairs
    # (10 units) are offered at the same estimated area
    set judged [judge target 0.036 mmgr 0.95 units 6 vdd_low 3.0]
    list [expr {abs([dict get $judged schemes diode_degeneration area] - [dict get $judged schemes two_pairs area]) < 0.5}] \
        [dict get $judged schemes diode_degeneration refusal] [dict get $judged choice]
} -result {1 {} diode_degeneration}

test sizing-topology_choice-9 {the least area wins whichever scheme comes first} -body {
    set small {area 1400.0 units 9 meets 1 refusal {}}
    set large {area 2100.0 units 6 meets 1 refusal {}}
    list [::amiflatgm::topology::least [dict create one $small two $large]] \
        [::amiflatgm::topology::least [dict create two $large one $small]]
} -result {one one}

test sizing-topology_choice-10 {a scheme that misses the target or is refused is never chosen} -body {
    set small {area 1400.0 units 6 meets 0 refusal {}}
    set refused {area 1300.0 units 6 meets 1 refusal {needs a common-mode control voltage}}
    set large {area 2100.0 units 6 meets 1 refusal {}}
    list [::amiflatgm::topology::least [dict create one $small two $large three $refused]] \
        [::amiflatgm::topology::least [dict create one $small three $refused]]
} -result {two {}}

test sizing-topology_choice-11 {areas half a square micron apart are equal, and 0.6 apart are not} -body {
    set few {area 1400.0 units 6 meets 1 refusal {}}
    set near {area 1399.6 units 9 meets 1 refusal {}}
    set far {area 1399.4 units 9 meets 1 refusal {}}
    list [::amiflatgm::topology::least [dict create near $near few $few]] \
        [::amiflatgm::topology::least [dict create few $few near $near]] \
        [::amiflatgm::topology::least [dict create few $few far $far]]
} -result {few few far}

test sizing-topology_choice-8 {bad options fail with their reason} -body {
    list [tool topology] [tool topology --target -5] [tool topology --target 40 --vcm high] \
        [tool topology --target 40 --units 1]
} -result {{1 {amiflatgm: topology needs --target, a one-sided range in mV}} {1 {amiflatgm: target must be a positive one-sided range, got "-0.005"}} {1 {amiflatgm: --vcm must be a number, got "high"}} {1 {amiflatgm: unit limit must be a whole number of at least 2, got "1"}}}

# Design review DR1: diode degeneration at a low common mode

test review-DR1-1 {at +/-40 mV and MMGR 0.9 diode degeneration meets the range but is refused at 1.62 V} -body {
    set judged [judge]
    set diode [dict get $judged schemes diode_degeneration]
    puts "  diode degeneration: +/-[expr {1e3 * [dict get $diode half]}] mV, [dict get $diode refusal]"
    list [dict get $diode meets] [string match "tail node at -* mV at 1.62 V, ss, -20 C" [dict get $diode refusal]] \
        [dict get $judged choice]
} -result {1 1 symmetric_diffusors}

test review-DR1-2 {the diode's tail node equals a hand calculation from the slow and cold fit} -body {
    # Two drops of Ut ln(I / (I0 S)) below kappa^2 vcm, at 5 nA a unit
    set row [::amiflatgm::fit::coldest $fits nfet_01v8 ss]
    set drop [expr {[dict get $row ut_v] * log(5e-9 / [dict get $row i0_a])}]
    set kappa [dict get $row kappa]
    set hand [expr {$kappa * ($kappa * 0.81 - $drop) - $drop}]
    set node [dict get [judge] schemes diode_degeneration tail_node]
    puts "  hand [expr {1e3 * $hand}] mV, tool [expr {1e3 * $node}] mV"
    list [expr {abs($node - $hand) < 1e-12}] [expr {$node < 0}]
} -result {1 1}

test review-DR1-3 {the cell's own sizing never leaves symmetric diffusors} -body {
    dict get [::amiflatgm::views::read_parameters [file join cells symdiff_ota symdiff_ota.params]] scheme
} -result symmetric_diffusors

# Run the tool and return its exit code, standard output and standard error apart
proc tool_apart {args} {
    global tool
    set errors [file join [pwd] build topology-test.err]
    file mkdir [file dirname $errors]
    set status [catch {exec tclsh $tool {*}$args 2> $errors} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set message [string trimright [::tcltest::viewFile $errors] \n]
    file delete $errors
    return [list $code $output $message]
}

test topology-tsv-1 {--format tsv prints a header, a line a refused scheme and a line a candidate of either sizing on stdout, the verified pick marked, and its progress on stderr} -body {
    lassign [tool_apart topology --target 40 --format tsv --folder [file join build verify]] code output message
    set lines [split $output \n]
    set picked {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[lindex $fields end] eq "yes"} {
            lappend picked $fields
        }
    }
    puts "  [join [lindex $picked 0] { }]"
    set sizings [lsort -unique [lmap line [lrange $lines 1 end] {lindex [split $line \t] 1}]]
    list $code [lindex $lines 0] [llength $lines] [lrange [split [lindex $lines 1] \t] 0 9] $sizings \
        [llength $picked] [lrange [lindex $picked 0] 0 3] [lrange [lindex $picked 0] 10 end] \
        [string match "*two_pairs band 3:1 measured*falls short of*two_pairs band 4:1 measured*" $message]
} -result [list 0 [join {scheme sizing p q range_mv meets units area_um2 offered refusal claim_mv claim_corner peak_pct band_mv band_corner verdict basis choice} \t] 60 \
    {diode_degeneration flat {} {} 53.2624 yes 8 1443.7 no {tail node at -157 mV at 1.62 V, ss, -20 C}} {band flat} 1 \
    {two_pairs band 4 1} {54.51 sf_cold_low 0.35 54.2 sf_cold_low clears verified yes} 1]

test topology-tsv-2 {an unknown format fails, and a target that no scheme clears prints its lines and exits 1} -body {
    lassign [tool topology --target 40 --format csv] one message
    lassign [tool_apart topology --target 200 --format tsv] two output error
    list $one $message $two [llength [split $output \n]] [lindex [split $error \n] end]
} -result {1 {amiflatgm: unknown format "csv", expected table or tsv} 1 60 {amiflatgm: no scheme that can be offered clears +/-200 mV (verified)}}

cleanupTests
