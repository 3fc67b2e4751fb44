# Characterisation and release commands

namespace eval ::amiflatgm::characterise {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Usage of each command, in the order printed after the sizing tool's own
::amiflatgm::cli::register ratio-sweep ::amiflatgm::characterise::ratio_sweep {ratio-sweep ?--jobs N? ?--folder DIR? ?--out FILE?
      sizes the cell as size does at its defaults, writes its netlist at each
      diffusor to input ratio of the sweep with the unit, tails and load kept,
      runs benches/ratio_sweep/dcspan.spice on each at the five corners of
      the specification, at most N at once (default 1), each in its own
      folder under DIR (default build/ratio_sweep), and writes the report to
      FILE (default doc/ratio_sweep.md) with its table (.tsv) and gnuplot
      plot (.png) beside it. It needs ngspice, gnuplot and git.}
::amiflatgm::cli::register crossings ::amiflatgm::characterise::crossings {crossings ?--jobs N? ?--folder DIR? ?--out FILE?
      runs every bench of both blocks at every corner of their crossing
      configurations (signoff/crossings/NAME.toml) on the extracted
      netlists, one signoff sim a run, at most N at once (default 1), each
      in its own folder under DIR (default build/crossings), and writes the
      report to FILE (default doc/crossings.md) with a gnuplot plot (.png)
      of the cell's Gm0 and range against the tool's prediction. It needs
      the layouts of make layout, signoff, ngspice, gnuplot and git, and it
      exits 1 when a run fails or a miss at a crossing is not in
      signoff/pending.}
::amiflatgm::cli::register schemes-study ::amiflatgm::characterise::schemes_study {schemes-study ?--jobs N? ?--folder DIR? ?--out FILE?
      runs each scheme cell of cells/schemes, the six flat ones and the band
      cell NAME_band of each scheme with a free ratio, on its schematic at the
      five corners of the specification with benches/ratio_sweep/dcspan.spice
      over +/-250 mV in 0.1 mV steps, and its follower over 40 fixed-seed
      mismatch samples at tt (signoff sim signoff/schemes.toml), at most N at
      once (default 1), each in its own folder under DIR (default
      build/schemes-study), and writes the report to FILE (default
      doc/schemes.md) with its table (.tsv) and a plot of G/G0 at tt (.png).
      It needs ngspice, signoff, gnuplot and git.}
::amiflatgm::cli::register topology-check ::amiflatgm::characterise::topology_check {topology-check ?--jobs N? ?--folder DIR? ?--out FILE?
      sizes every candidate that amiflatgm topology offers, the flat cell and
      the band-sized cells of each scheme, without --vcm and with --vcm 0.9,
      and measures each distinct cell once with
      benches/ratio_sweep/dcspan.spice at the fifteen corners of the
      specification and the crossings, in DIR/cells (DIR defaults to
      build/topology-check). It runs diode degeneration at vdd/2 and the
      single diffusor with its gate on vdd and 25 and 50 mV either side of
      the input common mode at the five corners of the specification, at
      most N runs at once (default 1). It then takes the tool's verified
      pick at every one-sided target from 10 to 100 mV in 0.5 mV steps from
      those cells, holds it against the first cell in the order of area
      whose band clears the target with the guard and, for a band-sized
      cell, whose Gm peak keeps its limit, and holds each refusal for bias
      against the runs. It writes the report to FILE (default
      doc/topology.md) with its tables (.tsv, _cells.tsv and _runs.tsv). It
      exits 1 when a run fails or a target that fails is not in
      signoff/pending as amiflatgm:topology:TARGET.}
::amiflatgm::cli::register stretch ::amiflatgm::characterise::stretch {stretch ?--config FILE? ?--run DIR? ?--pending FILE?
      judges the bounded stretch rows of a block's last sign-off run (DIR,
      default build/signoff/gmc_lowpass) at every corner of its configuration
      (FILE, default signoff/gmc_lowpass.toml) against the block's own rows
      of the pending list (default signoff/pending), amiflatgm:filter:ROW:CORNER
      for the filter. It exits 1 when a miss is not listed, a listed row meets
      its window or does not give the run's figure, a row names no stretch
      row and corner, or a figure is missing or comes from before extraction.}
::amiflatgm::cli::register release ::amiflatgm::characterise::release {release ?--root DIR? ?--out DIR? ?--stage tree|all?
      cuts a release of both blocks from the project at DIR (default this
      one) into OUT (default build/release under DIR): the folder
      amiflatgm-VERSION, VERSION being git describe --always, with each
      block's GDS, LEF, schematic and extracted netlists, symbol, schematic,
      parameter file and datasheet and a manifest of their SHA-256 sums,
      and its tarball. It reads each block's last sign-off run, which must
      be a SIGNOFF PASS of signoff run --release, and refuses on a tree with
      uncommitted changes, a missing view or any row of signoff/pending. A
      stretch or crossing row may stand only when its row of the
      specification carries an out_of_reach list whose records are all
      committed and the row gives the last run's figure. --stage tree looks
      at the tree alone. It exits 1 and names every reason when it refuses.}

# Jobs, run folder and report of a command that runs benches and reports them
proc ::amiflatgm::characterise::report_options {arguments name} {
    set given [::amiflatgm::cli::options $arguments {jobs folder out}]
    set jobs 1
    set folder [file join build $name]
    set out [file join doc $name.md]
    dict with given {}
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "--jobs must be a whole number of at least 1, got \"$jobs\""
    }
    return [list $jobs $folder $out]
}

# Write a report's files, given as path and text, and draw its plot with gnuplot
proc ::amiflatgm::characterise::write_outputs {label files script png} {
    foreach {path text} $files {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        puts "$label: wrote $path"
    }
    file delete $png
    exec gnuplot $script >@ stdout 2>@ stderr
    if {![file isfile $png] || [file size $png] == 0} {
        return -code error "gnuplot wrote no $png"
    }
    puts "$label: wrote $png"
}

# Sweep the diffusor ratio at every corner and report it against the tool
proc ::amiflatgm::characterise::ratio_sweep {arguments} {
    variable root
    lassign [report_options $arguments ratio_sweep] jobs folder out
    set kit [::amiflatgm::cli::kit {}]
    set base [file rootname $out]
    set table $base.tsv
    set png $base.png

    # Check the tools and name the commit before the first run
    foreach tool {ngspice gnuplot} {
        if {[auto_execok $tool] eq ""} {
            return -code error "$tool is not installed"
        }
    }
    set facts [::amiflatgm::sweep::provenance $root [list $out $table $png]]
    set command "amiflatgm ratio-sweep"

    # Size the committed cell, run every ratio and read the runs back
    set sizing [::amiflatgm::size::cell [::amiflatgm::cli::size_options {}]]
    set fits [::amiflatgm::fit::read_table [dict get $sizing fits]]
    set started [clock milliseconds]
    set runs [::amiflatgm::sweep::run $sizing $folder $kit $jobs]
    set seconds [expr {([clock milliseconds] - $started) / 1e3}]
    set rows [::amiflatgm::sweep::score [::amiflatgm::sweep::read_folder $folder] $fits]
    set summary [::amiflatgm::sweep::summary $rows]

    # Write the report, the table and the plot
    dict set facts command $command
    dict set facts runs $runs
    dict set facts jobs $jobs
    dict set facts seconds $seconds
    dict set facts table [file tail $table]
    dict set facts plot [file tail $png]
    file mkdir [file dirname $out]
    set data [file join $folder ratio_sweep.dat]
    set script [file join $folder ratio_sweep.gp]
    write_outputs ratio-sweep [list \
        $out [::amiflatgm::sweep::format_report $rows $summary $facts] \
        $table [::amiflatgm::sweep::format_table $rows $command] \
        $data [::amiflatgm::sweep::format_data $rows $command] \
        $script [::amiflatgm::sweep::format_script $rows $data $png $command]] $script $png

    # Print the summary
    set window [join $::amiflatgm::sweep::window " to "]
    dict for {corner row} [dict get $summary corners] {
        if {$row eq ""} {
            puts "ratio-sweep: $corner: no line scored for m = $window"
        } else {
            puts [format "ratio-sweep: %s: worst range error %+.1f %% for m = %s, at %s" $corner \
                [dict get $row range_error_pct] $window [::amiflatgm::sweep::where $row]]
        }
    }
    foreach {name key label} {range range_error_pct "closed-form range" gm0 gm0_error_pct "closed-form Gm0"
            corrected_range corrected_error_pct "corrected range" corrected_gm0 corrected_gm0_error_pct "corrected Gm0"} {
        set row [dict get $summary $name]
        if {$row ne ""} {
            puts [format "ratio-sweep: worst %s error %+.1f %%, at %s" $label [dict get $row $key] \
                [::amiflatgm::sweep::where $row]]
        }
    }
    puts [format "ratio-sweep: %d runs with %d jobs in %.1f s" $runs $jobs $seconds]
}

# Run every bench of both blocks at the corner crossings and report them
proc ::amiflatgm::characterise::crossings {arguments} {
    variable root
    lassign [report_options $arguments crossings] jobs folder out
    set png [file rootname $out].png

    # Check the tools and the layouts, and name the commit before the first run
    foreach tool {signoff ngspice gnuplot} {
        if {[auto_execok $tool] eq ""} {
            return -code error "$tool is not installed"
        }
    }
    foreach block [dict keys $::amiflatgm::crossings::blocks] {
        set gds [file join $root build gds $block.gds]
        if {![file isfile $gds]} {
            return -code error "$gds is missing, so run make layout first"
        }
    }
    set facts [::amiflatgm::sweep::provenance $root [list $out $png]]
    set command "amiflatgm crossings"

    # Run every bench and read the runs back
    set started [clock milliseconds]
    set runs [::amiflatgm::crossings::run $folder $jobs]
    set seconds [expr {([clock milliseconds] - $started) / 1e3}]
    set results [dict create]
    dict for {block path} $::amiflatgm::crossings::blocks {
        set config [::amiflatgm::crossings::read_config $path]
        dict set results $block [list $config [::amiflatgm::crossings::read_block $folder $block $config]]
    }
    set parameters [::amiflatgm::views::read_parameters [file join $root $::amiflatgm::crossings::parameters]]
    set points [::amiflatgm::point::read_table [file join $root benches fit point.tsv]]
    set fits [::amiflatgm::fit::read_table [file join $root benches fit fits.tsv]]
    set cell $::amiflatgm::crossings::cell
    set cell_config [lindex [dict get $results $cell] 0]
    set range_row [::amiflatgm::crossings::find [dict get $cell_config specs] linear_range]
    set predictions [::amiflatgm::crossings::predict [lindex [dict get $results $cell] 1] $parameters $points $fits]
    set pending [::amiflatgm::crossings::pending_keys [file join $root $::amiflatgm::crossings::pending]]

    # Write the report and the plot
    dict set facts command $command
    dict set facts runs $runs
    dict set facts jobs $jobs
    dict set facts seconds $seconds
    dict set facts pending $pending
    dict set facts plot [file tail $png]
    file mkdir [file dirname $out]
    set data [file join $folder crossings.dat]
    set script [file join $folder crossings.gp]
    write_outputs crossings [list \
        $out [::amiflatgm::crossings::format_report $results $predictions $facts] \
        $data [::amiflatgm::crossings::format_data $predictions $command] \
        $script [::amiflatgm::crossings::format_script $predictions $data $png $command [dict get $range_row min]]] \
        $script $png

    # Print the misses and the worst errors
    set unlisted {}
    dict for {block result} $results {
        foreach miss [::amiflatgm::crossings::misses [lindex $result 1]] {
            lassign $miss record name entry
            set key [::amiflatgm::crossings::pending_key $block [dict get $record corner]]
            set listed [expr {$key in $pending}]
            puts [format "crossings: %s missed %s at %s, %s (margin %s)%s" $block $name [dict get $record corner] \
                [::amiflatgm::crossings::figure [dict get $entry value]] [::amiflatgm::crossings::figure [dict get $entry margin]] \
                [expr {$listed ? ", listed as $key" : ", not listed in signoff/pending"}]]
            if {!$listed} {
                lappend unlisted "$block $name at [dict get $record corner]"
            }
        }
    }
    foreach {key label} {gm0_error_pct Gm0 range_error_pct range} {
        set row [::amiflatgm::crossings::worst_error $predictions $key]
        if {$row ne ""} {
            puts [format "crossings: worst %s error of the tool %+.2f %%, at %s" $label [dict get $row $key] [dict get $row corner]]
        }
    }
    puts [format "crossings: %d runs with %d jobs in %.1f s" $runs $jobs $seconds]
    if {[llength $unlisted]} {
        return -code error "[llength $unlisted] misses are not in signoff/pending: [join $unlisted {; }]"
    }
}

# Measure every scheme cell and report it against the paper and the tool
proc ::amiflatgm::characterise::schemes_study {arguments} {
    variable root
    lassign [report_options $arguments schemes-study] jobs folder out
    set folder [file normalize $folder]
    set png [file rootname $out].png
    set table [file rootname $out].tsv
    if {[auto_execok gnuplot] eq ""} {
        return -code error "gnuplot is not installed"
    }
    set facts [::amiflatgm::sweep::provenance $root [list $out $png $table]]
    set command "amiflatgm schemes-study"

    # Read every cell first, so that a garbled parameter file stops before any run
    set cells [dict create]
    set parameters [dict create]
    foreach name [::amiflatgm::study::cells] {
        set cell [::amiflatgm::study::cell $name]
        dict set cells $name $cell
        dict set parameters $name [dict get $cell parameters]
    }

    # Run every cell and read the runs back
    set started [clock milliseconds]
    set runs [::amiflatgm::study::run $folder [::amiflatgm::cli::kit {}] $jobs]
    set seconds [expr {([clock milliseconds] - $started) / 1e3}]
    lassign [::amiflatgm::study::read_folder $folder] measured offsets
    set fits [::amiflatgm::fit::read_table [file join $root benches fit fits.tsv]]
    set points [::amiflatgm::point::read_table [file join $root benches fit point.tsv]]
    set records [::amiflatgm::study::score $measured $offsets $fits $points $parameters]

    # Write the report, its table and the plot
    dict set facts command $command
    dict set facts runs $runs
    dict set facts jobs $jobs
    dict set facts seconds $seconds
    dict set facts plot [file tail $png]
    dict set facts table [file tail $table]
    dict set facts cells $cells
    file mkdir [file dirname $out]
    set data [file join $folder schemes.dat]
    set script [file join $folder schemes.gp]
    write_outputs schemes-study [list \
        $out [::amiflatgm::study::format_report $records $facts] \
        $table [::amiflatgm::study::format_table $records $command [dict get $facts commit]] \
        $data [::amiflatgm::study::format_data $folder $command] \
        $script [::amiflatgm::study::format_script $data $png $command [dict get $facts commit]]] \
        $script $png
    foreach name [::amiflatgm::study::cells] {
        set record [::amiflatgm::study::worst $records $name]
        puts [format "schemes-study: %s worst at %s, band %.2f mV, LR(0.99) %.2f mV, efficiency %.1f %%, Gm0 %.1f nS, offset %.3f mV" \
            $name [dict get $record corner] [dict get $record measured band_mv] [dict get $record measured lr_0.99] \
            [dict get $record measured efficiency_pct] [dict get $record measured gm0_ns] \
            [dict get [::amiflatgm::study::offset_of $records $name] sigma_mv]]
    }
}

# Hold the topology command's verified picks against the cells on transistors
proc ::amiflatgm::characterise::topology_check {arguments} {
    variable root
    lassign [report_options $arguments topology-check] jobs folder out
    set folder [file normalize $folder]
    set base [file rootname $out]
    set table $base.tsv
    set runs_table ${base}_runs.tsv
    set cells_table ${base}_cells.tsv
    set facts [::amiflatgm::sweep::provenance $root [list $out $table $runs_table $cells_table]]
    set command "amiflatgm topology-check"
    set kit [::amiflatgm::cli::kit {}]

    # The study's table comes first, so that a missing or garbled one stops before any run
    set study_path [file join $root doc schemes.tsv]
    set study [::amiflatgm::study::read_table $study_path]
    set first [::amiflatgm::topocheck::first_line $study_path]
    if {![regexp {on commit (\S+),} $first -> study_commit]} {
        return -code error "the study table $study_path does not name the commit that made it"
    }
    set points [::amiflatgm::point::read_table [file join $root benches fit point.tsv]]

    # Measure every offered cell once, then run the refused schemes at the pick's conditions
    set started [clock milliseconds]
    set options [dict create mmgr 0.9 ib 20e-9 vdd_low 1.62 units 16 \
        fits [file join $root benches fit fits.tsv] cell [file join $root cells symdiff_ota symdiff_ota.params]]
    set cache [file join $folder cells]
    set measured [::amiflatgm::topocheck::measure $options {} $points $cache $kit $jobs]
    set bias [::amiflatgm::topocheck::run [file join $folder bias] $kit $jobs $points]
    set seconds [expr {([clock milliseconds] - $started) / 1e3}]

    # Take the pick at every target from the cache, its progress in a log
    set log [file join $folder picks.log]
    set channel [open $log w]
    try {
        set lines [::amiflatgm::topocheck::check $measured $study $bias $cache $kit $channel]
    } finally {
        close $channel
    }
    puts "topology-check: the picks at [llength $lines] targets are logged in $log"

    # Count the distinct cells by their cache folder, those run here and those taken from an earlier run's cache
    set cell_runs 0
    set earlier 0
    set seen [dict create]
    dict for {variant entry} $measured {
        dict for {name cell} [dict get $entry cells] {
            set key [dict get $cell folder]
            if {[dict exists $seen $key]} {
                continue
            }
            dict set seen $key 1
            if {[dict get $cell cached]} {
                incr earlier
            } else {
                incr cell_runs [dict size $::amiflatgm::verify::corners]
            }
        }
    }
    dict set facts command $command
    dict set facts runs [llength $bias]
    dict set facts cells [dict size $seen]
    dict set facts cell_runs $cell_runs
    dict set facts earlier_cells $earlier
    dict set facts jobs $jobs
    dict set facts seconds $seconds
    dict set facts table [file tail $table]
    dict set facts bias_table [file tail $runs_table]
    dict set facts cells_table [file tail $cells_table]
    dict set facts study_commit "the run on commit $study_commit"
    file mkdir [file dirname $out]
    foreach {path text} [list $runs_table [::amiflatgm::topocheck::format_bias_table $bias $command [dict get $facts commit]] \
            $cells_table [::amiflatgm::topocheck::format_cells $measured $command [dict get $facts commit]] \
            $table [::amiflatgm::topocheck::format_table $lines $command [dict get $facts commit]] \
            $out [::amiflatgm::topocheck::format_report $lines $measured $bias $facts]] {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        puts "topology-check: wrote $path"
    }

    # Print each run of equal picks, and hold every failing target against the pending list
    set rows [::amiflatgm::topocheck::pending_rows [file join $root signoff pending]]
    foreach span [::amiflatgm::topocheck::spans $lines] {
        lassign $span low high line
        set worst [dict get $line worst]
        set peak [dict get $line peak]
        puts [format "topology-check: +/-%s to %s mV %s: %s, %s%s%s" $low $high \
            [::amiflatgm::topocheck::variant_text [dict get $line variant]] \
            [expr {[dict get $line pick] eq "" ? "no pick" : "[dict get $line pick] ([dict get $line sizing] sizing)"}] \
            [expr {$worst eq "" ? "" : [format "band %.1f mV at %s, " [dict get $worst band_mv] [dict get $worst corner]]}] \
            [expr {$peak eq "" ? "" : [format "peak %.2f %% at %s, " [dict get $peak peak_pct] [dict get $peak corner]]}] \
            [expr {[dict get $line verdict] eq "pass" ? "pass" : "fail: [join [dict get $line reasons] {; }]"}]]
    }
    set unlisted {}
    set failing {}
    foreach line $lines {
        set target [dict get $line target]
        if {[dict get $line verdict] ne "pass"} {
            lappend failing $target
            if {$target ni $rows} {
                lappend unlisted $target
            }
        }
    }
    foreach target [lsort -unique -real $failing] {
        puts "topology-check: +/-$target mV fails[expr {$target in $rows ? ", listed as amiflatgm:topology:$target" : ", not listed"}]"
    }
    if {[llength $unlisted]} {
        return -code error "failing targets not in signoff/pending: [join [lsort -unique -real $unlisted] {, }]"
    }
}

# Judge the stretch rows of a block's last sign-off run against its own pending rows
proc ::amiflatgm::characterise::stretch {arguments} {
    variable root
    set config signoff/gmc_lowpass.toml
    set run [file join build signoff gmc_lowpass]
    set pending [file join signoff pending]
    set given [::amiflatgm::cli::options $arguments {config run pending}]
    dict with given {}
    set values_path [file join $run spec values.csv]
    foreach name {config run pending values_path} {
        if {[file pathtype [set $name]] eq "relative"} {
            set $name [file join $root [set $name]]
        }
    }

    set outcome [::amiflatgm::stretch::check [::amiflatgm::crossings::read_config $config] \
        [::amiflatgm::stretch::read_values $values_path] [::amiflatgm::crossings::read_pending $pending]]
    foreach line [dict get $outcome lines] {
        puts "stretch: $line"
    }
    set problems [dict get $outcome problems]
    if {[llength $problems]} {
        return -code error "[llength $problems] stretch rows disagree with the pending list:\n[join $problems \n]"
    }
    puts "stretch: [dict get $outcome misses] misses, each listed in the pending list with its figure"
}

# Cut a release, or name everything that stops one
proc ::amiflatgm::characterise::release {arguments} {
    variable root
    set project $root
    set stage all
    set given [::amiflatgm::cli::options $arguments {root out stage}]
    if {[dict exists $given root]} {
        set project [file normalize [dict get $given root]]
    }
    if {[dict exists $given stage]} {
        set stage [dict get $given stage]
    }
    if {$stage ni {tree all}} {
        return -code error "unknown stage \"$stage\", expected tree or all"
    }
    set out [file join $project build release]
    if {[dict exists $given out]} {
        set out [file normalize [dict get $given out]]
    }

    set outcome [::amiflatgm::release::judge $project $stage]
    foreach line [dict get $outcome lines] {
        puts "release: $line"
    }
    set problems [dict get $outcome problems]
    if {[llength $problems]} {
        foreach problem $problems {
            puts "release: refused, $problem"
        }
        set count [llength $problems]
        return -code error "release refused, [expr {$count == 1 ? "1 reason" : "$count reasons"}] given above"
    }
    if {$stage eq "tree"} {
        return
    }
    set written [::amiflatgm::release::write $project $out [dict get $outcome files]]
    puts "release: wrote [dict get $written folder] with [expr {[llength [dict get $outcome files]] / 3}] views and its manifest"
    puts "release: wrote [dict get $written tarball], SHA-256 [dict get $written sha256]"
}
