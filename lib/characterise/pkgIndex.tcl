# amiflatgm::characterise package index
package ifneeded amiflatgm::characterise 0.1 [list apply {{dir} {
    package require amiflatgm 0.1
    foreach file {sweep crossings stretch release study topocheck cli} {
        source [file join $dir $file.tcl]
    }
    package provide amiflatgm::characterise 0.1
}} $dir]
