# Supply probe of the symmetric-diffusor cell

# Run from the top of the repository: tclsh benches/probes/supply.tcl ?FOLDER?
lappend auto_path [file join [pwd] lib]
package require amiflatgm

set folder [expr {[llength $argv] ? [lindex $argv 0] : "build/probes/supply"}]
set kit [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]
set scheme symmetric_diffusors

# Each probe moves one voltage from the one before: supply, common mode, output
set probes {
    low      1.62 0.81 0.81
    supply   1.98 0.81 0.81
    common   1.98 0.99 0.81
    output   1.98 0.99 0.99
}

# Write each deck from the ratio sweep's dc bench at ss and -20 C
set text [::amiflatgm::sweep::bench_body benches/ratio_sweep/dcspan.spice]
set cell [::amiflatgm::study::cell $scheme]
set rows {}
foreach {name vdd vcm vout} $probes {
    set body [::amiflatgm::study::body $text $scheme $cell]
    set body [::amiflatgm::study::replace [split $body \n] "Vcm cm GND " "Vcm cm GND $vcm"]
    set body [join [::amiflatgm::study::replace $body "Vout out GND " "Vout out GND $vout"] \n]
    set deck [::amiflatgm::study::deck $scheme ss_cold $cell $body $kit]
    set deck [string map [list ".param vdd=1.62 " ".param vdd=$vdd "] $deck]
    set dir [file join $folder $name]
    file delete -force $dir
    file mkdir $dir
    set channel [open [file join $dir run.spice] w]
    puts -nonewline $channel $deck
    close $channel

    # Run it and read Gm0, the band and the tail current at zero input
    puts "supply: running $name at $vdd V, common mode $vcm V, output $vout V"
    ::amiflatgm::fit::ngspice $dir $name
    set found [::amiflatgm::study::read_dc $dir]
    lappend rows [list $name $vdd $vcm $vout [dict get $found gm0_ns] [dict get $found band_mv] [dict get $found tail_na]]
}

# Print each probe against the one before
set previous ""
foreach row $rows {
    lassign $row name vdd vcm vout gm0 band tail
    set change ""
    if {$previous ne ""} {
        lassign $previous -> -> -> -> gm0_before band_before tail_before
        set change [format ", against the one before Gm0 %+.2f %%, band %+.2f %%, tail %+.2f %%" \
            [expr {100.0 * ($gm0 / $gm0_before - 1.0)}] [expr {100.0 * ($band / $band_before - 1.0)}] \
            [expr {100.0 * ($tail / $tail_before - 1.0)}]]
    }
    puts [format "supply: %-7s vdd %.2f V, vcm %.2f V, vout %.2f V: Gm0 %.2f nS, band %.2f mV, tail %.3f nA%s" \
        $name $vdd $vcm $vout $gm0 $band $tail $change]
    set previous $row
}
