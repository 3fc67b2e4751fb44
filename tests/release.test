# Release tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm
package require amiflatgm::characterise

set root [pwd]
set tool [file join $root bin amiflatgm]

# Figures of the filter's cutoff at each corner of the last sign-off run
set cutoffs {tt 943.16 ss_cold 887.14 ss_hot 951.40 ff_cold 930.17 ff_hot 988.78
    ss_cold_caphigh 794.05 ff_hot_caplow 1112.21}

# Figures of the filter's untrimmed cutoff at each crossing that misses, in the last crossing run
set crossing_cutoffs {fs_cold_low 881.91 ff_hot_low_caphigh 867.59 ff_hot_high_caphigh 885.02}

# Records that mark the cutoff row out of reach in a copy
set records {doc/attempts/cutoff_sizing.md doc/attempts/cutoff_centred.md doc/attempts/cutoff_third.md}

# Make a scratch folder under the system's temporary folder
close [file tempfile scratch release]
file delete $scratch
file mkdir $scratch

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc git_in {copy args} {
    exec git -C $copy -c user.name=tests -c user.email=tests@localhost -c init.defaultBranch=main {*}$args 2>@1
}

# Copy the project's tracked files once, as the working tree holds them
set base [file join $scratch base]
foreach path [split [exec git -C $root ls-files] \n] {
    if {[file isfile [file join $root $path]]} {
        file mkdir [file dirname [file join $base $path]]
        file copy [file join $root $path] [file join $base $path]
    }
}

# Commit every change of a copy
proc commit {copy} {
    git_in $copy add -A
    git_in $copy commit -q -m "copy for a release test"
}

# Fresh copy of the project in a repository of its own
proc project_copy {name} {
    global base scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file copy $base $copy
    git_in $copy init -q
    commit $copy
    return $copy
}

# JSON report of a sign-off run that judged a block's GDS and LEF
proc report_text {copy block {verdict PASS} {release true} {name ""}} {
    if {$name eq ""} {
        set name $block
    }
    set inputs {}
    foreach path [list build/gds/$block.gds build/lef/$block.lef cells/$block/$block.spice] {
        lappend inputs "\"$path\": \"[::sha2::sha256 -hex -file [file join $copy $path]]\""
    }
    return "{\"version\": \"1.6c\", \"name\": \"$name\", \"verdict\": \"$verdict\", \"release\": $release, \"not_run\": \[\], \"inputs\": {[join $inputs {, }]}}\n"
}

# Write what make release builds and sign-off leaves, for both blocks
proc fake_build {copy {changes {}}} {
    global cutoffs
    foreach block {symdiff_ota gmc_lowpass} {
        spit $copy/build/gds/$block.gds "GDS of $block\n"
        spit $copy/build/lef/$block.lef "LEF of $block\n"
        spit $copy/build/signoff/$block/netlists/$block.spice "* $block, extracted\n.subckt $block\n.ends\n"
        spit $copy/build/signoff/$block/report.json [report_text $copy $block]
    }
    set figures [dict merge $cutoffs $changes]
    set lines [list row,where,value,unit,netlist]
    dict for {corner value} $figures {
        lappend lines "cutoff,$corner,$value,Hz,layout" "thd,$corner,0.15,%,layout"
    }
    spit $copy/build/signoff/gmc_lowpass/spec/values.csv "[join $lines \n]\n"
}

# Take the out_of_reach list off the filter's cutoff row in a copy's specification
proc drop_out_of_reach {copy} {
    set path $copy/signoff/gmc_lowpass.limits.toml
    set text [slurp $path]
    if {![regsub -line {^out_of_reach = \[.*\]\n} $text {} text]} {
        error "$path carries no out_of_reach list"
    }
    spit $path $text
}

# Mark the filter's cutoff row out of reach in a copy's specification, with the records named
proc mark_out_of_reach {copy names} {
    drop_out_of_reach $copy
    set path $copy/signoff/gmc_lowpass.limits.toml
    set quoted [join [lmap name $names {string cat \" $name \"}] {, }]
    set text [string map [list "name = \"cutoff\"\n" "name = \"cutoff\"\nout_of_reach = \[$quoted\]\n"] [slurp $path]]
    spit $path $text
}

# Keep only some rows of a copy's pending list, in its own words
proc keep_rows {copy keys {extra {}}} {
    set kept {}
    foreach line [split [slurp $copy/signoff/pending] \n] {
        if {[regexp {^(\S+)} $line -> key] && $key in $keys} {
            lappend kept $line
        }
    }
    spit $copy/signoff/pending "[join [concat $kept $extra] \n]\n"
}

# Copy whose cutoff rows stand as out of reach and which may be released
proc accepted_copy {name {keep {}}} {
    global records
    set copy [project_copy $name]
    mark_out_of_reach $copy $records
    foreach record $records {
        spit $copy/$record "# Attempt at the cutoff row\n"
    }
    keep_rows $copy [concat {amiflatgm:filter:cutoff:ss_cold amiflatgm:filter:cutoff:ss_cold_caphigh amiflatgm:filter:cutoff:ff_hot_caplow} $keep]
    commit $copy
    fake_build $copy
    return $copy
}

# Run the release of a copy and return its exit code and output
proc release {copy args} {
    global tool
    set code [catch {exec tclsh $tool release --root $copy {*}$args 2>@1} output]
    return [list $code $output]
}

# Lines of the output that refuse
proc refusals {output} {
    lmap line [split $output \n] {
        expr {[string match "release: refused, *" $line] ? $line : [continue]}
    }
}

# Write the runs of a crossing with the cutoff given
proc crossing_runs {copy corner cutoff} {
    set folder $copy/build/crossings/gmc_lowpass/$corner
    set figures [dict create \
        ac [list passband_gain -0.05 dB 0.45 peaking 1e-05 dB 0.49999 cutoff $cutoff Hz ""] \
        thd [list thd 0.15 % 0.85] \
        op [list supply_current 40.1 nA 19.9 bias_delivered 40.1 nA 10.1 output_offset -0.12 mV 4.88] \
        trim [list cutoff_trimmed 1001.2 Hz 98.8]]
    dict for {bench rows} $figures {
        set values [list row,where,value,unit,netlist]
        set log [list "$bench $corner: done"]
        foreach {row value unit margin} $rows {
            lappend values "$row,$corner,$value,$unit,layout"
            if {$row eq "cutoff"} {
                set word [expr {$value >= 900 && $value <= 1100 ? "met" : "missed"}]
            } else {
                set word met
            }
            lappend log "row $row, $word: $value $unit at $corner"
        }
        spit $folder/$bench/sim/spec/values.csv "[join $values \n]\n"
        spit $folder/$bench/run.log "[join $log \n]\nNot a sign-off.\n"
    }
}

# Rows that stand

test review-DR11-1 {the project as committed is refused, and every row of its pending list is named, the cutoff rows as out of reach} -body {
    set copy [project_copy committed]
    fake_build $copy
    lassign [release $copy] code output
    set keys [::amiflatgm::crossings::pending_keys $copy/signoff/pending]
    set unnamed {}
    set standing {}
    foreach key $keys {
        if {[string match "*release: refused, $key stands: *" $output]} {
            continue
        }
        if {[string match "*$key stands as out of reach: *" $output]} {
            lappend standing $key
            continue
        }
        lappend unnamed $key
    }
    list $code [expr {[llength $keys] > 0}] $unnamed $standing [file exists $copy/build/release]
} -result {1 1 {} {amiflatgm:filter:cutoff:ss_cold amiflatgm:filter:cutoff:ss_cold_caphigh amiflatgm:filter:cutoff:ff_hot_caplow} 0}

test review-DR11-2 {one own row that gives no figure is refused and named, in a copy that could otherwise be released} -body {
    set copy [accepted_copy own_row]
    spit $copy/signoff/pending "[slurp $copy/signoff/pending]amiflatgm:miss:example   a case that fails\n"
    commit $copy
    fake_build $copy
    lassign [release $copy] code output
    list $code [refusals $output]
} -result {1 {{release: refused, amiflatgm:miss:example stands: only a stretch or crossing row with its figure can stand at a release}}}

test review-DR11-3 {a row of sign-off's own is refused} -body {
    set copy [accepted_copy block_row]
    spit $copy/signoff/pending "[slurp $copy/signoff/pending]gmc_lowpass:spec:cutoff   untrimmed\n"
    commit $copy
    fake_build $copy
    lassign [release $copy] code output
    list $code [refusals $output]
} -result {1 {{release: refused, gmc_lowpass:spec:cutoff stands: a row of sign-off's own stands}}}

test release-pending-1 {a garbled pending list is refused} -body {
    set copy [accepted_copy garbled_pending]
    spit $copy/signoff/pending "[slurp $copy/signoff/pending]amiflatgm:filter:cutoff:tt\n"
    commit $copy
    fake_build $copy
    lassign [release $copy] code output
    list $code [refusals $output]
} -match glob -result {1 {{release: refused, pending list */signoff/pending line 4 is not a key and a reason: amiflatgm:filter:cutoff:tt}}}

# The tree

test release-tree-1 {a tracked file changed since the commit is refused and named} -body {
    set copy [accepted_copy dirty]
    spit $copy/README.md "[slurp $copy/README.md]\nOne more line.\n"
    lassign [release $copy] code output
    list $code [refusals $output]
} -result {1 {{release: refused, the tree has 1 uncommitted changes: README.md}}}

test release-tree-2 {an untracked file is refused and named, and the tree stage alone refuses it too} -body {
    set copy [accepted_copy untracked]
    spit $copy/doc/notes.md "Notes\n"
    lassign [release $copy] code output
    lassign [release $copy --stage tree] tree_code tree_output
    list $code [refusals $output] $tree_code [refusals $tree_output]
} -result {1 {{release: refused, the tree has 1 uncommitted changes: doc/notes.md}} 1 {{release: refused, the tree has 1 uncommitted changes: doc/notes.md}}}

test release-tree-3 {the tree stage passes a clean tree and writes nothing} -body {
    set copy [project_copy clean_tree]
    lassign [release $copy --stage tree] code output
    list $code [regexp {release: tree clean at [0-9a-f]{7}} $output] [file exists $copy/build/release]
} -result {0 1 0}

test release-cli-1 {an unknown stage fails} -body {
    release [file join $scratch base] --stage views
} -match glob -result {1 {amiflatgm: unknown stage "views", expected tree or all*}}

# Views

test release-view-1 {a missing LEF is refused and named} -body {
    set copy [accepted_copy no_lef]
    file delete $copy/build/lef/gmc_lowpass.lef
    lassign [release $copy] code output
    list $code [refusals $output]
} -result {1 {{release: refused, gmc_lowpass has no build/lef/gmc_lowpass.lef (its gmc_lowpass.lef)}}}

test release-view-2 {a missing extracted netlist and a missing datasheet are both named} -body {
    set copy [accepted_copy no_netlist]
    file delete $copy/build/signoff/symdiff_ota/netlists/symdiff_ota.spice
    file delete $copy/doc/gmc_lowpass.md
    commit $copy
    lassign [release $copy] code output
    list $code [refusals $output]
} -result {1 {{release: refused, symdiff_ota has no build/signoff/symdiff_ota/netlists/symdiff_ota.spice (its symdiff_ota_extracted.spice)} {release: refused, gmc_lowpass has no doc/gmc_lowpass.md (its gmc_lowpass.md)}}}

test release-view-3 {a GDS that changed after sign-off judged it is refused} -body {
    set copy [accepted_copy changed_gds]
    spit $copy/build/gds/symdiff_ota.gds "GDS of symdiff_ota, drawn again\n"
    lassign [release $copy] code output
    list $code [refusals $output]
} -result {1 {{release: refused, build/gds/symdiff_ota.gds has changed since the last sign-off run of symdiff_ota judged it}}}

test release-view-4 {a LEF that sign-off did not judge is refused} -body {
    set copy [accepted_copy unjudged_lef]
    set text [report_text $copy gmc_lowpass]
    regsub {"build/lef/gmc_lowpass.lef": "[0-9a-f]+", } $text {} text
    spit $copy/build/signoff/gmc_lowpass/report.json $text
    lassign [release $copy] code output
    list $code [refusals $output]
} -result {1 {{release: refused, the last sign-off run of gmc_lowpass did not judge build/lef/gmc_lowpass.lef}}}

# Sign-off reports

test release-report-1 {a block without a sign-off report is refused} -body {
    set copy [accepted_copy no_report]
    file delete $copy/build/signoff/symdiff_ota/report.json
    lassign [release $copy] code output
    list $code [refusals $output]
} -match glob -result {1 {{release: refused, the last sign-off run of symdiff_ota left no report (*/build/signoff/symdiff_ota/report.json is missing)}}}

test release-report-2 {a garbled report is refused} -body {
    set copy [accepted_copy garbled_report]
    spit $copy/build/signoff/symdiff_ota/report.json "\{\"name\": \"symdiff_ota\", \"verdict\": \n"
    lassign [release $copy] code output
    list $code [refusals $output]
} -match glob -result {1 {{release: refused, garbled report: */report.json cannot be read as JSON}}}

test release-report-3 {a run that failed, one that was not a release run and one with no flag are refused} -body {
    set copy [accepted_copy failed_report]
    spit $copy/build/signoff/symdiff_ota/report.json [report_text $copy symdiff_ota FAIL]
    spit $copy/build/signoff/gmc_lowpass/report.json [report_text $copy gmc_lowpass PASS false]
    lassign [release $copy] code output
    spit $copy/build/signoff/gmc_lowpass/report.json [report_text $copy gmc_lowpass PASS null]
    lassign [release $copy] null_code null_output
    list $code [refusals $output] $null_code [lindex [refusals $null_output] end]
} -match glob -result {1 {{release: refused, signoff run --release gave symdiff_ota SIGNOFF FAIL} {release: refused, the last sign-off run of gmc_lowpass was not run with --release}} 1 {release: refused, garbled report: */gmc_lowpass/report.json gives release as "null"}}

test release-report-4 {a report of another block is refused} -body {
    set copy [accepted_copy other_report]
    spit $copy/build/signoff/gmc_lowpass/report.json [report_text $copy gmc_lowpass PASS true symdiff_ota]
    lassign [release $copy] code output
    list $code [refusals $output]
} -match glob -result {1 {{release: refused, garbled report: */gmc_lowpass/report.json is of symdiff_ota, not of gmc_lowpass}}}

# Rows out of reach

test review-DR22-1 {a row whose records all exist and whose figures match is accepted and released} -body {
    set copy [accepted_copy accepted]
    lassign [release $copy] code output
    set version [git_in $copy describe --always]
    set folder $copy/build/release/amiflatgm-$version
    list $code [refusals $output] \
        [regexp {amiflatgm:filter:cutoff:ss_cold stands as out of reach: cutoff at ss_cold 887.14 Hz, out of reach with 3 records} $output] \
        [regexp {amiflatgm:filter:cutoff:ss_cold_caphigh stands as out of reach: cutoff at ss_cold_caphigh 794.05 Hz} $output] \
        [lsort [glob -tails -directory $folder/gmc_lowpass *]] \
        [lsort [glob -tails -directory $folder/symdiff_ota *]] \
        [file isfile $copy/build/release/amiflatgm-$version.tar.gz]
} -result {0 {} 1 1 {gmc_lowpass.gds gmc_lowpass.lef gmc_lowpass.md gmc_lowpass.params gmc_lowpass.sch gmc_lowpass.spice gmc_lowpass.sym gmc_lowpass_bode.png gmc_lowpass_bode_trimmed.png gmc_lowpass_extracted.spice gmc_lowpass_layout.png} {crossings.png symdiff_ota.gds symdiff_ota.lef symdiff_ota.md symdiff_ota.params symdiff_ota.sch symdiff_ota.spice symdiff_ota.sym symdiff_ota_extracted.spice symdiff_ota_gm.png} 1}

test review-DR22-2 {a record that is missing is refused and named} -body {
    set copy [accepted_copy missing_record]
    file delete $copy/doc/attempts/cutoff_third.md
    commit $copy
    fake_build $copy
    lassign [release $copy] code output
    list $code [refusals $output]
} -result {1 {{release: refused, amiflatgm:filter:cutoff:ss_cold stands: record doc/attempts/cutoff_third.md of row cutoff is not in the tree} {release: refused, amiflatgm:filter:cutoff:ss_cold_caphigh stands: record doc/attempts/cutoff_third.md of row cutoff is not in the tree} {release: refused, amiflatgm:filter:cutoff:ff_hot_caplow stands: record doc/attempts/cutoff_third.md of row cutoff is not in the tree}}}

test review-DR22-3 {a record that is there but ignored by git is not in the tree} -body {
    set copy [accepted_copy ignored_record]
    set path $copy/signoff/gmc_lowpass.limits.toml
    spit $path [string map {cutoff_third.md cutoff_third.log} [slurp $path]]
    spit $copy/doc/attempts/cutoff_third.log "Attempt\n"
    commit $copy
    lassign [release $copy] code output
    list $code [lindex [refusals $output] 0]
} -result {1 {release: refused, amiflatgm:filter:cutoff:ss_cold stands: record doc/attempts/cutoff_third.log of row cutoff is not in the tree}}

test review-DR22-4 {a figure that differs from the last run's is refused, above and below} -body {
    set copy [accepted_copy differs]
    fake_build $copy {ss_cold 885.10 ss_cold_caphigh 792.24}
    lassign [release $copy] code output
    list $code [refusals $output]
} -result {1 {{release: refused, amiflatgm:filter:cutoff:ss_cold stands: the row does not give the last run's figure of cutoff at ss_cold, 885.10 Hz} {release: refused, amiflatgm:filter:cutoff:ss_cold_caphigh stands: the row does not give the last run's figure of cutoff at ss_cold_caphigh, 792.24 Hz}}}

test review-DR22-5 {a row of the specification without an out_of_reach list is refused} -body {
    set copy [accepted_copy no_list]
    drop_out_of_reach $copy
    commit $copy
    lassign [release $copy] code output
    list $code [lindex [refusals $output] 0]
} -result {1 {release: refused, amiflatgm:filter:cutoff:ss_cold stands: row cutoff of the specification carries no out_of_reach list}}

test review-DR22-6 {a list in the project's own configuration does not count} -body {
    set copy [accepted_copy own_list]
    spit $copy/signoff/gmc_lowpass.toml "[slurp $copy/signoff/gmc_lowpass.toml]\n\[\[spec\]\]\nname = \"cutoff_own\"\nfigure = \"ac.fc_hz\"\nmin = 950\nstretch = true\nunit = \"Hz\"\nout_of_reach = \[\"doc/attempts/cutoff_sizing.md\"\]\n"
    spit $copy/signoff/pending "[slurp $copy/signoff/pending]amiflatgm:filter:cutoff_own:tt   934.71 Hz at tt\n"
    commit $copy
    set lines [split [slurp $copy/build/signoff/gmc_lowpass/spec/values.csv] \n]
    spit $copy/build/signoff/gmc_lowpass/spec/values.csv "[join [lrange $lines 0 end-1] \n]\ncutoff_own,tt,934.71,Hz,layout\n"
    lassign [release $copy] code output
    list $code [refusals $output]
} -result {1 {{release: refused, amiflatgm:filter:cutoff_own:tt stands: row cutoff_own is the project's own, and only the specification can mark a row out of reach}}}

test review-DR22-7 {a row whose figure now meets its window is stale} -body {
    set copy [accepted_copy stale]
    fake_build $copy {ss_cold 900.00}
    lassign [release $copy] code output
    list $code [refusals $output]
} -result {1 {{release: refused, amiflatgm:filter:cutoff:ss_cold stands: row cutoff meets its window at ss_cold with 900.00 Hz, so the row is stale}}}

test review-DR22-8 {a figure from the schematic and a run without the figure are refused} -body {
    set copy [accepted_copy schematic]
    set path $copy/build/signoff/gmc_lowpass/spec/values.csv
    spit $path [string map {cutoff,ss_cold,887.14,Hz,layout cutoff,ss_cold,887.14,Hz,schematic cutoff,ss_cold_caphigh,794.05,Hz,layout cutoff,ss_hot_other,794.05,Hz,layout} [slurp $path]]
    lassign [release $copy] code output
    list $code [refusals $output]
} -result {1 {{release: refused, amiflatgm:filter:cutoff:ss_cold stands: the last sign-off run gives cutoff at ss_cold from the schematic netlist, not after extraction} {release: refused, amiflatgm:filter:cutoff:ss_cold_caphigh stands: the last sign-off run of gmc_lowpass gives no figure of cutoff at ss_cold_caphigh}}}

test review-DR22-9 {a run with garbled figures is refused} -body {
    set copy [accepted_copy garbled_values]
    spit $copy/build/signoff/gmc_lowpass/spec/values.csv "row,where,value,unit,netlist\ncutoff,ss_cold,885.1x,Hz,layout\n"
    lassign [release $copy] code output
    list $code [lindex [refusals $output] 0]
} -match glob -result {1 {release: refused, amiflatgm:filter:cutoff:ss_cold stands: garbled figures: */values.csv line 2 gives cutoff "885.1x"}}

# The committed specification and pending list

test release-spec-1 {the committed specification accepts every committed cutoff row with the run's figure, and refuses one a hundredth off} -body {
    set figures [dict merge $cutoffs $crossing_cutoffs]
    set accepted {}
    set refused {}
    foreach row [::amiflatgm::crossings::read_pending [file join $root signoff pending]] {
        lassign $row key reason
        if {![regexp {^amiflatgm:(?:filter:cutoff|crossings:gmc_lowpass):([a-z_]+)$} $key -> corner]} {
            continue
        }
        set figure [dict get $figures $corner]
        lappend accepted [::amiflatgm::release::judge_reach $root gmc_lowpass cutoff $corner $figure Hz $reason]
        lappend refused [catch {::amiflatgm::release::judge_reach $root gmc_lowpass cutoff $corner \
            [expr {$figure + 0.01}] Hz $reason}]
    }
    list [llength $accepted] [lsort -unique [regsub -all {[a-z_]+ [0-9.]+ Hz} $accepted {CORNER FIGURE}]] $refused
} -result {6 {{cutoff at CORNER FIGURE, out of reach with 3 records}} {1 1 1 1 1 1}}

# Crossing rows out of reach

test review-DR22-10 {a crossing row is accepted against the crossing run, and refused when the run's figure differs} -body {
    set copy [accepted_copy crossing amiflatgm:crossings:gmc_lowpass:fs_cold_low]
    crossing_runs $copy fs_cold_low 881.91
    lassign [release $copy] code output
    crossing_runs $copy fs_cold_low 881.89
    lassign [release $copy] other_code other_output
    list $code [regexp {amiflatgm:crossings:gmc_lowpass:fs_cold_low stands as out of reach: cutoff at fs_cold_low 881.91 Hz} $output] \
        $other_code [refusals $other_output]
} -result {0 1 1 {{release: refused, amiflatgm:crossings:gmc_lowpass:fs_cold_low stands: the row does not give the last run's figure of cutoff at fs_cold_low, 881.89 Hz}}}

test review-DR22-11 {a crossing row without a crossing run, and one whose run meets every row, are refused} -body {
    set copy [accepted_copy crossing_missing amiflatgm:crossings:gmc_lowpass:fs_cold_low]
    lassign [release $copy] code output
    crossing_runs $copy fs_cold_low 905.00
    lassign [release $copy] met_code met_output
    list $code [refusals $output] $met_code [refusals $met_output]
} -match glob -result {1 {{release: refused, amiflatgm:crossings:gmc_lowpass:fs_cold_low stands: run folder */build/crossings/gmc_lowpass/fs_cold_low/ac holds no figure (*values.csv is missing)}} 1 {{release: refused, amiflatgm:crossings:gmc_lowpass:fs_cold_low stands: the last crossing run meets every row of gmc_lowpass at fs_cold_low, so the row is stale}}}

test review-DR22-12 {a crossing row of a corner that is no crossing is refused} -body {
    set copy [accepted_copy crossing_corner]
    spit $copy/signoff/pending "[slurp $copy/signoff/pending]amiflatgm:crossings:gmc_lowpass:tt_warm   900.00 Hz\n"
    commit $copy
    lassign [release $copy] code output
    list $code [refusals $output]
} -result {1 {{release: refused, amiflatgm:crossings:gmc_lowpass:tt_warm stands: tt_warm is no crossing of gmc_lowpass}}}

# Manifest and tarball

test release-manifest-1 {the manifest agrees with sha256sum of the same files and covers every file} -body {
    set copy [accepted_copy manifest]
    lassign [release $copy] code output
    set folder $copy/build/release/amiflatgm-[git_in $copy describe --always]
    set checked [exec sh -c "cd '$folder' && sha256sum -c MANIFEST.sha256"]
    set listed [lsort [lmap line [split [string trim [slurp $folder/MANIFEST.sha256]] \n] {lindex $line 1}]]
    set files [lsort [lmap path [exec sh -c "cd '$folder' && find . -type f ! -name MANIFEST.sha256"] {string range $path 2 end}]]
    set hand [lindex [exec sha256sum $folder/gmc_lowpass/gmc_lowpass.params] 0]
    list $code [llength [regexp -all -inline {: OK} $checked]] [expr {$listed eq $files}] \
        [string match "$hand  gmc_lowpass/gmc_lowpass.params*" [exec grep gmc_lowpass.params $folder/MANIFEST.sha256]]
} -result {0 21 1 1}

test release-manifest-2 {the tarball holds the folder, and a second release of the commit gives the same bytes} -body {
    set copy [accepted_copy tarball]
    release $copy
    set version [git_in $copy describe --always]
    set tarball $copy/build/release/amiflatgm-$version.tar.gz
    set first [::sha2::sha256 -hex -file $tarball]
    after 1100
    release $copy
    set entries [lsort [split [exec tar -tzf $tarball] \n]]
    list [expr {$first eq [::sha2::sha256 -hex -file $tarball]}] \
        [expr {"amiflatgm-$version/MANIFEST.sha256" in $entries}] \
        [expr {"amiflatgm-$version/gmc_lowpass/gmc_lowpass.gds" in $entries}]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
