# amiflatgm package index
package ifneeded amiflatgm 0.1 [list apply {{dir} {
    foreach file {schemes flat range fit point early size views topology cells filter verify band cli} {
        source [file join $dir $file.tcl]
    }
    package provide amiflatgm 0.1
}} $dir]
