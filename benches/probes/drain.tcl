# Drain probe of the symmetric-diffusor cell: which drain moves its band with the supply

# Run from the top of the repository: tclsh benches/probes/drain.tcl ?FOLDER?
# Each probe runs the ratio sweep's dc bench at ss and -20 C with the
# common mode and the output at 0.81 V. The drain of XM1 is lifted by a
# source in series in a copy of the scheme cell's netlist, so that it moves
# alone, without the load.
lappend auto_path [file join [pwd] lib]
package require amiflatgm

set folder [expr {[llength $argv] ? [lindex $argv 0] : "build/probes/drain"}]
set kit [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]
set scheme symmetric_diffusors

# name, supply, lift of XM1's drain, output
set probes {
    low      1.62 0    0.81
    drain    1.62 0.36 0.81
    supply   1.98 0    0.81
    output   1.62 0    0.99
    both     1.62 0.18 0.99
}

set text [::amiflatgm::sweep::bench_body benches/ratio_sweep/dcspan.spice]
set cell [::amiflatgm::study::cell $scheme]
set channel [open [dict get $cell netlist]]
set netlist [read $channel]
close $channel
if {![regsub -line {^XM1 d1 } $netlist {XM1 d1x } netlist]} {
    puts stderr "drain: the cell's netlist has no XM1 on d1"
    exit 1
}
set rows {}
foreach {name vdd lift vout} $probes {
    set dir [file join $folder $name]
    file delete -force $dir
    file mkdir $dir
    set copy [string map [list ".ends" "Vlift d1x d1 $lift\n.ends"] $netlist]
    set channel [open [file join $dir cell.spice] w]
    puts -nonewline $channel "* written by benches/probes/drain.tcl, XM1's drain lifted by $lift V\n$copy"
    close $channel
    set body [::amiflatgm::study::body $text $scheme $cell]
    set body [::amiflatgm::study::replace [split $body \n] "Vcm cm GND " "Vcm cm GND 0.81"]
    set body [join [::amiflatgm::study::replace $body "Vout out GND " "Vout out GND $vout"] \n]
    set deck [::amiflatgm::study::deck $scheme ss_cold [dict replace $cell netlist [file normalize [file join $dir cell.spice]]] $body $kit]
    set deck [string map [list ".param vdd=1.62 " ".param vdd=$vdd "] $deck]
    set channel [open [file join $dir run.spice] w]
    puts -nonewline $channel $deck
    close $channel
    puts "drain: running $name at $vdd V, XM1's drain lifted $lift V, output $vout V"
    ::amiflatgm::fit::ngspice $dir $name
    set found [::amiflatgm::study::read_dc $dir]
    lappend rows [list $name $vdd $lift $vout {*}[dict values [dict filter $found key gm0_ns band_mv lower_mv upper_mv tail_na]]]
}

foreach row $rows {
    lassign $row name vdd lift vout gm0 band lower upper tail
    puts [format "drain: %-7s vdd %.2f V, lift %.2f V, vout %.2f V: Gm0 %.2f nS, band %.2f mV (lower %.2f, upper %.2f), tail %.3f nA" \
        $name $vdd $lift $vout $gm0 $band $lower $upper $tail]
}
