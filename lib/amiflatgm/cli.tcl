# Command line

namespace eval ::amiflatgm::cli {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Usage of each command, in the order printed
    variable entries [dict create]
    dict set entries schemes {schemes ?--ut V? ?--kappa K? ?--mmgr M? ?--scheme NAME? ?--target MV?
      ?--ratio M? ?--band PCT? ?--format table|tsv?
      flat ratio, linear range and efficiency of each linearisation scheme.
      Ut is in volts (default 0.0257), kappa defaults to 0.7 and MMGR to 0.99.
      --target is a one-sided range in mV (40 means +/-40 mV), held against
      half the linear range. --format tsv prints a tab-separated header line
      (scheme, m, r, lr_mv, efficiency_pct, and meets with --target) and one
      line a scheme, for scripts. --ratio draws one scheme (--scheme) at that
      ratio instead of its flat one. --band adds the one-sided input up to
      which Gm stays within PCT percent of its zero-input value, and the
      edge of the band that ends it (upper where Gm peaks past the band).}
    dict set entries fit {fit ?--jobs N? ?--out FILE? ?--folder DIR? ?--kit NAME?
      ?--device NAME? ?--process NAME? ?--temp C?
      runs the benches of benches/fit at every process and temperature, at
      most N at once (default 1), each in its own folder under DIR (default
      build/fit), fits kappa and I0 over the weak-inversion window and writes
      the table to FILE (default build/fit/fits.tsv). The kit defaults to
      $PDK, else sky130A.}
    dict set entries early {early ?--out FILE? ?--folder DIR? ?--kit NAME?
      runs benches/fit/early.spice at tt and 27 C in DIR (default build/early)
      and writes the output conductance and Early voltage of each unit device
      at each length to FILE (default build/fit/early.tsv).}
    dict set entries point {point ?--out FILE? ?--folder DIR? ?--kit NAME?
      runs benches/fit/nfet_point.spice at every process and temperature in
      DIR (default build/point): the nfet fit device with its gate and drain
      at 0.9 V and its source raised until it carries the unit's current
      density in the cell. It writes the gate coefficient kappa, the source
      coefficient sigma and the channel conductance at VDS = 0 over the
      saturated current, rho, in units of 1/Ut, to FILE (default
      build/fit/point.tsv).}
    dict set entries size {size ?--target MV? ?--mmgr M? ?--ib A? ?--vdd-low V? ?--vdd-high V?
      ?--gain DB? ?--offset MV? ?--units N? ?--fits FILE? ?--early FILE?
      ?--kit NAME? ?--jobs N? ?--folder DIR? ?--model-only? ?--sizing flat|band?
      ?--scheme NAME ?--cell FILE? ?--bench FILE?? ?--out DIR?
      sizes the symmetric-diffusor cell symdiff_ota. The target is one-sided
      (40 means +/-40 mV, the default) and is held against the corrected
      model's band range at MMGR (default 0.9), least over the kit's
      operating points. Ib defaults to 20e-9 A and the supply to 1.62 to
      1.98 V. The unit and load are the least area that keeps the gain
      estimate 3 dB over --gain (default 40 dB) and the offset estimate
      under half of --offset (the specification's sigma, default 5 mV).
      --units (default 16) bounds the units of the ratio p:q. The fits
      default to benches/fit/fits.tsv and the output conductances to
      benches/fit/early.tsv. The cell is then verified on transistors with
      benches/ratio_sweep/dcspan.spice at the five corners of the
      specification and the ten crossings, at most N runs at once (default
      1), cached under DIR (default build/verify), and its least band must
      clear the target by 2 %. --model-only skips the verification and
      marks every line as an unverified estimate. With --out the symbol,
      schematic, netlist and parameter file are written to DIR.
      With --scheme it sizes instead a cell of that scheme, named after it,
      at its flat ratio in whole units, from the unit, tails and load of the
      committed cell (--cell, default cells/symdiff_ota/symdiff_ota.params),
      and takes no --target and no verification. It names the input common
      mode that keeps the tails 4 Ut above vss, says which rule of
      inversion, gain, offset and saturation it cannot keep and by how
      much, and with --bench writes the cell's bias bench to FILE.
      --sizing band (the default is flat) takes any whole-unit ratio within
      --units instead of the flat one, for the cell or for a --scheme with a
      free ratio (named NAME_band), so long as the model's Gm peaks at most
      5 % over Gm0 at every corner. With --target it verifies them in order
      of area and takes the first whose least band clears the target by 2 %
      and whose measured peak keeps the 5 %; without one it takes the ratio
      of greatest model band and verifies it, passing to the next of at
      most three whose measured peak breaks the 5 %.}
    dict set entries filter {filter ?--cell FILE? ?--cutoff HZ? ?--q Q? ?--max-units N? ?--kit NAME? ?--out DIR?
      sizes the second-order gm-C low-pass gmc_lowpass from the cell's parameter
      file (default cells/symdiff_ota/symdiff_ota.params): C1 and C2 for the
      cutoff (default 1000 Hz) and Q (default 0.707) at the cell's predicted
      Gm0 at tt and 27 C, each realised as whole square units of
      sky130_fd_pr__cap_mim_m3_1 of at most 30 um, at most N units in all
      (default 64). It prints the realised f0 and Q and the cutoff predicted
      at every corner of the filter's specification with a bias that follows
      absolute temperature. With --out the netlist, symbol, schematic and
      parameter file are written to DIR.}
    dict set entries topology {topology --target MV ?--mmgr M? ?--ib A? ?--vdd-low V? ?--vcm V? ?--units N?
      ?--fits FILE? ?--jobs N? ?--folder DIR? ?--model-only? ?--format table|tsv?
      picks the least-area scheme whose cell reaches a one-sided target on
      transistors. Each scheme is drawn as its scheme cell, with the
      committed cell's unit, tail and load and its area from their rows,
      under both sizings: at its flat ratio in whole units, and for a
      scheme with a free ratio at every other whole-unit ratio whose model
      Gm peaks at most 5 % over Gm0 at every corner, whose measured peak
      must then keep the 5 % as well. The single diffusor is offered only with --vcm,
      its common-mode control voltage, and no scheme is offered whose tails
      lose their headroom with the inputs at half of --vdd-low (default
      1.62 V) at the slow and cold fit. The model claim of each offered
      cell is its supply-aware band over the five corners of the
      specification and the ten crossings. The cells are tried in order of
      area, a cell whose claim lies more than 15 % under the target is
      skipped, and each other is measured as size measures its cell (at
      most N runs at once, cached under DIR, default build/verify). The
      pick is the first whose least band clears the target by 2 %.
      --model-only picks on the claims alone and marks every line as an
      unverified estimate. The closed form at MMGR (default 0.9) at the
      fitted corner of least range is printed beside. --format tsv prints
      a tab-separated header line (scheme, sizing, p, q, range_mv, meets,
      units, area_um2, offered, refusal, claim_mv, claim_corner, peak_pct,
      band_mv, band_corner, verdict, basis, choice), a line a refused
      scheme and a line a candidate on stdout, for scripts, and the runs'
      progress on stderr; choice is yes on the pick.}
    dict set entries help {help
      prints the usage of every command. Any command given --help or -h
      prints its own usage and runs nothing.}

    # Commands that other packages add, each with the proc that runs it
    variable handlers [dict create]

    # Set while a command prints a pick that was not verified on transistors
    variable estimate 0
}

# Add a command of another package, listed ahead of help
proc ::amiflatgm::cli::register {name handler usage} {
    variable entries
    variable handlers
    set help [dict get $entries help]
    dict unset entries help
    dict set entries $name $usage
    dict set entries help $help
    dict set handlers $name $handler
}

# Usage of one command, or of every command without one
proc ::amiflatgm::cli::usage {{command ""}} {
    variable entries
    if {$command ne ""} {
        return "usage: amiflatgm [dict get $entries $command]"
    }
    set text "usage: amiflatgm COMMAND ?OPTIONS?\n\ncommands:"
    foreach entry [dict values $entries] {
        append text "\n  $entry"
    }
    return $text
}

# Read --name value pairs into a dict of the names allowed
#
# cmdline takes single-dash options only, so the double-dash ones are read
# here. A flag takes no value and reads as 1.
proc ::amiflatgm::cli::options {arguments allowed {flags {}}} {
    set result [dict create]
    set count [llength $arguments]
    for {set k 0} {$k < $count} {incr k} {
        set word [lindex $arguments $k]
        if {![regexp {^--([a-z]+(?:-[a-z]+)*)$} $word -> name] || ($name ni $allowed && $name ni $flags)} {
            return -code error "unknown option \"$word\", expected one of --[join [concat $allowed $flags] {, --}]"
        }
        if {$name in $flags} {
            dict set result $name 1
            continue
        }
        if {$k + 1 >= $count} {
            return -code error "option $word needs a value"
        }
        incr k
        dict set result $name [lindex $arguments $k]
    }
    return $result
}

# Print the table of schemes
proc ::amiflatgm::cli::schemes {arguments} {
    set given [options $arguments {ut kappa mmgr scheme target format ratio band}]
    set format table
    if {[dict exists $given format]} {
        set format [dict get $given format]
    }
    if {$format ni {table tsv}} {
        return -code error "unknown format \"$format\", expected table or tsv"
    }
    set names [::amiflatgm::schemes::names]
    if {[dict exists $given scheme]} {
        set names [list [::amiflatgm::schemes::check [dict get $given scheme]]]
    }
    set target ""
    if {[dict exists $given target]} {
        set target [dict get $given target]
        if {![string is double -strict $target]} {
            return -code error "target must be a one-sided range in mV, got \"$target\""
        }
        ::amiflatgm::range::check_target $target
    }
    set electrical [::amiflatgm::range::electrical {*}[dict remove $given scheme target format ratio band]]

    # A drawn ratio replaces the flat one, for one scheme of one ratio
    set design ""
    if {[dict exists $given ratio]} {
        set ratio [dict get $given ratio]
        if {![dict exists $given scheme] || [lindex $names 0] ni {single_diffusor symmetric_diffusors two_pairs}} {
            return -code error "--ratio needs --scheme single_diffusor, symmetric_diffusors or two_pairs"
        }
        if {![string is double -strict $ratio] || $ratio <= 0} {
            return -code error "--ratio must be a positive number, got \"$ratio\""
        }
        set design [dict create kappa [dict get $electrical kappa] m [expr {double($ratio)}]]
    }
    set band ""
    if {[dict exists $given band]} {
        set band [dict get $given band]
        if {![string is double -strict $band] || $band <= 0 || $band >= 100} {
            return -code error "--band must be a tolerance in percent between 0 and 100, got \"$band\""
        }
    }

    # Measure every scheme
    set results [dict create]
    foreach scheme $names {
        set result [::amiflatgm::range::measure $scheme $electrical $design]
        if {$band ne ""} {
            dict set result band [::amiflatgm::range::band_range $scheme $electrical \
                [dict get $result design] [expr {$band / 100.0}]]
        }
        dict set results $scheme $result
    }

    if {$format eq "tsv"} {
        tsv $results $target
        return
    }

    # Heading
    puts [format "schemes at Ut = %.4g mV, kappa = %.4g, MMGR = %.6g" \
        [expr {1e3 * [dict get $electrical ut]}] [dict get $electrical kappa] [dict get $electrical mmgr]]
    set heading [format "%-20s %-24s %8s %15s" scheme [expr {$design eq "" ? "flat ratio" : "ratio"}] \
        "LR (mV)" "efficiency (%)"]
    if {$band ne ""} {
        append heading [format "  %s" "band $band % (mV) edge"]
    }
    if {$target ne ""} {
        append heading [format "  %s" "meets +/-$target mV"]
    }
    puts $heading

    # One row a scheme
    dict for {scheme result} $results {
        set design [dict get $result design]
        if {![::amiflatgm::flat::has_ratio $scheme]} {
            set ratio none
        } elseif {[dict exists $design r]} {
            set ratio [format "m = %.6g, r = %.4g" [dict get $design m] [dict get $design r]]
        } else {
            set ratio [format "m = %.6g" [dict get $design m]]
        }
        set row [format "%-20s %-24s %8.1f %15.1f" $scheme $ratio \
            [expr {1e3 * [dict get $result lr]}] [expr {100.0 * [dict get $result efficiency]}]]
        if {[dict exists $result band]} {
            append row [format "  +/-%.2f %s" [expr {1e3 * [dict get $result band half]}] [dict get $result band edge]]
        }
        if {$target ne ""} {
            set met [::amiflatgm::range::reaches $result [expr {$target / 1e3}]]
            append row [format "  %s" [expr {$met ? "yes" : "no"}]]
        }
        puts $row
    }
}

# Print the schemes as tab-separated lines
#
# A scheme without a ratio leaves m empty, and only three pairs has an r.
proc ::amiflatgm::cli::tsv {results target} {
    set columns {scheme m r lr_mv efficiency_pct}
    set banded [dict exists [lindex [dict values $results] 0] band]
    if {$banded} {
        lappend columns band_mv band_edge
    }
    if {$target ne ""} {
        lappend columns meets
    }
    puts [join $columns \t]
    dict for {scheme result} $results {
        set design [dict get $result design]
        set row [list $scheme]
        foreach name {m r} {
            if {[dict exists $design $name]} {
                lappend row [format %.10g [dict get $design $name]]
            } else {
                lappend row ""
            }
        }
        lappend row [format %.10g [expr {1e3 * [dict get $result lr]}]] \
            [format %.10g [expr {100.0 * [dict get $result efficiency]}]]
        if {$banded} {
            lappend row [format %.10g [expr {1e3 * [dict get $result band half]}]] [dict get $result band edge]
        }
        if {$target ne ""} {
            lappend row [expr {[::amiflatgm::range::reaches $result [expr {$target / 1e3}]] ? "yes" : "no"}]
        }
        puts [join $row \t]
    }
}

# Fit the device model at every process and temperature
proc ::amiflatgm::cli::fit {arguments} {
    set given [options $arguments {jobs out folder kit device process temp}]
    set kit sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set kit $::env(PDK)
    }
    set jobs 1
    set out [file join build fit fits.tsv]
    set folder [file join build fit]
    set device ""
    set process ""
    set temp ""
    dict with given {}

    # Name the kit and subset, never the folders, in the table's first line
    set command "amiflatgm fit"
    foreach name {kit device process temp} {
        if {[dict exists $given $name]} {
            append command " --$name [dict get $given $name]"
        }
    }

    set runs [::amiflatgm::fit::runs $device $process $temp]
    set started [clock milliseconds]
    set rows [::amiflatgm::fit::run $runs $folder $kit $jobs]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel [::amiflatgm::fit::format_table $rows $command]
    close $channel
    puts [format "fit: %d runs with %d jobs in %.1f s, table in %s" \
        [llength $runs] $jobs [expr {([clock milliseconds] - $started) / 1e3}] $out]

    # Name every operating-window fit past its limit, which the tests count as misses
    foreach name $::amiflatgm::fit::devices {
        foreach miss [::amiflatgm::fit::operating_misses $rows $name] {
            puts "fit: miss: $miss"
        }
    }
}

# Kit named by PDK, else sky130A
proc ::amiflatgm::cli::kit {given} {
    if {[dict exists $given kit]} {
        return [dict get $given kit]
    }
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        return $::env(PDK)
    }
    return sky130A
}

# Run one measuring command's benches and write its table
#
# The name is the command's, whose namespace gives run and format_table. The
# result is the rows and the table's path.
proc ::amiflatgm::cli::measure {arguments name} {
    set given [options $arguments {out folder kit}]
    set out [file join build fit $name.tsv]
    set folder [file join build $name]
    dict with given {}
    set kit [kit $given]

    set command "amiflatgm $name"
    if {[dict exists $given kit]} {
        append command " --kit $kit"
    }
    set rows [::amiflatgm::${name}::run $folder $kit]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel [::amiflatgm::${name}::format_table $rows $command]
    close $channel
    return [list $rows $out]
}

# Measure the output conductance of the unit devices
proc ::amiflatgm::cli::early {arguments} {
    lassign [measure $arguments early] rows out
    foreach row $rows {
        puts [format "early: %s L = %g um, %.4g A at %.3f V, gds %.4g S, Early voltage %.3g V" \
            [dict get $row device] [dict get $row l_um] [dict get $row id_a] [dict get $row vds_v] \
            [dict get $row gds_s] [dict get $row va_v]]
    }
    puts "early: [llength $rows] rows in $out"
}

# Measure the operating point of the input-side nfet
proc ::amiflatgm::cli::point {arguments} {
    lassign [measure $arguments point] rows out
    puts "point: [llength $rows] rows in $out"
}

# A number from the command line
proc ::amiflatgm::cli::number {given name default} {
    if {![dict exists $given $name]} {
        return $default
    }
    set value [dict get $given $name]
    if {![string is double -strict $value]} {
        return -code error "--$name must be a number, got \"$value\""
    }
    return $value
}

# Sizing options from the command line, at the defaults where not given
proc ::amiflatgm::cli::size_options {given} {
    variable root
    set units 16
    if {[dict exists $given units]} {
        set units [dict get $given units]
    }
    set options [dict create \
        target [expr {[number $given target 40] / 1e3}] \
        mmgr [number $given mmgr 0.9] \
        ib [number $given ib 20e-9] \
        vdd_low [number $given vdd-low 1.62] \
        vdd_high [number $given vdd-high 1.98] \
        gain [number $given gain 40] \
        offset [expr {[number $given offset 5] / 1e3}] \
        units $units \
        fits [file join $root benches fit fits.tsv] \
        early [file join $root benches fit early.tsv] \
        point [file join $root benches fit point.tsv] \
        kit [kit $given]]
    foreach name {fits early point} {
        if {[dict exists $given $name]} {
            dict set options $name [dict get $given $name]
        }
    }
    return $options
}

# The size command as given, for the first line of its views
#
# The output folder and bench are left out, so that both copies are equal.
proc ::amiflatgm::cli::command_text {given allowed} {
    set command "amiflatgm size"
    foreach name $allowed {
        if {$name ni {out bench jobs folder} && [dict exists $given $name]} {
            append command " --$name [dict get $given $name]"
        }
    }
    if {[dict exists $given model-only]} {
        append command " --model-only"
    }
    return $command
}

# Print a line, marked while the pick is an unverified estimate
proc ::amiflatgm::cli::say {text} {
    variable estimate
    if {$estimate} {
        append text " (unverified estimate)"
    }
    puts $text
}

# Jobs and cache folder of the verification, and whether it runs
proc ::amiflatgm::cli::verify_options {given} {
    variable estimate
    set jobs 1
    if {[dict exists $given jobs]} {
        set jobs [dict get $given jobs]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "--jobs must be a whole number of at least 1, got \"$jobs\""
    }
    set folder [file join build verify]
    if {[dict exists $given folder]} {
        set folder [dict get $given folder]
    }
    set estimate [dict exists $given model-only]
    return [dict create jobs $jobs folder $folder verify [expr {!$estimate}]]
}

# Verify the sized cell at every corner and return its verified band
#
# The band is rounded to the bench's step, so that the views rebuild equal.
proc ::amiflatgm::cli::verify_cell {sizing command checks} {
    set target [expr {1e3 * [dict get $sizing target]}]
    set points [::amiflatgm::point::read_table [dict get $sizing point]]
    set claim [::amiflatgm::verify::claim symmetric_diffusors [dict create m [dict get $sizing ratio m]] $points]
    set candidate [dict create name symdiff_ota scheme symmetric_diffusors \
        netlist [::amiflatgm::views::netlist $sizing $command] reference [expr {[dict get $sizing ib] / 2.0}] \
        vcm vdd/2 area [dict get $sizing area_um2] units 0 claim $claim]
    set outcome [::amiflatgm::verify::pick [list $candidate] $target [dict get $checks folder] \
        [dict get $sizing kit] [dict get $checks jobs] size]
    set guarded [expr {$target * (1.0 + $::amiflatgm::verify::guard)}]
    set corners [dict size $::amiflatgm::verify::corners]
    if {[dict get $outcome pick] eq ""} {
        set best [dict get $outcome best]
        if {$best eq ""} {
            return -code error [format "the cell's model claim %.2f mV at %s lies too far under +/-%g mV to simulate" \
                [dict get $claim band_mv] [dict get $claim corner] $target]
        }
        set worst [dict get $best measured worst]
        return -code error [format "the cell's band on transistors is %.1f mV at %s, short of +/-%.2f mV (the target with its %g %% guard)" \
            [dict get $worst band_mv] [dict get $worst corner] $guarded [expr {100 * $::amiflatgm::verify::guard}]]
    }
    set worst [dict get $outcome pick measured worst]
    puts [format "size: verified band %.1f mV at %s, least over %d corners, clears +/-%.2f mV" \
        [dict get $worst band_mv] [dict get $worst corner] $corners $guarded]
    return [dict create band_mv [::amiflatgm::verify::rounded [dict get $worst band_mv]] corner [dict get $worst corner] \
        corners $corners guard_pct [format %g [expr {100 * $::amiflatgm::verify::guard}]] \
        claim_mv [format %.2f [dict get $claim band_mv]] claim_corner [dict get $claim corner]]
}

# Size the symmetric-diffusor cell, or a scheme cell, and write its views
proc ::amiflatgm::cli::size {arguments} {
    set allowed {target mmgr ib vdd-low vdd-high gain offset units fits early point kit sizing scheme cell bench out jobs folder}
    set given [options $arguments $allowed model-only]
    set sizing flat
    if {[dict exists $given sizing]} {
        set sizing [::amiflatgm::band::check_sizing [dict get $given sizing]]
    }
    if {[dict exists $given scheme]} {
        if {$sizing eq "band"} {
            return [scheme_band $given $allowed]
        }
        foreach name {jobs folder model-only} {
            if {[dict exists $given $name]} {
                return -code error "--$name applies to a cell sized for a target or for its band, not to --scheme at its flat ratio"
            }
        }
        return [scheme_cell $given $allowed]
    }
    foreach name {cell bench} {
        if {[dict exists $given $name]} {
            return -code error "--$name needs --scheme"
        }
    }
    if {$sizing eq "band"} {
        return [cell_band $given $allowed]
    }
    set options [size_options $given]
    set checks [verify_options $given]

    set command [command_text $given $allowed]
    set sizing [::amiflatgm::size::cell $options]
    report $sizing
    if {[dict get $checks verify]} {
        dict set sizing verified [verify_cell $sizing $command $checks]
    }
    if {[dict exists $given out]} {
        foreach path [::amiflatgm::views::write $sizing $command [dict get $given out]] {
            say "size: wrote $path"
        }
    }
}

# Sizing options of a scheme cell, from the committed cell's parameter file or --cell
proc ::amiflatgm::cli::scheme_options {given scheme} {
    variable root
    set options [dict remove [size_options $given] target]
    dict set options scheme $scheme
    dict set options cell [file join $root $::amiflatgm::cells::cell_parameters]
    if {[dict exists $given cell]} {
        dict set options cell [dict get $given cell]
    }
    return $options
}

# Write a scheme cell's views to --out and its bias bench to --bench
proc ::amiflatgm::cli::write_scheme {given sizing command} {
    if {[dict exists $given out]} {
        foreach path [::amiflatgm::cells::write $sizing $command [dict get $given out]] {
            say "size: wrote $path"
        }
    }
    if {[dict exists $given bench]} {
        set path [dict get $given bench]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel [::amiflatgm::cells::bench $sizing $command]
        close $channel
        say "size: wrote $path"
    }
}

# Target of a band sizing in mV, empty when none is given
proc ::amiflatgm::cli::band_target {given} {
    if {![dict exists $given target]} {
        return ""
    }
    set target [number $given target 0]
    ::amiflatgm::range::check_target $target
    return $target
}

# Print the band sizing's choice
proc ::amiflatgm::cli::band_report {pick target} {
    set claim [dict get $pick claim]
    say [format "size: band sizing, %s, model band %.2f mV at %s, model peak %.2f %% at %s (rule %g %%)%s" \
        [dict get $pick label] [dict get $claim band_mv] [dict get $claim corner] [dict get $claim peak_pct] \
        [dict get $claim peak_corner] $::amiflatgm::band::peak \
        [expr {$target eq "" ? ", no target: the greatest model band under the rule" : [format ", target +/-%g mV" $target]}]]
    if {[dict exists $pick measured]} {
        set measured [dict get $pick measured]
        set worst [dict get $measured worst]
        set highest [::amiflatgm::verify::highest [dict get $measured bands]]
        puts [format "size: verified band %.1f mV at %s, least over %d corners%s; measured peak %.1f %% at %s" \
            [dict get $worst band_mv] [dict get $worst corner] [dict size [dict get $measured bands]] \
            [expr {$target eq "" ? "" : [format ", clears +/-%.2f mV" [expr {$target * (1.0 + $::amiflatgm::verify::guard)}]]}] \
            [dict get $highest peak_pct] [dict get $highest corner]]
    }
}

# Size a scheme cell for its band, verify it and write its views and bias bench
proc ::amiflatgm::cli::scheme_band {given allowed} {
    set scheme [::amiflatgm::schemes::check [dict get $given scheme]]
    if {![::amiflatgm::flat::has_ratio $scheme]} {
        return -code error "--sizing band needs a scheme with a free ratio; $scheme has none"
    }
    set target [band_target $given]
    set checks [verify_options $given]
    set options [scheme_options $given $scheme]
    set points [::amiflatgm::point::read_table [dict get $options point]]

    set command [command_text $given $allowed]
    set candidates [::amiflatgm::band::scheme_candidates $options $points]
    set pick [::amiflatgm::band::choose $candidates $target $checks [dict get $options kit] size \
        "$scheme within [dict get $options units] units"]
    set sizing [dict get $pick cell]
    dict set sizing claim [dict get $pick claim]
    dict set sizing target [expr {$target eq "" ? "" : $target / 1e3}]
    dict set sizing verified [::amiflatgm::band::verified $pick]
    scheme_report $sizing
    band_report $pick $target
    write_scheme $given $sizing $command
}

# Size the symmetric-diffusor cell for its band, verify it and write its views
proc ::amiflatgm::cli::cell_band {given allowed} {
    set target [band_target $given]
    set checks [verify_options $given]
    set options [size_options $given]
    dict set options target [expr {$target eq "" ? "" : $target / 1e3}]
    set points [::amiflatgm::point::read_table [dict get $options point]]

    set command [command_text $given $allowed]
    set found [::amiflatgm::band::cell_candidates $options $points]
    foreach {ratio reason} [dict get $found refused] {
        say "size: band sizing leaves out $ratio: $reason"
    }
    set pick [::amiflatgm::band::choose [dict get $found candidates] $target $checks [dict get $options kit] size \
        "symmetric diffusors within [dict get $options units] units"]
    set sizing [dict get $pick cell]
    dict set sizing claim [dict get $pick claim]
    dict set sizing verified [::amiflatgm::band::verified $pick]
    report $sizing
    band_report $pick $target
    if {[dict exists $given out]} {
        foreach path [::amiflatgm::views::write $sizing $command [dict get $given out]] {
            say "size: wrote $path"
        }
    }
}

# Size a scheme cell from the committed cell's devices and write its views and bias bench
proc ::amiflatgm::cli::scheme_cell {given allowed} {
    if {[dict exists $given target]} {
        return -code error "--target does not apply to a scheme cell, which is sized for its flat ratio"
    }
    set scheme [::amiflatgm::schemes::check [dict get $given scheme]]
    set options [scheme_options $given $scheme]

    set command [command_text $given $allowed]
    set sizing [::amiflatgm::cells::size $options]
    scheme_report $sizing
    write_scheme $given $sizing $command
}

# Print a scheme cell's sizing
proc ::amiflatgm::cli::scheme_report {sizing} {
    set scheme [dict get $sizing scheme]
    set whole [dict get $sizing ratio]
    set ib [dict get $sizing ib]
    set narrowest [dict get $sizing narrowest]
    if {[dict size [dict get $sizing flat]] && [::amiflatgm::cells::band_sized $sizing]} {
        set error [dict get $sizing rounding m]
        say [format "size: %s, drawn for its band as %d:%d units (m = %.6g), flat ratio m = %.6g; G''(0)/G(0) = %.4g, closed-form range change from the flat ratio %+.3f mV" \
            [::amiflatgm::cells::name $sizing] [dict get $whole p] [dict get $whole q] [dict get $whole m] \
            [dict get $sizing flat m] [dict get $error curvature] [expr {1e3 * [dict get $error change]}]]
        if {[dict exists $sizing rounding r]} {
            set error [dict get $sizing rounding r]
            say [format "size: tail ratio r = %.6g drawn as %d:%d tail units (plain to asymmetric), G''(0)/G(0) = %.4g, range change %+.3f mV" \
                [dict get $error exact] [dict get $error whole p] [dict get $error whole q] \
                [dict get $error curvature] [expr {1e3 * [dict get $error change]}]]
        }
    } elseif {[dict size [dict get $sizing flat]]} {
        puts [format "size: %s, flat ratio m = %.6g drawn as %d:%d units" $scheme \
            [dict get $sizing flat m] [dict get $whole p] [dict get $whole q]]
        set error [dict get $sizing rounding m]
        puts [format "size: rounding of m, G''(0)/G(0) = %.4g, range change %+.3f mV" \
            [dict get $error curvature] [expr {1e3 * [dict get $error change]}]]
        if {[dict exists $sizing rounding r]} {
            set error [dict get $sizing rounding r]
            puts [format "size: tail ratio r = %.6g drawn as %d:%d tail units (plain to asymmetric), G''(0)/G(0) = %.4g, range change %+.3f mV" \
                [dict get $error exact] [dict get $error whole p] [dict get $error whole q] \
                [dict get $error curvature] [expr {1e3 * [dict get $error change]}]]
        }
    } else {
        puts "size: $scheme, no ratio"
    }
    puts [format "size: closed form +/-%.2f mV at MMGR %g at %s, %s C" [expr {1e3 * [dict get $sizing range half]}] \
        [dict get $sizing mmgr] [dict get $narrowest process] [dict get $narrowest temp_c]]
    set tails [lmap {node tail} [dict get $sizing tails nodes] {
        format "%s %d units %.3g nA" $node [dict get $tail units] [expr {1e9 * $ib * [dict get $tail share]}]
    }]
    puts [format "size: tails %s; reference %.4g nA" [join $tails {, }] [expr {1e9 * $ib * [dict get $sizing tails reference]}]]
    lassign [dict get $sizing busiest] name ic
    set offset [dict get $sizing offset_estimate]
    puts [format "size: %d input-side units, inversion coefficient %.3g (%s); gain estimate %.2f dB; offset estimate %.3f mV at %s, %s C" \
        [dict get $sizing input_units] $ic $name [dict get $sizing gain_db] [expr {1e3 * [dict get $offset sigma]}] \
        [dict get $offset process] [dict get $offset temp_c]]
    lassign [dict get $sizing common_mode node] node value
    set gate [expr {$scheme eq "single_diffusor" ? ", diffusor gate at the same" : ""}]
    puts [format "size: common mode %s%s; at vdd/2, ss, -20 C the tail node %s sits %.0f mV over vss" \
        [dict get $sizing vcm_text] $gate $node [expr {1e3 * $value}]]
    set typical [dict get $sizing bias tt 27]
    set vds [lmap {device value} [dict get $typical vds] {format "%s %.0f" $device [expr {1e3 * $value}]}]
    set nodes [lmap {node value} [dict get $typical tails] {format "%s %.0f" $node [expr {1e3 * $value}]}]
    puts "size: at tt, 27 C, [format %g [dict get $typical vdd]] V: tail nodes (mV) [join $nodes {, }]; input VDS (mV) [join $vds {, }]"
    puts [format "size: area estimate %.0f um2 from the cell's row model, no layout" [dict get $sizing area_um2]]
    foreach rule [dict get $sizing broken] {
        puts "size: rule not kept: $rule"
    }
}

# Print a sizing
proc ::amiflatgm::cli::report {sizing} {
    set whole [dict get $sizing ratio]
    set cell [dict get $sizing cell]
    set error [dict get $sizing rounding]
    set narrowest [dict get $sizing narrowest]
    set offset [dict get $sizing offset_estimate]
    if {[::amiflatgm::cells::band_sized $sizing]} {
        say [format "size: symmetric diffusors, drawn for the band as %d:%d (diffusor to input units), flat ratio m = %.6g" \
            [dict get $whole p] [dict get $whole q] [dict get $sizing flat]]
    } else {
        say [format "size: symmetric diffusors, flat ratio m = %.6g drawn as %d:%d (diffusor to input units)" \
            [dict get $sizing flat] [dict get $whole p] [dict get $whole q]]
    }
    set corrected [dict get $sizing corrected]
    say [format "size: closed form +/-%.2f mV at MMGR %g at %s, %s C; flat ratio +/-%.2f mV" \
        [expr {1e3 * [dict get $error drawn_half]}] [dict get $sizing mmgr] [dict get $narrowest process] \
        [dict get $narrowest temp_c] [expr {1e3 * [dict get $error flat_half]}]]
    say [format "size: rounding error G''(0)/G(0) = %.4g, range change %+.3f mV" \
        [dict get $error curvature] [expr {1e3 * [dict get $error change]}]]
    set target [dict get $sizing target]
    say [format "size: corrected band +/-%.2f mV within %g %% at %s, %s C (%s edge, %s); effective ratio %.4f, G''(0)/G(0) = %.4g" \
        [expr {1e3 * [dict get $corrected half]}] [expr {100.0 * (1.0 - [dict get $sizing mmgr])}] \
        [dict get $corrected process] [dict get $corrected temp_c] [dict get $corrected edge] \
        [expr {$target eq "" ? "no target" : [format "target +/-%g mV" [expr {1e3 * $target}]]}] \
        [dict get $corrected m] [dict get $corrected curvature]]
    say [format "size: unit W = %g um, L = %g um, inversion coefficient %.3g; load W = %g um, L = %g um, %.3g; tails W = %g um, L = %g um" \
        [dict get $cell unit_w] [dict get $cell unit_l] [dict get $sizing unit_ic] \
        [dict get $cell load_w] [dict get $cell load_l] [dict get $sizing load_ic] \
        [dict get $cell tail_w] [dict get $cell tail_l]]
    say [format "size: tail node %.0f mV over vss at %g V, ss, %s C, inputs at %g V, from the operating point at %g V" \
        [expr {1e3 * [dict get $sizing tail_node]}] [dict get $sizing vdd_low] [dict get $sizing tail_point temp_c] \
        [expr {[dict get $sizing vdd_low] / 2.0}] [dict get $sizing tail_point vdd_v]]
    say [format "size: gain estimate %.2f dB at tt, 27 C (floor %g dB); offset estimate %.3f mV at %s, %s C (bound %g mV)" \
        [dict get $sizing gain_db] [dict get $sizing gain_floor] [expr {1e3 * [dict get $offset sigma]}] \
        [dict get $offset process] [dict get $offset temp_c] [expr {1e3 * [dict get $sizing offset] / 2.0}]]
    say [format "size: area estimate %.0f um2" [dict get $sizing area_um2]]
    set predicted {}
    dict for {process temps} [dict get $sizing gm0_ns] {
        dict for {temp value} $temps {
            lappend predicted [format "%s %s C %.1f" $process $temp $value]
        }
    }
    say "size: predicted Gm0 (nS): [join $predicted {, }]"
}

# Size the low-pass and write its views
proc ::amiflatgm::cli::filter {arguments} {
    variable root
    set allowed {cell cutoff q max-units kit out}
    set given [options $arguments $allowed]
    set options [dict create \
        parameters [file join $root cells symdiff_ota symdiff_ota.params] \
        f0 [number $given cutoff 1000] \
        q [number $given q 0.707] \
        max_units 64 \
        kit [kit $given]]
    if {[dict exists $given cell]} {
        dict set options parameters [dict get $given cell]
    }
    if {[dict exists $given max-units]} {
        dict set options max_units [dict get $given max-units]
    }

    # Name every option but the output folder, so that both copies are equal
    set command "amiflatgm filter"
    foreach name [lrange $allowed 0 end-1] {
        if {[dict exists $given $name]} {
            append command " --$name [dict get $given $name]"
        }
    }

    set sizing [::amiflatgm::filter::size $options]
    puts [format "filter: Gm0 %.2f nS from %s at tt, 27 C" [expr {1e9 * [dict get $sizing gm]}] [dict get $sizing parameters]]
    puts [format "filter: C1 %.3f pF and C2 %.3f pF for %g Hz and Q = %g" [expr {1e12 * [dict get $sizing c1]}] \
        [expr {1e12 * [dict get $sizing c2]}] [dict get $sizing f0] [dict get $sizing q]]
    puts [format "filter: %d and %d units of %g um by %g um, %.4f pF each" [dict get $sizing n1] [dict get $sizing n2] \
        [dict get $sizing side] [dict get $sizing side] [expr {1e12 * [dict get $sizing unit]}]]
    puts [format "filter: realised f0 %.2f Hz (%+.3f %%) and Q %.5f (%+.3f %%)" [dict get $sizing realised] \
        [expr {100.0 * [dict get $sizing f0_error]}] [dict get $sizing quality] [expr {100.0 * [dict get $sizing q_error]}]]
    dict for {corner row} [dict get $sizing predictions] {
        puts [format "filter: %s predicted f0 %.1f Hz, bias trim %.4f" $corner [dict get $row f0] [dict get $row trim]]
    }
    if {[dict exists $given out]} {
        foreach path [::amiflatgm::filter::write $sizing $command [dict get $given out]] {
            puts "filter: wrote $path"
        }
    }
}

# Candidates of the topology pick: every scheme offered, sized as its scheme cell, under both sizings
#
# Each holds name, scheme, sizing (flat or band), ratio (p:q, empty for a
# scheme without one), area, units, claim and what the verification runs:
# netlist, reference and vcm. A band candidate has label, its name in the
# progress, and peak_limit, and only those whose model peak keeps the rule
# are offered; one at the flat candidate's ratio and tail split is left to
# the flat sizing.
proc ::amiflatgm::cli::candidates {judged given points} {
    variable root
    set options [dict remove [size_options [dict filter $given key ib vdd-low units fits]] target]
    dict set options cell [file join $root $::amiflatgm::cells::cell_parameters]
    set result {}
    dict for {scheme row} [dict get $judged schemes] {
        if {[dict get $row refusal] ne ""} {
            continue
        }
        set sizing [::amiflatgm::cells::size [dict replace $options scheme $scheme]]
        set whole [dict get $sizing ratio]
        set ratio [expr {[dict get $whole p] ? "[dict get $whole p]:[dict get $whole q]" : ""}]
        lappend result [dict create name $scheme scheme $scheme sizing flat ratio $ratio \
            area [dict get $row area] units [dict get $row units] \
            claim [::amiflatgm::verify::claim $scheme [dict get $row design] $points] \
            netlist [::amiflatgm::cells::netlist $sizing "amiflatgm topology"] \
            reference [expr {[dict get $sizing ib] * [dict get $sizing tails reference]}] vcm [dict get $sizing vcm_text] \
            range_mv [expr {1e3 * [dict get $row half]}]]
        if {![::amiflatgm::flat::has_ratio $scheme]} {
            continue
        }
        foreach candidate [::amiflatgm::band::kept [::amiflatgm::band::scheme_candidates [dict replace $options scheme $scheme] $points]] {
            set cell [dict get $candidate cell]
            if {[dict get $candidate ratio] eq $ratio && [dict get $cell split] eq [dict get $sizing split]} {
                continue
            }
            lappend result [dict merge [dict remove $candidate cell] \
                [dict create range_mv [expr {1e3 * [dict get $cell range half]}]]]
        }
    }
    return $result
}

# Print the topology's tab-separated lines, one a candidate and one a refused scheme, failing as the table does when nothing is picked
proc ::amiflatgm::cli::topology_tsv {judged candidates tried picked basis target} {
    set choice [expr {$picked eq "" ? "" : [::amiflatgm::verify::label_of $picked]}]
    puts [join {scheme sizing p q range_mv meets units area_um2 offered refusal claim_mv claim_corner peak_pct band_mv band_corner verdict basis choice} \t]
    dict for {scheme row} [dict get $judged schemes] {
        if {[dict get $row refusal] eq ""} {
            continue
        }
        set whole [dict get $row ratio]
        set drawn [expr {[dict get $whole p] > 0}]
        puts [join [list $scheme flat [expr {$drawn ? [dict get $whole p] : ""}] [expr {$drawn ? [dict get $whole q] : ""}] \
            [format %.4f [expr {1e3 * [dict get $row half]}]] [expr {[dict get $row meets] ? "yes" : "no"}] \
            [dict get $row units] [format %.1f [dict get $row area]] no [dict get $row refusal] \
            "" "" "" "" "" "" $basis no] \t]
    }
    foreach candidate $candidates {
        set name [::amiflatgm::verify::label_of $candidate]
        lassign [split [dict get $candidate ratio] :] p q
        set fields [list [dict get $candidate scheme] [dict get $candidate sizing] $p $q \
            [format %.4f [dict get $candidate range_mv]] [expr {[dict get $candidate range_mv] >= $target ? "yes" : "no"}] \
            [dict get $candidate units] [format %.1f [dict get $candidate area]] yes "" \
            [format %.2f [dict get $candidate claim band_mv]] [dict get $candidate claim corner] \
            [format %.2f [dict get $candidate claim peak_pct]]]
        if {[dict exists $tried $name measured]} {
            set worst [dict get $tried $name measured worst]
            lappend fields [format %.1f [dict get $worst band_mv]] [dict get $worst corner] [dict get $tried $name verdict]
        } elseif {[dict exists $tried $name]} {
            lappend fields "" "" [dict get $tried $name verdict]
        } else {
            lappend fields "" "" ""
        }
        lappend fields $basis [expr {$name eq $choice ? "yes" : "no"}]
        puts [join $fields \t]
    }
    if {$choice eq ""} {
        return -code error [format "no scheme that can be offered clears +/-%g mV (%s)" $target $basis]
    }
}

# Verify the candidates in order of area, or take the model's pick
#
# The result is the pick, the tried candidates by scheme and the
# verification's outcome.
proc ::amiflatgm::cli::topology_pick {candidates target checks} {
    set tried [dict create]
    set outcome ""
    if {[dict get $checks verify]} {
        set outcome [::amiflatgm::verify::pick $candidates $target [dict get $checks folder] \
            [kit {}] [dict get $checks jobs] topology]
        set picked [dict get $outcome pick]
        foreach candidate [dict get $outcome tried] {
            dict set tried [::amiflatgm::verify::label_of $candidate] $candidate
        }
    } else {
        set picked [::amiflatgm::verify::model_least $candidates $target]
    }
    return [list $picked $tried $outcome]
}

# Judge every scheme, verify the candidates in order of area and name the pick
proc ::amiflatgm::cli::topology {arguments} {
    variable root
    set given [options $arguments {target mmgr ib vdd-low vcm units fits format jobs folder} model-only]
    if {![dict exists $given target]} {
        return -code error "topology needs --target, a one-sided range in mV"
    }
    set format table
    if {[dict exists $given format]} {
        set format [dict get $given format]
    }
    if {$format ni {table tsv}} {
        return -code error "unknown format \"$format\", expected table or tsv"
    }
    set checks [verify_options $given]
    set units 16
    if {[dict exists $given units]} {
        set units [dict get $given units]
    }
    set fits [file join $root benches fit fits.tsv]
    if {[dict exists $given fits]} {
        set fits [dict get $given fits]
    }
    set vcm ""
    if {[dict exists $given vcm]} {
        set vcm [number $given vcm 0]
    }
    set options [dict create target [expr {[number $given target 0] / 1e3}] \
        mmgr [number $given mmgr 0.9] ib [number $given ib 20e-9] \
        vdd_low [number $given vdd-low 1.62] vcm $vcm units $units fits $fits \
        cell [file join $root cells symdiff_ota symdiff_ota.params]]
    set target [expr {1e3 * [dict get $options target]}]
    set judged [::amiflatgm::topology::judge $options]
    set points [::amiflatgm::point::read_table [file join $root benches fit point.tsv]]
    set candidates [candidates $judged $given $points]

    set basis [expr {[dict get $checks verify] ? "verified" : "unverified estimate"}]
    if {$format eq "tsv"} {
        # Keep the progress of the runs off the table
        set ::amiflatgm::fit::output stderr
        lassign [topology_pick $candidates $target $checks] picked tried outcome
        return [topology_tsv $judged $candidates $tried $picked $basis $target]
    }

    # One row a scheme and sizing: the flat cell, and the band sizing's
    # least-area cell whose claim clears the target, else its widest claim
    set narrowest [dict get $judged narrowest]
    say [format "topology: +/-%g mV; closed form at MMGR %g at %s, %s C; claim is the model's band over %d corners; band sizing keeps the model's Gm peak within %g %% of Gm0" \
        $target [dict get $options mmgr] [dict get $narrowest process] [dict get $narrowest temp_c] \
        [dict size $::amiflatgm::verify::corners] $::amiflatgm::band::peak]
    say [format "%-20s %-6s %-6s %11s %6s %6s %10s %11s %-13s %8s  %s" scheme sizing ratio "closed (mV)" meets units "area (um2)" \
        "claim (mV)" corner "peak (%)" offered]
    dict for {scheme row} [dict get $judged schemes] {
        set shown {}
        foreach candidate $candidates {
            if {[dict get $candidate scheme] eq $scheme && [dict get $candidate sizing] eq "flat"} {
                lappend shown $candidate
            }
        }
        set band [lmap candidate $candidates {
            if {[dict get $candidate scheme] ne $scheme || [dict get $candidate sizing] ne "band"} continue
            set candidate
        }]
        if {[llength $band]} {
            set chosen [::amiflatgm::verify::model_least $band $target]
            if {$chosen eq ""} {
                set chosen [lindex [::amiflatgm::band::widest_order $band] 0]
            }
            lappend shown $chosen
        }
        if {![llength $shown]} {
            set whole [dict get $row ratio]
            set ratio [expr {[dict get $whole p] ? "[dict get $whole p]:[dict get $whole q]" : "none"}]
            say [format "%-20s %-6s %-6s %11.2f %6s %6d %10.0f %11s %-13s %8s  %s" $scheme flat $ratio [expr {1e3 * [dict get $row half]}] \
                [expr {[dict get $row meets] ? "yes" : "no"}] [dict get $row units] [dict get $row area] - - - \
                "no, [dict get $row refusal]"]
            continue
        }
        foreach candidate $shown {
            set ratio [expr {[dict get $candidate ratio] eq "" ? "none" : [dict get $candidate ratio]}]
            say [format "%-20s %-6s %-6s %11.2f %6s %6d %10.0f %11.2f %-13s %8.2f  %s" $scheme [dict get $candidate sizing] $ratio \
                [dict get $candidate range_mv] [expr {[dict get $candidate range_mv] >= $target ? "yes" : "no"}] \
                [dict get $candidate units] [dict get $candidate area] [dict get $candidate claim band_mv] \
                [dict get $candidate claim corner] [dict get $candidate claim peak_pct] yes]
        }
    }

    lassign [topology_pick $candidates $target $checks] picked tried outcome
    if {$picked eq ""} {
        if {[dict get $checks verify] && [dict get $outcome best] ne ""} {
            set best [dict get $outcome best]
            return -code error [format "no scheme that can be offered clears +/-%g mV on transistors with the %g %% guard; the best band found is %s with %.1f mV at %s" \
                $target [expr {100 * $::amiflatgm::verify::guard}] [::amiflatgm::verify::label_of $best] \
                [dict get $best measured worst band_mv] [dict get $best measured worst corner]]
        }
        set widest ""
        foreach candidate $candidates {
            if {$widest eq "" || [dict get $candidate claim band_mv] > [dict get $widest claim band_mv]} {
                set widest $candidate
            }
        }
        if {$widest eq ""} {
            return -code error [format "no scheme can be offered for +/-%g mV" $target]
        }
        if {![dict get $checks verify]} {
            return -code error [format "no scheme that can be offered clears +/-%g mV with the %g %% guard on the model; the widest claim is %s with %.2f mV at %s (unverified estimate)" \
                $target [expr {100 * $::amiflatgm::verify::guard}] [::amiflatgm::verify::label_of $widest] \
                [dict get $widest claim band_mv] [dict get $widest claim corner]]
        }
        return -code error [format "no scheme that can be offered comes near +/-%g mV on the model; the widest claim is %s with %.2f mV at %s, and none was simulated" \
            $target [::amiflatgm::verify::label_of $widest] [dict get $widest claim band_mv] [dict get $widest claim corner]]
    }
    set sizing [dict get $picked sizing]
    if {[dict get $picked ratio] ne ""} {
        append sizing " sizing at [dict get $picked ratio]"
    } else {
        append sizing " sizing, no ratio"
    }
    if {[dict get $checks verify]} {
        set worst [dict get $picked measured worst]
        puts [format "topology: least area %s (%s), %.0f um2, verified band %.1f mV at %s clears +/-%.2f mV" \
            [dict get $picked scheme] $sizing [dict get $picked area] [dict get $worst band_mv] [dict get $worst corner] \
            [expr {$target * (1.0 + $::amiflatgm::verify::guard)}]]
    } else {
        say [format "topology: least area %s (%s), %.0f um2, model claim %.2f mV at %s" [dict get $picked scheme] $sizing \
            [dict get $picked area] [dict get $picked claim band_mv] [dict get $picked claim corner]]
    }
}

# Print the usage of every command
proc ::amiflatgm::cli::help {arguments} {
    puts [usage]
}

proc ::amiflatgm::cli::main {arguments} {
    variable entries
    variable handlers
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]

    # Answer --help before reading any option, so that nothing runs
    if {$command in {--help -h}} {
        puts [usage]
        return 0
    }
    if {[dict exists $entries $command]
            && ([lsearch -exact $rest --help] >= 0 || [lsearch -exact $rest -h] >= 0)} {
        puts [usage $command]
        return 0
    }

    if {[catch {
        if {[dict exists $handlers $command]} {
            {*}[dict get $handlers $command] $rest
        } elseif {[dict exists $entries $command]} {
            [string map {- _} $command] $rest
        } elseif {$command eq ""} {
            return -code error "no command given\n[usage]"
        } else {
            return -code error "unknown command \"$command\"\n[usage]"
        }
    } message]} {
        puts stderr "amiflatgm: $message"
        return 1
    }
    return 0
}
