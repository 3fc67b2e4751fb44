# Gm against differential input plot

namespace eval gmplot {
    variable bench gmsweep
    variable sweep_file gm_vs_vdm.txt
    variable band 0.1
    variable zero_volts 1e-9
}

# Take a decimal number and refuse anything else, Inf and NaN included
proc gmplot::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    expr {abs(double($text)) <= 1.7976931348623157e308}
}

proc gmplot::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the corner names of the specification in their order
proc gmplot::corner_names {limits} {
    set names {}
    set inside 0
    foreach line [split [slurp $limits "limits file"] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
            set inside 0
        }
    }
    if {[llength $names] == 0} {
        error "limits file $limits names no corner"
    }
    return $names
}

# Read one wrdata file into a list of {vdm_volts gm_siemens} points
#
# Only the empty string after the last newline is dropped. Every other line,
# blank ones included, must hold exactly two numbers.
proc gmplot::read_sweep {path} {
    set text [slurp $path "sweep file"]
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        error "sweep file $path is empty"
    }

    set points {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![is_number [lindex $words 0]] || ![is_number [lindex $words 1]]} {
            error "garbled sweep file $path: line $number is not two numbers: \"$line\""
        }
        lassign $words vdm gm
        set vdm [expr {double($vdm)}]
        if {[llength $points] > 0 && $vdm <= [lindex $points end 0]} {
            error "sweep file $path: line $number has vdm $vdm V, which does not rise above the line before"
        }
        lappend points [list $vdm [expr {double($gm)}]]
    }
    return $points
}

# Find Gm at zero input and the input on each side up to which Gm stays in the band
#
# The range of a side is the last point, walking out from zero, whose Gm lies
# within the band, as the dc bench takes it. A side that never leaves the band
# ends at the sweep end and is marked open.
proc gmplot::flatness {points where} {
    variable band
    variable zero_volts

    set middle 0
    set index 0
    foreach point $points {
        if {abs([lindex $point 0]) < abs([lindex $points $middle 0])} {
            set middle $index
        }
        incr index
    }
    lassign [lindex $points $middle] vdm gm0
    if {abs($vdm) > $zero_volts} {
        error "$where holds no point at zero input, the nearest is at $vdm V"
    }
    if {$gm0 <= 0} {
        error "$where has a Gm of $gm0 S at zero input, which is not positive"
    }

    # walk out to the positive side
    set upper 0.0
    set upper_open 1
    for {set index [expr {$middle + 1}]} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index] vdm gm
        if {abs($gm / $gm0 - 1) > $band} {
            set upper_open 0
            break
        }
        set upper $vdm
    }

    # walk out to the negative side
    set lower 0.0
    set lower_open 1
    for {set index [expr {$middle - 1}]} {$index >= 0} {incr index -1} {
        lassign [lindex $points $index] vdm gm
        if {abs($gm / $gm0 - 1) > $band} {
            set lower_open 0
            break
        }
        set lower [expr {-$vdm}]
    }

    # take the worse side
    if {$lower < $upper} {
        set side negative
        set range $lower
        set open $lower_open
    } elseif {$upper < $lower} {
        set side positive
        set range $upper
        set open $upper_open
    } else {
        set side both
        set range $lower
        set open [expr {$lower_open && $upper_open}]
    }
    dict create gm0 $gm0 lower $lower upper $upper lower_open $lower_open upper_open $upper_open \
        side $side range $range open $open
}

# Read every corner's sweep from a signoff sim output folder
#
# Returns a dict from corner name to {points ... flatness ...}. A corner that
# has no run folder is absent, and a folder of a corner that the list does
# not name is refused too.
proc gmplot::read_corners {sweeps corners} {
    variable bench
    variable sweep_file

    set runs [file join $sweeps spec $bench]
    if {![file isdirectory $runs]} {
        error "sweep folder $sweeps holds no runs of the $bench bench ($runs is missing)"
    }
    foreach folder [lsort [glob -nocomplain -directory $runs -type d *]] {
        if {[file tail $folder] ni $corners} {
            error "sweep folder $sweeps holds corner [file tail $folder], which is not among $corners"
        }
    }

    set results [dict create]
    foreach corner $corners {
        set folder [file join $runs $corner]
        if {![file isdirectory $folder]} {
            error "corner $corner is absent from sweep folder $sweeps ($folder is missing)"
        }
        set path [file join $folder $sweep_file]
        set points [read_sweep $path]
        dict set results $corner points $points
        dict set results $corner flatness [flatness $points "sweep file $path"]
    }
    return $results
}

# Format a number for the table without trailing zeros
proc gmplot::show {value} {
    format %.6g $value
}

# Print Gm0 and the worse side's range of each corner
proc gmplot::report {results {channel stdout}} {
    set open 0
    puts $channel [format "%-10s %10s %12s %10s %12s %12s" corner gm0_ns flat_mv side negative_mv positive_mv]
    dict for {corner result} $results {
        set flatness [dict get $result flatness]
        set sides {}
        foreach side {lower upper} {
            set text [show [expr {1e3 * [dict get $flatness $side]}]]
            if {[dict get $flatness ${side}_open]} {
                append text +
                set open 1
            }
            lappend sides $text
        }
        set range [show [expr {1e3 * [dict get $flatness range]}]]
        if {[dict get $flatness open]} {
            append range +
        }
        puts $channel [format "%-10s %10s %12s %10s %12s %12s" $corner [show [expr {1e9 * [dict get $flatness gm0]}]] \
            $range [dict get $flatness side] {*}$sides]
    }
    if {$open} {
        puts $channel "+ Gm stayed within 10 % up to the end of the sweep on that side"
    }
}

# Write the gnuplot data, one block of mV and nS for each corner
proc gmplot::write_data {results path sweeps} {
    set channel [open $path w]
    puts $channel "# generated by doc/plots/gm_vs_vdm.tcl from $sweeps"
    puts $channel "# vdm in mV, Gm in nS, one block for each corner"
    set first 1
    dict for {corner result} $results {
        if {!$first} {
            puts $channel "\n"
        }
        set first 0
        puts $channel "# $corner"
        foreach point [dict get $result points] {
            lassign $point vdm gm
            puts $channel [format "%.6f %.6f" [expr {1e3 * $vdm}] [expr {1e9 * $gm}]]
        }
    }
    close $channel
}

# Write the gnuplot script that draws one curve for each corner
proc gmplot::write_script {results data png path} {
    set colours {#000000 #0060ad #dd181f #009e73 #e69f00 #7f3fbf #56b4e9}
    set curves {}
    set index 0
    dict for {corner result} $results {
        set flatness [dict get $result flatness]
        set range [show [expr {1e3 * [dict get $flatness range]}]]
        if {[dict get $flatness open]} {
            set range "at least $range"
        }
        set title [format "%s: Gm0 %.1f nS, 10 %% range %s mV" $corner [expr {1e9 * [dict get $flatness gm0]}] $range]
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        lappend curves "'$data' index $index using 1:2 with lines linewidth 2 linecolor rgb '$colour' title \"$title\""
        incr index
    }

    set channel [open $path w]
    puts $channel "# generated by doc/plots/gm_vs_vdm.tcl"
    puts $channel "set terminal pngcairo noenhanced size 1000,650 font \"sans,11\""
    puts $channel "set output '$png'"
    puts $channel "set title \"symdiff_ota: Gm against differential input\""
    puts $channel "set xlabel \"VDM (mV)\""
    puts $channel "set ylabel \"Gm (nS)\""
    puts $channel "set grid"
    puts $channel "set key bottom center box opaque"
    puts $channel "set yrange \[0:*\]"
    puts $channel "plot [join $curves ", \\\n     "]"
    close $channel
}

# Run gnuplot on a script, refusing when it is not installed
proc gmplot::run_gnuplot {script png} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed, so $png was not drawn (apt-get install gnuplot-nox)"
    }
    file delete $png
    exec gnuplot $script >@ stdout 2>@ stderr
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
}

proc gmplot::main {arguments} {
    set options [dict create --sweeps build/sweeps/gmsweep --png doc/symdiff_ota_gm.png \
        --work build/plots --limits signoff/symdiff_ota.limits.toml]
    set usage "usage: tclsh doc/plots/gm_vs_vdm.tcl ?--sweeps FOLDER? ?--png FILE? ?--work FOLDER? ?--limits FILE?"
    if {[llength $arguments] % 2} {
        puts stderr $usage
        return 2
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            puts stderr $usage
            return 2
        }
        dict set options $name $value
    }
    set sweeps [dict get $options --sweeps]
    set png [dict get $options --png]
    set work [dict get $options --work]

    if {[catch {
        # read and check every corner
        set corners [corner_names [dict get $options --limits]]
        puts "gm_vs_vdm: reading [llength $corners] corners from $sweeps"
        set results [read_corners $sweeps $corners]
        report $results

        # write the gnuplot inputs and draw
        file mkdir $work [file dirname $png]
        set data [file join $work gm_vs_vdm.dat]
        set script [file join $work gm_vs_vdm.gp]
        write_data $results $data $sweeps
        write_script $results $data $png $script
        puts "gm_vs_vdm: wrote $data and $script"
        run_gnuplot $script $png
        puts "gm_vs_vdm: wrote $png"
    } message]} {
        puts stderr "gm_vs_vdm: $message"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [gmplot::main $argv]
}
