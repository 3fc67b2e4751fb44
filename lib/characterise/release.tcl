# Releases

package require json
package require sha256

namespace eval ::amiflatgm::release {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Blocks released, in order
    variable blocks {symdiff_ota gmc_lowpass}

    variable pending signoff/pending
    variable crossing_folder build/crossings
    variable manifest MANIFEST.sha256
}

# Views of a block, each as {source name}, the source relative to the root
#
# The datasheet's pictures follow it, from the links it holds.
proc ::amiflatgm::release::views {root block} {
    set result [list \
        build/gds/$block.gds $block.gds \
        build/lef/$block.lef $block.lef \
        cells/$block/$block.spice $block.spice \
        build/signoff/$block/netlists/$block.spice ${block}_extracted.spice \
        cells/$block/$block.sym $block.sym \
        cells/$block/$block.sch $block.sch \
        cells/$block/$block.params $block.params \
        doc/$block.md $block.md]
    set datasheet [file join $root doc $block.md]
    if {[file isfile $datasheet]} {
        set channel [open $datasheet]
        set text [read $channel]
        close $channel
        foreach {-> link} [regexp -all -inline {!\[[^\]]*\]\(([^)\s]+)\)} $text] {
            if {[file pathtype $link] ne "relative" || [string match *..* $link]} {
                return -code error "datasheet doc/$block.md links $link, outside doc"
            }
            lappend result doc/$link [file tail $link]
        }
    }
    return $result
}

# Output of git in the root
proc ::amiflatgm::release::git {root args} {
    if {[catch {exec git -C $root {*}$args 2>@1} output]} {
        return -code error "git $args failed in $root: $output"
    }
    return $output
}

# Paths that differ from the commit, untracked files included
proc ::amiflatgm::release::changes {root} {
    set result {}
    foreach line [split [git $root status --porcelain --untracked-files=all] \n] {
        if {[string trim $line] ne ""} {
            lappend result [string range $line 3 end]
        }
    }
    return $result
}

proc ::amiflatgm::release::tracked {root path} {
    expr {![catch {git $root ls-files --error-unmatch -- $path}]}
}

proc ::amiflatgm::release::sha256 {path} {
    ::sha2::sha256 -hex -file $path
}

# Verdict, release flag and inputs of a block's last sign-off run
proc ::amiflatgm::release::read_report {path block} {
    if {![file isfile $path]} {
        return -code error "the last sign-off run of $block left no report ($path is missing)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} report] || [catch {dict size $report}]} {
        return -code error "garbled report: $path cannot be read as JSON"
    }
    foreach key {name verdict release inputs} {
        if {![dict exists $report $key]} {
            return -code error "garbled report: $path has no $key"
        }
    }
    if {![string is boolean -strict [dict get $report release]]} {
        return -code error "garbled report: $path gives release as \"[dict get $report release]\""
    }
    if {[dict get $report name] ne $block} {
        return -code error "garbled report: $path is of [dict get $report name], not of $block"
    }
    if {[catch {dict size [dict get $report inputs]}]} {
        return -code error "garbled report: the inputs of $path are not a table"
    }
    return $report
}

# Rows of a block's configuration that the specification sets
proc ::amiflatgm::release::locked_row {root block name} {
    set config [::amiflatgm::crossings::read_config signoff/$block.toml 0 $root]
    foreach spec [dict get $config specs] {
        if {[dict get $spec name] eq $name} {
            if {[dict get $spec own]} {
                return -code error "row $name is the project's own, and only the specification can mark a row out of reach"
            }
            return $spec
        }
    }
    return -code error "row $name is no row of $block"
}

# Accept a figure that stands as out of reach, or refuse it with the reason
#
# The row of the specification must carry an out_of_reach list, every record
# it names must be committed, the figure must still miss its window and the
# pending row must give it as the last run gave it.
proc ::amiflatgm::release::judge_reach {root block name corner value unit reason} {
    set spec [locked_row $root $block $name]
    if {![dict exists $spec out_of_reach] || ![llength [dict get $spec out_of_reach]]} {
        return -code error "row $name of the specification carries no out_of_reach list"
    }
    set records [dict get $spec out_of_reach]
    foreach record $records {
        if {![tracked $root $record]} {
            return -code error "record $record of row $name is not in the tree"
        }
    }
    set text [::amiflatgm::stretch::figure_text $value $unit]
    if {[::amiflatgm::crossings::margin $spec $value] >= 0} {
        return -code error "row $name meets its window at $corner with $text, so the row is stale"
    }
    if {[string first $text $reason] < 0} {
        return -code error "the row does not give the last run's figure of $name at $corner, $text"
    }
    return "$name at $corner $text, out of reach with [llength $records] records"
}

# Judge a stretch row of a block, amiflatgm:WORD:ROW:CORNER
proc ::amiflatgm::release::judge_stretch {root block name corner reason} {
    set path [file join $root build signoff $block spec values.csv]
    foreach record [::amiflatgm::stretch::read_values $path] {
        if {[dict get $record row] ne $name || [dict get $record corner] ne $corner} {
            continue
        }
        if {[dict get $record netlist] ne "layout"} {
            return -code error "the last sign-off run gives $name at $corner from the [dict get $record netlist] netlist, not after extraction"
        }
        return [judge_reach $root $block $name $corner [dict get $record value] [dict get $record unit] $reason]
    }
    return -code error "the last sign-off run of $block gives no figure of $name at $corner"
}

# Judge a crossing row, amiflatgm:crossings:BLOCK:CORNER, against the last crossing run
proc ::amiflatgm::release::judge_crossing {root block corner reason} {
    variable crossing_folder
    if {![dict exists $::amiflatgm::crossings::blocks $block]} {
        return -code error "block $block has no crossing configuration"
    }
    set config [::amiflatgm::crossings::read_config \
        [dict get $::amiflatgm::crossings::blocks $block] 0 $root]
    if {$corner ni [::amiflatgm::crossings::crossing_corners $config]} {
        return -code error "$corner is no crossing of $block"
    }
    set units [dict create]
    foreach spec [dict get $config specs] {
        dict set units [dict get $spec name] [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    }
    set texts {}
    foreach bench [::amiflatgm::crossings::names [dict get $config benches]] {
        set dir [file join $root $crossing_folder [::amiflatgm::crossings::run_name $block $corner $bench]]
        set run [::amiflatgm::crossings::read_run $dir $config $block $corner $bench]
        dict for {name entry} [dict get $run rows] {
            if {[dict get $entry status] eq "missed"} {
                lappend texts [judge_reach $root $block $name $corner \
                    [dict get $entry value] [dict get $units $name] $reason]
            }
        }
    }
    if {![llength $texts]} {
        return -code error "the last crossing run meets every row of $block at $corner, so the row is stale"
    }
    return [join $texts "; "]
}

# Judge one row of the pending list, returning why it may stand or failing with why not
proc ::amiflatgm::release::judge_row {root key reason} {
    set parts [split $key :]
    if {[lindex $parts 0] ne "amiflatgm"} {
        return -code error "a row of sign-off's own stands"
    }
    set words [dict create]
    dict for {block word} $::amiflatgm::stretch::words {
        dict set words $word $block
    }
    lassign $parts -> word first second
    if {[llength $parts] == 4 && [dict exists $words $word]} {
        return [judge_stretch $root [dict get $words $word] $first $second $reason]
    }
    if {[llength $parts] == 4 && $word eq "crossings"} {
        return [judge_crossing $root $first $second $reason]
    }
    return -code error "only a stretch or crossing row with its figure can stand at a release"
}

# Everything that stops a release of the tree at root, and what was found
#
# The result holds lines and problems. With stage tree only the tree is
# looked at.
proc ::amiflatgm::release::judge {root {stage all}} {
    variable blocks
    variable pending
    set lines {}
    set problems {}

    # Refuse uncommitted changes
    set changed [changes $root]
    if {[llength $changed]} {
        lappend problems "the tree has [llength $changed] uncommitted changes: [join $changed {, }]"
    } else {
        lappend lines "tree clean at [git $root describe --always]"
    }
    if {$stage eq "tree"} {
        return [dict create lines $lines problems $problems files {}]
    }

    # Read the verdict of each block's release run
    set reports [dict create]
    foreach block $blocks {
        set path [file join $root build signoff $block report.json]
        if {[catch {read_report $path $block} report]} {
            lappend problems $report
            continue
        }
        dict set reports $block $report
        if {![dict get $report release]} {
            lappend problems "the last sign-off run of $block was not run with --release"
        } elseif {[dict get $report verdict] ne "PASS"} {
            lappend problems "signoff run --release gave $block SIGNOFF [dict get $report verdict]"
        } else {
            lappend lines "signoff run --release: SIGNOFF PASS $block"
        }
    }

    # Judge every row that stands
    if {[catch {::amiflatgm::crossings::read_pending [file join $root $pending]} rows]} {
        lappend problems $rows
        set rows {}
    }
    foreach row $rows {
        lassign $row key reason
        if {[catch {judge_row $root $key $reason} text]} {
            lappend problems "$key stands: $text"
        } else {
            lappend lines "$key stands as out of reach: $text"
        }
    }

    # Find every view, as sign-off judged it
    set files {}
    foreach block $blocks {
        if {[catch {views $root $block} list]} {
            lappend problems $list
            continue
        }
        set inputs [expr {[dict exists $reports $block] ? [dict get $reports $block inputs] : {}}]
        foreach {source name} $list {
            set path [file join $root $source]
            if {![file isfile $path]} {
                lappend problems "$block has no $source (its $name)"
                continue
            }
            if {[string match build/gds/* $source] || [string match build/lef/* $source]} {
                if {[dict exists $reports $block] && ![dict exists $inputs $source]} {
                    lappend problems "the last sign-off run of $block did not judge $source"
                    continue
                }
            }
            if {[dict exists $inputs $source] && [dict get $inputs $source] ne [sha256 $path]} {
                lappend problems "$source has changed since the last sign-off run of $block judged it"
                continue
            }
            lappend files $block $source $name
        }
    }
    return [dict create lines $lines problems $problems files $files]
}

# Write the release folder, its manifest and its tarball under out
#
# The tarball takes the commit's time and no owner, so the same commit
# gives the same bytes.
proc ::amiflatgm::release::write {root out files} {
    variable manifest
    set version [git $root describe --always]
    set name amiflatgm-$version
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder

    # Copy each view under its block
    set sums {}
    foreach {block source target} $files {
        file mkdir [file join $folder $block]
        file copy -force [file join $root $source] [file join $folder $block $target]
        lappend sums "[sha256 [file join $folder $block $target]]  $block/$target"
    }
    set channel [open [file join $folder $manifest] w]
    puts $channel [join [lsort -index 1 $sums] \n]
    close $channel

    # Pack the folder
    set stamp [git $root log -1 --format=%ct]
    set tarball [file join $out $name.tar.gz]
    exec tar --sort=name --owner=0 --group=0 --numeric-owner --mtime=@$stamp \
        -C $out -cf - $name | gzip -n > $tarball
    return [dict create version $version folder $folder tarball $tarball sha256 [sha256 $tarball]]
}
