# Topology check tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm
package require amiflatgm::characterise

set cases [file join [pwd] tests cases topocheck]
set corners {tt ss_cold ss_hot ff_cold ff_hot}

# Make a run folder under the system's temporary folder
close [file tempfile run_folder topocheck]
file delete $run_folder
file mkdir $run_folder

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Study rows of one scheme, a band a corner in the order of the corners
proc study_rows {scheme bands {bounds {0 0 0 0 0}}} {
    global corners
    lmap corner $corners band $bands bound $bounds {
        dict create scheme $scheme corner $corner band_mv $band band_bound $bound
    }
}

# Rows of runs at one condition, a band and a tail node a corner
proc bias_rows {scheme condition bands tails} {
    global corners
    lmap corner $corners band $bands tail $tails {
        dict create scheme $scheme condition $condition corner $corner band_mv $band band_bound 0 tail_node_mv $tail
    }
}

# Measured flat cells, each given as name, area, units, least band and its corner
proc cells {args} {
    set result [dict create]
    foreach {name area units band corner} $args {
        dict set result $name [dict create scheme $name sizing flat ratio "" area $area units $units \
            claim [dict create band_mv $band corner $corner] worst [dict create band_mv $band corner $corner bound 0]]
    }
    return $result
}

# A measured band-sized cell of two_pairs at a ratio, its peak at ss_cold and 0.1 % at tt
proc band_cell {ratio area units band corner peak} {
    dict create scheme two_pairs sizing band ratio $ratio area $area units $units peak_limit 5 \
        claim [dict create band_mv $band corner $corner] worst [dict create band_mv $band corner $corner bound 0] \
        bands [dict create tt [dict create band_mv [expr {$band + 5}] peak_pct 0.1] \
            ss_cold [dict create band_mv $band peak_pct $peak]]
}

# The pick

test topocheck-pick-1 {a pick whose band clears the target by the guard passes, and one just short fails} -body {
    set over [cells symmetric_diffusors 1549.5 12 [expr {40.8 * (1 + 1e-9)}] sf_cold_low]
    set under [cells symmetric_diffusors 1549.5 12 [expr {40.8 * (1 - 1e-9)}] sf_cold_low]
    set one [::amiflatgm::topocheck::judge $over {} {} {} symmetric_diffusors 40]
    set two [::amiflatgm::topocheck::judge $under {} {} {} symmetric_diffusors 40]
    list [dict get $one verdict] [dict get $one least] [dict get $two verdict] [dict get $two reasons]
} -result {pass symmetric_diffusors fail {{the pick symmetric_diffusors does not clear +/-40 mV with the guard on its measured band}}}

test topocheck-pick-2 {a pick that passes over a smaller cell which clears fails, in either order of the cells} -body {
    set one [cells basic_pair 1443.7 4 45.0 ss_cold symmetric_diffusors 1549.5 12 46.0 sf_cold_low]
    set two [cells symmetric_diffusors 1549.5 12 46.0 sf_cold_low basic_pair 1443.7 4 45.0 ss_cold]
    lmap given [list $one $two] {
        dict get [::amiflatgm::topocheck::judge $given {} {} {} symmetric_diffusors 40] reasons
    }
} -result {{{the pick is symmetric_diffusors, but basic_pair is smaller and clears +/-40 mV with 45.0 mV at ss_cold}} {{the pick is symmetric_diffusors, but basic_pair is smaller and clears +/-40 mV with 45.0 mV at ss_cold}}}

test topocheck-pick-3 {no pick passes only when no cell clears} -body {
    set given [cells basic_pair 1443.7 4 22.6 ss_cold three_pairs 7020.6 20 70.0 sf_cold_low]
    set none [::amiflatgm::topocheck::judge $given {} {} {} "" 80]
    set wrong [::amiflatgm::topocheck::judge $given {} {} {} "" 60]
    list [dict get $none verdict] [dict get $wrong verdict] [dict get $wrong reasons]
} -result {pass fail {{nothing was picked, but three_pairs clears +/-60 mV with 70.0 mV at sf_cold_low}}}

test topocheck-worst-1 {the least band is picked in either order, and a tie goes to the corner listed first} -body {
    set low [dict create ss_cold {band_mv 45.5} ff_cold {band_mv 47.3}]
    set high [dict create ff_cold {band_mv 47.3} ss_cold {band_mv 45.5}]
    set tie [dict create ss_hot {band_mv 45.5} ss_cold {band_mv 45.5}]
    lmap given [list $low $high $tie] {dict get [::amiflatgm::topocheck::least_band $given] corner}
} -result {ss_cold ss_cold ss_hot}

test topocheck-worst-2 {a band that stayed open to the end of the sweep never misses} -body {
    set open [::amiflatgm::topocheck::by_corner [study_rows two_pairs {30 30 30 30 30} {1 1 1 1 1}] two_pairs]
    list [::amiflatgm::topocheck::misses $open 40] \
        [::amiflatgm::topocheck::misses [::amiflatgm::topocheck::by_corner [study_rows two_pairs {30 30 30 30 30}] two_pairs] 40]
} -result {{} {tt ss_cold ss_hot ff_cold ff_hot}}

# The other offered cells

test topocheck-range-1 {every offered cell is named short, clearing or larger by its measured band} -body {
    set given [cells three_pairs 7020.6 20 70.0 sf_cold_low basic_pair 1443.7 4 22.6 ss_cold \
        symmetric_diffusors 1549.5 12 44.9 sf_cold_low two_pairs 2885.5 28 46.4 ss_cold]
    set line [::amiflatgm::topocheck::judge $given {} {} {} two_pairs 45]
    list [dict get $line verdict] {*}[lmap scheme {basic_pair symmetric_diffusors two_pairs three_pairs} {dict get $line texts $scheme}]
} -result {pass {short, band 22.6 mV at ss_cold} {short, band 44.9 mV at sf_cold_low} {pick, band 46.4 mV at ss_cold} {after the pick, not tried}}

test topocheck-range-2 {the table counts each offered scheme's cells by their verdict} -body {
    set given [cells basic_pair 1443.7 4 22.6 ss_cold two_pairs 2885.5 28 46.4 ss_cold]
    dict set given {two_pairs band 4:1} [band_cell 4:1 1443.7 10 54.2 sf_cold_low 6.3]
    dict set given {two_pairs band 7:2} [band_cell 7:2 2050.5 18 45.8 sf_cold_low 0.1]
    dict get [::amiflatgm::topocheck::judge $given {} {} {} {two_pairs band 7:2} 44] summary
} -result {basic_pair {1 cell: 1 short} two_pairs {3 cells: 1 peaked, 1 picked, 1 not tried}}

# The peak limit of band-sized cells

test topocheck-peak-1 {a band-sized cell over its peak limit is never the least, though it is smaller and clears} -body {
    # 4:1 clears +/-45 mV by far but peaks 6.3 % at ss_cold, over its 5 % limit
    set given [cells two_pairs 2885.5 28 46.4 ss_cold]
    dict set given {two_pairs band 4:1} [band_cell 4:1 1443.7 10 54.2 sf_cold_low 6.3]
    dict set given {two_pairs band 7:2} [band_cell 7:2 2050.5 18 46.1 sf_cold_low 5.0]
    set kept [::amiflatgm::topocheck::judge $given {} {} {} {two_pairs band 7:2} 45]
    set peaked [::amiflatgm::topocheck::judge $given {} {} {} {two_pairs band 4:1} 45]
    list [dict get $kept verdict] [dict get $kept least] [dict get $kept texts {two_pairs band 4:1}] \
        [dict get $peaked verdict] [dict get $peaked reasons]
} -result {pass {two_pairs band 7:2} {peaked, band 54.2 mV at sf_cold_low, Gm peaks 6.3 % over Gm0 at ss_cold} fail {{the pick two_pairs band 4:1 peaks 6.3 % over Gm0 at ss_cold, over its 5 % limit} {the first cell by area that clears +/-45 mV and keeps its peak is two_pairs band 7:2, with 46.1 mV at sf_cold_low}}}

test topocheck-peak-2 {with no cell under its peak limit that clears, only no pick passes} -body {
    set given [dict create {two_pairs band 4:1} [band_cell 4:1 1443.7 10 54.2 sf_cold_low 6.3]]
    list [dict get [::amiflatgm::topocheck::judge $given {} {} {} "" 50] verdict] \
        [dict get [::amiflatgm::topocheck::judge $given {} {} {} {two_pairs band 4:1} 50] verdict]
} -result {pass fail}

# Schemes refused for their bias

set own_study [concat [study_rows basic_pair {26.9 22.6 31.9 23.2 30.6}] \
    [study_rows diode_degeneration {59.4 53.7 55.5 51.5 68.0}] \
    [study_rows single_diffusor {63.8 53.1 71.9 58.0 74.2}]]
set offered [cells basic_pair 1443.7 4 22.6 ss_cold]
set refused [dict create diode_degeneration "tail node at -157 mV at 1.62 V, ss, -20 C" \
    single_diffusor "needs a common-mode control voltage"]

test topocheck-bias-1 {a refusal for bias is shown by a tail node under 4 Ut, and by a collapsed band} -body {
    # 4 Ut is 87.3 mV at -20 C; the single diffusor falls to under half its own band at ss_cold
    set bias [concat [bias_rows diode_degeneration vdd2 {63.8 63.0 60.0 60.0 70.0} {150 87.2 170 150 200}] \
        [bias_rows single_diffusor gate_vdd {32.0 26.5 35.0 28.0 36.0} {270 270 270 270 270}]]
    set line [::amiflatgm::topocheck::judge $offered $refused $own_study $bias basic_pair 15]
    list [dict get $line verdict] [dict get $line texts diode_degeneration] [dict get $line texts single_diffusor]
} -result {pass {refused, tail node at -157 mV at 1.62 V, ss, -20 C; shown at vdd2: tail node under 4 Ut at ss_cold, least 87.2 mV (4 Ut is 87.3 mV) at ss_cold; at its own conditions band 51.50 mV at ff_cold} {refused, needs a common-mode control voltage; shown at gate_vdd: band collapsed to 26.50 mV from 53.10 mV at its own conditions at ss_cold; at its own conditions band 53.10 mV at ss_cold}}

test topocheck-bias-2 {a refusal for bias that the circuit does not show fails the target} -body {
    # A tail node 0.1 mV over 4 Ut and a band just over half of its own
    set bias [concat [bias_rows diode_degeneration vdd2 {63.8 63.0 60.0 60.0 70.0} {150 87.4 170 150 200}] \
        [bias_rows single_diffusor gate_vdd {32.0 26.6 36.0 29.1 37.2} {270 270 270 270 270}]]
    set line [::amiflatgm::topocheck::judge $offered $refused $own_study $bias basic_pair 15]
    list [dict get $line verdict] [dict get $line reasons]
} -result {fail {{diode_degeneration was refused (tail node at -157 mV at 1.62 V, ss, -20 C) but at vdd2 the circuit shows no such refusal} {single_diffusor was refused (needs a common-mode control voltage) but at gate_vdd the circuit shows no such refusal}}}

test topocheck-bias-3 {a refusal for bias is shown by a band that misses the target at the pick's conditions} -body {
    set bias [concat [bias_rows diode_degeneration vdd2 {63.8 63.0 60.0 60.0 70.0} {0.2 0.1 1.0 0.5 2.0}] \
        [bias_rows single_diffusor gate_vdd {32.0 26.6 36.0 29.1 37.2} {270 270 270 270 270}]]
    set line [::amiflatgm::topocheck::judge $offered $refused $own_study $bias "" 30]
    list [dict get $line verdict] [dict get $line texts single_diffusor]
} -result {pass {refused, needs a common-mode control voltage; shown at gate_vdd: band 26.60 mV at ss_cold misses the target; at its own conditions band 53.10 mV at ss_cold}}

test topocheck-bias-4 {a scheme refused for its bias without the runs to hold it fails} -body {
    set rows [concat [study_rows basic_pair {26.9 22.6 31.9 23.2 30.6}] [study_rows two_pairs {54.9 46.4 65.6 46.5 63.7}]]
    dict get [::amiflatgm::topocheck::judge $offered [dict create two_pairs "tail node at 10 mV at 1.62 V, ss, -20 C"] \
        $rows {} basic_pair 15] reasons
} -result {{two_pairs was refused (tail node at 10 mV at 1.62 V, ss, -20 C) and no run holds that refusal}}

# Areas

test topocheck-area-1 {of two schemes that meet and are offered the smaller is picked, in either order} -body {
    set small [dict create meets 1 refusal "" area 1549.5 units 12]
    set large [dict create meets 1 refusal "" area 2885.5 units 28]
    list [::amiflatgm::topology::least [dict create symmetric_diffusors $small two_pairs $large]] \
        [::amiflatgm::topology::least [dict create two_pairs $large symmetric_diffusors $small]]
} -result {symmetric_diffusors symmetric_diffusors}

test topocheck-area-3 {the cells are tried smaller first in either order, and within half a square micron fewer units first} -body {
    set one [cells two_pairs 2885.5 28 46.4 ss_cold symmetric_diffusors 1549.5 12 44.9 sf_cold_low]
    set two [cells symmetric_diffusors 1549.5 12 44.9 sf_cold_low two_pairs 2885.5 28 46.4 ss_cold]
    set near [cells many 1549.6 14 40.0 tt few 1549.2 12 40.0 tt]
    set apart [cells many 1549.2 14 40.0 tt few 1549.8 12 40.0 tt]
    lmap given [list $one $two $near $apart] {::amiflatgm::topocheck::by_area $given}
} -result {{symmetric_diffusors two_pairs} {symmetric_diffusors two_pairs} {few many} {many few}}

test topocheck-area-4 {of two cells of equal area the one with fewer units, then the wider claim, is the least, in either order} -body {
    set flat [cells basic_pair 1443.7 4 22.3 sf_cold_low]
    set band [dict create {two_pairs band 2:1} [band_cell 2:1 1443.9 6 26.0 sf_cold_low 0.1]]
    set wide [dict create {two_pairs band 3:1} [band_cell 3:1 1443.7 6 36.9 sf_cold_low 0.1]]
    set found {}
    foreach given [list [dict merge $flat $band] [dict merge $band $flat] [dict merge $band $wide] [dict merge $wide $band]] {
        set line [::amiflatgm::topocheck::judge $given {} {} {} {two_pairs band 2:1} 20]
        lappend found [dict get $line least] [dict get $line reasons]
    }
    set found
} -result {basic_pair {{the pick is two_pairs band 2:1, but basic_pair is as small with fewer units and clears +/-20 mV with 22.3 mV at sf_cold_low}} basic_pair {{the pick is two_pairs band 2:1, but basic_pair is as small with fewer units and clears +/-20 mV with 22.3 mV at sf_cold_low}} {two_pairs band 3:1} {{the pick is two_pairs band 2:1, but two_pairs band 3:1 is as small with a wider model claim and clears +/-20 mV with 36.9 mV at sf_cold_low}} {two_pairs band 3:1} {{the pick is two_pairs band 2:1, but two_pairs band 3:1 is as small with a wider model claim and clears +/-20 mV with 36.9 mV at sf_cold_low}}}

test topocheck-area-2 {only the committed cell's area names its layout} -body {
    list [::amiflatgm::topocheck::area_text symmetric_diffusors 1549.5] \
        [::amiflatgm::topocheck::area_text {symmetric_diffusors band 4:2} 1549.5] \
        [::amiflatgm::topocheck::area_text three_pairs 7020.6] [::amiflatgm::topocheck::area_text "" ""]
} -result {{1549.5 (layout 1555.5)} 1549.5 7020.6 -}

# Tables

test topocheck-table-1 {a study table that is missing, garbled or short of a corner fails} -body {
    set lines [split [string trimright [::tcltest::viewFile [file join doc schemes.tsv]] \n] \n]
    set garbled [file join $run_folder garbled.tsv]
    spit $garbled [join [lreplace $lines 2 2 [join [lreplace [split [lindex $lines 2] \t] 2 2 wide] \t]] \n]\n
    set rows [::amiflatgm::study::read_table [file join doc schemes.tsv]]
    set short [lrange $rows 1 end]
    list [catch {::amiflatgm::study::read_table [file join $run_folder absent.tsv]} one] [string match {*is missing} $one] \
        [catch {::amiflatgm::study::read_table $garbled} two] [string match {garbled study table *} $two] \
        [catch {::amiflatgm::topocheck::by_corner $short basic_pair} three] $three
} -result {1 1 1 1 1 {the table has no row of basic_pair at tt}}

test topocheck-table-2 {a runs table that is missing, garbled, empty or gives a corner twice fails} -body {
    set header "# generated by amiflatgm topology-check, do not edit\n[join $::amiflatgm::topocheck::bias_columns \t]\n"
    set good "diode_degeneration\tflat\t\tvdd2\ttt\t20.0\t60.00\t0\t150.00\t\n"
    spit [file join $run_folder empty.tsv] $header
    spit [file join $run_folder bad.tsv] "$header[string map {150.00 low} $good]"
    spit [file join $run_folder twice.tsv] "$header$good$good"
    set rows [::amiflatgm::topocheck::read_bias_table [file join $run_folder twice.tsv]]
    list [catch {::amiflatgm::topocheck::read_bias_table [file join $run_folder absent.tsv]} one] [string match {*is missing} $one] \
        [catch {::amiflatgm::topocheck::read_bias_table [file join $run_folder empty.tsv]} two] [string match {*holds no row} $two] \
        [catch {::amiflatgm::topocheck::read_bias_table [file join $run_folder bad.tsv]} three] [string match {garbled topology runs table *tail_node_mv "low"} $three] \
        [catch {::amiflatgm::topocheck::by_corner $rows diode_degeneration vdd2} four] $four
} -result {1 1 1 1 1 1 1 {the table gives diode_degeneration (vdd2) at tt twice}}

test topocheck-table-3 {a run that prints a tail node twice or not at all fails} -body {
    set cell [::amiflatgm::study::cell diode_degeneration]
    set messages {}
    foreach {name text} {none "" twice "tail_node_tail = 0.1\ntail_node_tail = 0.2\n"} {
        set dir [file join $run_folder run_$name]
        spit [file join $dir run.log] "gm0_ns = 180.0\nflat_mv = 50\nlower_mv = 50\nupper_mv = 51\nopen_lower = 0\nopen_upper = 0\npeak_pct = 0.1\n$text"
        spit [file join $dir curve.txt] " v-sweep gm i(vout) tails\n-0.001 1e-7 -1e-10 2e-8\n0 1e-7 0 2e-8\n0.001 1e-7 1e-10 2e-8\n"
        catch {::amiflatgm::topocheck::read_run $dir $cell} message
        lappend messages [regsub {^\S+/} $message {}]
    }
    set messages
} -result {{run.log gives tail_node_tail 0 times or garbled, not once} {run.log gives tail_node_tail 2 times or garbled, not once}}

test topocheck-table-4 {a check table that is missing, of the flat sizing's columns or garbled fails, and a written one reads back} -body {
    set given [cells basic_pair 1443.7 4 22.3 sf_cold_low]
    dict set given {two_pairs band 4:1} [band_cell 4:1 1443.7 10 54.2 sf_cold_low 6.3]
    set lines [lmap target {20 50} pick {basic_pair {two_pairs band 4:1}} {
        dict merge [::amiflatgm::topocheck::judge $given {} {} {} $pick $target] [dict create variant plain target $target]
    }]
    set text [::amiflatgm::topocheck::format_table $lines "amiflatgm topology-check"]
    spit [file join $run_folder good.tsv] $text
    spit [file join $run_folder garbled.tsv] [string map {54.2 wide} $text]
    set rows [::amiflatgm::topocheck::read_table [file join $run_folder good.tsv]]
    list [lmap row $rows {list [dict get $row pick] [dict get $row sizing] [dict get $row ratio] [dict get $row peak_pct] [dict get $row verdict]}] \
        [catch {::amiflatgm::topocheck::read_table [file join $run_folder absent.tsv]} one] [string match {*is missing} $one] \
        [catch {::amiflatgm::topocheck::read_table [file join $cases flat_only.tsv]} two] [string match {*has the wrong columns} $two] \
        [catch {::amiflatgm::topocheck::read_table [file join $run_folder garbled.tsv]} three] [string match {garbled topology check table *band_mv "wide"} $three]
} -result {{{basic_pair flat {} {} pass} {{two_pairs band 4:1} band 4:1 6.30 fail}} 1 1 1 1 1 1}

test topocheck-table-5 {a band-sized cell without its measured bands, or a cell without its area, fails the judgement} -body {
    set given [dict create {two_pairs band 4:1} [dict remove [band_cell 4:1 1443.7 10 54.2 sf_cold_low 0.1] bands]]
    set flat [dict create basic_pair [dict remove [dict get [cells basic_pair 1443.7 4 22.3 sf_cold_low] basic_pair] area]]
    list [catch {::amiflatgm::topocheck::judge $given {} {} {} "" 20} one] $one \
        [catch {::amiflatgm::topocheck::judge $flat {} {} {} basic_pair 20} two] $two
} -result {1 {the measured cell two_pairs band 4:1 holds no bands} 1 {the measured cell basic_pair holds no area}}

test topocheck-runs-1 {the runs name the sizing and ratio of each committed scheme cell} -body {
    lmap scheme {diode_degeneration single_diffusor symmetric_diffusors_band two_pairs} {
        set parameters [dict get [::amiflatgm::study::cell $scheme] parameters]
        list [::amiflatgm::study::sizing $parameters] [::amiflatgm::study::drawn_ratio $scheme [dict get $parameters scheme] $parameters]
    }
} -result {{flat none} {flat 2:8} {band 2:6} {flat 11:3}}

# Decks

test topocheck-body-1 {the runs move the common mode or the diffusor's gate, and print every tail node} -body {
    set text [::amiflatgm::verify::bench_body [file join benches ratio_sweep dcspan.spice]]
    set found {}
    foreach {scheme condition} {diode_degeneration vdd2 single_diffusor gate_vdd single_diffusor gate_m25} {
        set lines [split [::amiflatgm::topocheck::body $text $scheme [::amiflatgm::study::cell $scheme] $condition] \n]
        lappend found [lsearch -all -inline -regexp $lines {^(Vcm |Vgate |xdut |echo "tail_node)}]
    }
    set found
} -result {{{xdut vdd_cell GND inp inn out nbias diode_degeneration} {Vcm cm GND {vdd/2}} {echo "tail_node_tail = $&tail_tail_v"}} {{xdut vdd_cell GND inp inn out nbias vdd single_diffusor} {Vcm cm GND {vdd/2}} {echo "tail_node_s1 = $&tail_s1_v"} {echo "tail_node_s2 = $&tail_s2_v"}} {{xdut vdd_cell GND inp inn out nbias gate single_diffusor} {Vcm cm GND {vdd/2}} {Vgate gate cm -0.025} {echo "tail_node_s1 = $&tail_s1_v"} {echo "tail_node_s2 = $&tail_s2_v"}}}

# By hand: with its gate 25 mV over the common mode the diffusor conducts
# exp(kappa 0.025 / Ut) times as strongly, so the tool's band at ss_cold is
# the centred band of the single diffusor at m rho / sigma times that.
test topocheck-tool-1 {the tool's band with the gate moved is the supply-aware band at the raised ratio, by hand} -body {
    set points [::amiflatgm::point::read_table [file join benches fit point.tsv]]
    set parameters [dict get [::amiflatgm::study::cell single_diffusor] parameters]
    set tool [::amiflatgm::topocheck::tool_band single_diffusor gate_p25 ss_cold $parameters $points]
    # ss, -20 C, 1.62 V: kappa 0.64835, Ut 21.815 mV, sigma 0.79627, rho 0.88102, centre 1.1665 mV
    set m [expr {[dict get $parameters ratio] * 0.88102 / 0.79627 * exp(0.64835 * 0.025 / 0.021815)}]
    set electrical [::amiflatgm::range::electrical ut 0.021815 kappa 0.64835]
    set hand [expr {1e3 * [dict get [::amiflatgm::range::centred_band single_diffusor $electrical \
        [dict create kappa 0.64835 m $m] 0.1 1.1665e-3] half]}]
    puts [format "  tool %.3f mV, hand %.3f mV" $tool $hand]
    list [expr {abs($tool - $hand) < 1e-6}] [::amiflatgm::topocheck::tool_band single_diffusor gate_vdd ss_cold $parameters $points]
} -result {1 {}}

# The committed report against the pending list

test topocheck-pending-1 {every target that fails in the committed check stands in signoff/pending, and no other} -body {
    set lines [::amiflatgm::topocheck::read_table [file join doc topology.tsv]]
    set failing [lsort -unique [lmap line $lines {expr {[dict get $line verdict] eq "pass" ? [continue] : [dict get $line target_mv]}}]]
    set rows [lsort -unique [::amiflatgm::topocheck::pending_rows [file join signoff pending]]]
    list [llength $lines] [expr {$failing eq $rows}]
} -result {362 1}

file delete -force $run_folder
cleanupTests
