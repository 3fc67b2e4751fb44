# Corner crossing tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

lappend auto_path [file join [pwd] lib]
package require amiflatgm
package require amiflatgm::characterise

set cases tests/cases/crossings
set config_path $cases/crossing.toml
set config [::amiflatgm::crossings::read_config $config_path]
set points [::amiflatgm::point::read_table [file join benches fit point.tsv]]
set fits [::amiflatgm::fit::read_table [file join benches fit fits.tsv]]
set parameters [::amiflatgm::views::read_parameters [file join cells symdiff_ota symdiff_ota.params]]

# Make a run folder under the system's temporary folder
close [file tempfile run_folder crossings]
file delete $run_folder
file mkdir $run_folder

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures of a passing block at every corner
set good [dict create \
    tt {supply_current 19.77 bias_delivered 19.77 linear_range 53.5 gm_vs_tool -2.21 offset_mean -0.01 gm0_ns 175.2} \
    ss_cold {supply_current 19.08 bias_delivered 19.08 linear_range 45.5 gm_vs_tool -4.99 offset_mean -1.08 gm0_ns 195.4} \
    fs_cold_low {supply_current 19.08 bias_delivered 19.08 linear_range 46 gm_vs_tool -5.19 offset_mean 0.5 gm0_ns 194.9} \
    sf_hot_high {supply_current 20.35 bias_delivered 20.35 linear_range 61.5 gm_vs_tool 0.37 offset_mean 1.3 gm0_ns 154.5}]

# Write the folders of every run as signoff sim leaves them
#
# figures maps each corner to its row values and the printed gm0_ns. A
# verdict given in words maps "corner row" to the word that signoff prints.
proc write_runs {name figures {words {}}} {
    global run_folder config
    set folder [file join $run_folder $name]
    file delete -force $folder
    foreach item [::amiflatgm::crossings::plan block $config] {
        lassign $item block corner bench
        set dir [file join $folder [::amiflatgm::crossings::run_name {*}$item]]
        set log {}
        set values [list row,where,value,unit,netlist]
        foreach spec [::amiflatgm::crossings::bench_rows $config] {
            set row [dict get $spec name]
            if {[lindex [split [dict get $spec figure] .] 0] ne $bench} {
                continue
            }
            set value [dict get $figures $corner $row]
            set margin [::amiflatgm::crossings::margin $spec $value]
            set word [expr {$margin eq "" ? "measured" : ($margin >= 0 ? "met" : "missed")}]
            if {[dict exists $words "$corner $row"]} {
                set word [dict get $words "$corner $row"]
            }
            set where $corner
            if {[dict exists $spec samples]} {
                set where "\"$corner, [dict get $spec statistic] of [dict get $spec samples] samples\""
            }
            lappend log "row $row, $word: $value [dict get $spec unit] at $corner"
            lappend values "$row,$where,$value,[dict get $spec unit],layout"
        }
        spit [file join $dir run.log] "$bench $corner: done\n[join $log \n]\nNot a sign-off.\n"
        spit [file join $dir sim spec values.csv] "[join $values \n]\n"
        set printed {}
        if {$bench eq "gmtool"} {
            lappend printed "gm0_ns = [dict get $figures $corner gm0_ns]"
        }
        if {$bench eq "dc"} {
            lappend printed "gm0_ns = [dict get $figures $corner gm0_ns]" "flat_mv = [dict get $figures $corner linear_range]"
        }
        if {$bench ne "offset"} {
            spit [file join $dir sim spec $bench $corner run.log] "Circuit: $bench\n[join $printed \n]\n"
        }
    }
    return $folder
}

# Figures of the good block with some values changed, as {corner row value} triples
proc changed {args} {
    global good
    set figures $good
    foreach {corner row value} $args {
        dict set figures $corner $row $value
    }
    return $figures
}

# Record of one corner from a folder
proc record {records corner} {
    foreach record $records {
        if {[dict get $record corner] eq $corner} {
            return $record
        }
    }
    error "no record at $corner"
}

proc entry {records corner row} {
    dict get [record $records $corner] rows $row
}

# Configurations
test crossings-config-1 {the crossing file adds its corners after the block's, and keeps the block's rows} -body {
    list [dict get $config name] [::amiflatgm::crossings::block_corners $config] \
        [::amiflatgm::crossings::crossing_corners $config] \
        [::amiflatgm::crossings::names [dict get $config benches]] \
        [::amiflatgm::crossings::names [::amiflatgm::crossings::bench_rows $config]] \
        [::amiflatgm::crossings::names [::amiflatgm::crossings::other_rows $config]]
} -result {block_crossings {tt ss_cold} {fs_cold_low sf_hot_high} {op dc gmtool offset} {supply_current bias_delivered linear_range gm_vs_tool offset_mean} area}

test crossings-config-2 {values of every form are read, comments after them dropped} -body {
    set spec [::amiflatgm::crossings::find [dict get $config specs] offset_mean]
    set corner [::amiflatgm::crossings::find [dict get $config corners] fs_cold_low]
    set limited [::amiflatgm::crossings::find [dict get $config specs] linear_range_fs_cold_low]
    list [dict get $spec stretch] [dict get $spec samples] [dict get $corner params] [dict get $corner vdd] \
        [dict get $limited corners] [dict get $limited own]
} -result {1 40 {ib 2e-08} 1.62 fs_cold_low 1}

foreach {number file message} {
    3 garbled.toml {garbled configuration: */garbled.toml line 6 reads "process fs"}
    4 missing_include.toml {configuration */absent.toml is missing}
    5 twice.toml {*/twice.toml line 4 sets name twice}
    6 unended.toml {*/unended.toml line 3: cannot read the value "\"tt"}
} {
    test crossings-config-$number "a configuration that cannot be read fails: $file" -body {
        ::amiflatgm::crossings::read_config $cases/$file
    } -returnCodes error -match glob -result $message
}

test crossings-config-11 {a list over several lines reads as one, its comments and blank lines dropped} -body {
    ::amiflatgm::crossings::read_toml $cases/long_list.toml
} -result {{top {} {}} {array spec {name cutoff out_of_reach {doc/attempts/first.md doc/attempts/second.md doc/attempts/third.md} min 900}}}

test crossings-config-12 {a list that is never closed fails} -body {
    ::amiflatgm::crossings::read_toml $cases/open_list.toml
} -returnCodes error -match glob -result {garbled configuration: the list of */open_list.toml line 4 is never closed}

test crossings-config-7 {a corner defined in the block and again in the crossing file fails} -setup {
    spit $run_folder/again.toml "include = \"$cases/block.toml\"\n\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\n"
} -body {
    ::amiflatgm::crossings::read_config $run_folder/again.toml
} -returnCodes error -match glob -result {configuration */again.toml defines one of its corners twice: *}

test crossings-config-8 {the plan runs every bench at every corner, the block's first} -body {
    set plan [::amiflatgm::crossings::plan block $config]
    list [llength $plan] [lindex $plan 0] [lindex $plan end]
} -result {16 {block tt op} {block sf_hot_high offset}}

test crossings-config-9 {a crossing file that adds no corner fails before anything runs} -body {
    ::amiflatgm::crossings::plan block [::amiflatgm::crossings::read_config $cases/no_crossing.toml]
} -returnCodes error -result {the crossing configuration of block adds no corner}

test crossings-config-10 {a block with no bench fails before anything runs} -body {
    ::amiflatgm::crossings::plan bare [::amiflatgm::crossings::read_config $cases/no_bench.toml]
} -returnCodes error -result {the configuration of bare has no bench}

# Margins by hand
test crossings-margin-1 {margins are the distance to the nearer limit, in the row's unit} -body {
    set specs [dict get $config specs]
    lmap {row value} {supply_current 19.625 bias_delivered 19.625 gm_vs_tool -5.25 gm_vs_tool 20.5 offset_mean 1.2} {
        ::amiflatgm::crossings::margin [::amiflatgm::crossings::find $specs $row] $value
    }
} -result {10.375 4.625 19.75 4.5 {}}

# Limits crossed just, in both directions
set just {
    1 supply_current 30.001 missed 30 -0.001
    2 supply_current 29.999 met 30 0.001
    3 bias_delivered 14.999 missed 15 -0.001
    4 bias_delivered 15.001 met 15 0.001
    5 gm_vs_tool -25.001 missed -25 -0.001
    6 gm_vs_tool -24.999 met -25 0.001
    7 gm_vs_tool 25.001 missed 25 -0.001
    8 gm_vs_tool 24.999 met 25 0.001
    9 linear_range 39.999 missed 40 -0.001
    10 linear_range 40.001 met 40 0.001
}
foreach {number row value status limit expected} $just {
    test crossings-limit-$number "$row of $value at a crossing is $status" -body {
        set folder [write_runs limit$number [changed fs_cold_low $row $value]]
        set records [::amiflatgm::crossings::read_block $folder block $config]
        set found [entry $records fs_cold_low $row]
        set missed [lmap miss [::amiflatgm::crossings::misses $records] {lindex $miss 1}]
        list [dict get $found status] [format %.6f [dict get $found margin]] $missed
    } -result [list $status [format %.6f $expected] [expr {$status eq "missed" ? $row : ""}]]
}

test crossings-limit-11 {a miss at one of the block's own corners is not a crossing miss} -body {
    set folder [write_runs own_miss [changed tt linear_range 39.5]]
    set records [::amiflatgm::crossings::read_block $folder block $config]
    list [dict get [entry $records tt linear_range] status] [::amiflatgm::crossings::misses $records]
} -result {missed {}}

# Worst of a row, in both orders
foreach {number one other corner} {
    1 45.0 44.5 sf_hot_high
    2 44.5 45.0 fs_cold_low
} {
    test crossings-worst-$number "the least margin of a row is its worst, $one then $other" -body {
        set folder [write_runs worst$number [changed fs_cold_low linear_range $one sf_hot_high linear_range $other]]
        lassign [::amiflatgm::crossings::split_records [::amiflatgm::crossings::read_block $folder block $config]] crossings
        lassign [::amiflatgm::crossings::worst $crossings linear_range] record entry
        list [dict get $record corner] [dict get $entry value]
    } -result [list $corner [expr {min($one, $other)}]]
}

foreach {number one other corner value} {
    3 -20.0 21.0 sf_hot_high 21.0
    4 21.0 -20.0 fs_cold_low 21.0
    5 -21.0 20.0 fs_cold_low -21.0
} {
    test crossings-worst-$number "both limits: the nearer one counts, $one then $other" -body {
        set folder [write_runs worst$number [changed fs_cold_low gm_vs_tool $one sf_hot_high gm_vs_tool $other]]
        lassign [::amiflatgm::crossings::split_records [::amiflatgm::crossings::read_block $folder block $config]] crossings
        lassign [::amiflatgm::crossings::worst $crossings gm_vs_tool] record entry
        list [dict get $record corner] [dict get $entry value]
    } -result [list $corner $value]
}

foreach {number one other corner} {
    6 0.5 -1.3 sf_hot_high
    7 -1.3 0.5 fs_cold_low
} {
    test crossings-worst-$number "a row without a limit is worst at its greatest magnitude, $one then $other" -body {
        set folder [write_runs worst$number [changed fs_cold_low offset_mean $one sf_hot_high offset_mean $other]]
        lassign [::amiflatgm::crossings::split_records [::amiflatgm::crossings::read_block $folder block $config]] crossings
        lassign [::amiflatgm::crossings::worst $crossings offset_mean] record entry
        list [dict get $record corner] [dict get $entry value] [dict get $entry margin] [dict get $entry status]
    } -result [list $corner -1.3 {} measured]
}

# Runs that cannot be read
test crossings-read-1 {a run folder that holds no figure fails} -body {
    set folder [write_runs no_figure $good]
    file delete [file join $folder block/sf_hot_high/dc/sim/spec/values.csv]
    ::amiflatgm::crossings::read_block $folder block $config
} -returnCodes error -match glob -result {run folder */block/sf_hot_high/dc holds no figure (*values.csv is missing)}

test crossings-read-2 {a run whose figures lack a row fails} -body {
    set folder [write_runs no_row $good]
    spit [file join $folder block/fs_cold_low/op/sim/spec/values.csv] "row,where,value,unit,netlist\nsupply_current,fs_cold_low,19.08,nA,layout\n"
    ::amiflatgm::crossings::read_block $folder block $config
} -returnCodes error -match glob -result {run folder */block/fs_cold_low/op holds no figure of row bias_delivered at fs_cold_low}

foreach {number line message} {
    3 {supply_current,fs_cold_low,19.6x,nA,layout} {garbled figures: * line 2 gives supply_current "19.6x"}
    4 {supply_current,fs_cold_low,19.6,nA} {garbled figures: * line 2 reads "supply_current,fs_cold_low,19.6,nA"}
    5 {supply_current,tt,19.6,nA,layout} {garbled figures: * line 2 is at "tt", not at fs_cold_low}
    6 {supply_current,fs_cold_low,nan,nA,layout} {garbled figures: * line 2 gives supply_current "nan"}
} {
    test crossings-read-$number "a garbled figure line fails: $line" -body {
        set folder [write_runs garbled$number $good]
        spit [file join $folder block/fs_cold_low/op/sim/spec/values.csv] \
            "row,where,value,unit,netlist\n$line\nbias_delivered,fs_cold_low,19.08,nA,layout\n"
        ::amiflatgm::crossings::read_block $folder block $config
    } -returnCodes error -match glob -result $message
}

test crossings-read-7 {a figure file of another shape fails} -body {
    set folder [write_runs header $good]
    spit [file join $folder block/tt/op/sim/spec/values.csv] "row,value\nsupply_current,19.6\n"
    ::amiflatgm::crossings::read_block $folder block $config
} -returnCodes error -match glob -result {garbled figures: * begins "row,value"}

test crossings-read-8 {a verdict of signoff that disagrees with the margin fails} -body {
    set folder [write_runs disagree $good {{sf_hot_high linear_range} missed}]
    ::amiflatgm::crossings::read_block $folder block $config
} -returnCodes error -result {row linear_range at sf_hot_high is missed in signoff's words, but its margin is 21.5}

test crossings-read-9 {a verdict word that is not met, missed or measured fails} -body {
    set folder [write_runs word $good]
    set path [file join $folder block/tt/op/run.log]
    spit $path [string map {"row supply_current, met:" "row supply_current, no figure:"} [slurp $path]]
    ::amiflatgm::crossings::read_block $folder block $config
} -returnCodes error -match glob -result {run log * says row supply_current is "no figure": *}

test crossings-read-10 {a run log without a row's verdict fails} -body {
    set folder [write_runs verdict $good]
    spit [file join $folder block/ss_cold/dc/run.log] "dc ss_cold: done\nNot a sign-off.\n"
    ::amiflatgm::crossings::read_block $folder block $config
} -returnCodes error -match glob -result {run log */block/ss_cold/dc/run.log gives no verdict on row linear_range}

test crossings-read-11 {a garbled figure in the deck's own log fails} -body {
    set folder [write_runs printed $good]
    spit [file join $folder block/tt/gmtool/sim/spec/gmtool/tt/run.log] "gm0_ns = 17x.2\n"
    ::amiflatgm::crossings::read_block $folder block $config
} -returnCodes error -match glob -result {deck log * gives gm0_ns "17x.2"}

test crossings-read-12 {a run folder that is not there at all fails} -body {
    set folder [write_runs absent $good]
    file delete -force [file join $folder block/fs_cold_low/gmtool]
    ::amiflatgm::crossings::read_block $folder block $config
} -returnCodes error -match glob -result {run folder */block/fs_cold_low/gmtool holds no figure (*)}

# Predictions against hand figures
test crossings-predict-1 {Gm0 of the tool and of the corrected model at tt and 27 C against a hand calculation} -body {
    set folder [write_runs predict $good]
    set records [::amiflatgm::crossings::read_block $folder block $config]
    set row [lindex [::amiflatgm::crossings::predict $records $parameters $points $fits] 0]

    # m rho / sigma = 0.5 * 0.92037 / 0.81527, a = 2m / (1 + 2m), Gm0 = Ib kappa / Ut a / (1 + a),
    # and the tool's at the tails' 0.98921 of Ib; the centre of 0.11 mV moves G(0) by less than 1e-6
    set effective [expr {0.5 * 0.92037 / 0.81527}]
    set a [expr {2 * $effective / (1 + 2 * $effective)}]
    set corrected [expr {20e-9 * 0.66856 / 0.025865 * $a / (1 + $a) * 1e9}]
    set hand [expr {$corrected * 0.98921}]
    list [dict get $row corner] [format %.2f $hand] [format %.2f [dict get $row tool_gm0_ns]] \
        [format %.3f [expr {100.0 * ($hand - 175.2) / 175.2}]] [format %.3f [dict get $row gm0_error_pct]] \
        [format %.2f $corrected] [format %.2f [dict get $row corrected_gm0_ns]] \
        [format %.3f [expr {100.0 * ($corrected - 175.2) / 175.2}]] [format %.3f [dict get $row corrected_gm0_error_pct]]
} -result {tt 177.21 177.21 1.145 1.145 179.14 179.14 2.248 2.248}

# Band edge by hand at fs and -20 C: G(c)/G(0) = (1 + a)(c + a) / (1 + a c)^2 with c = cosh(x),
# a = 2m / (1 + 2m) at m = 0.5 rho / sigma. The corrected model sets it to 0.9 at the 1.8 V
# operating point, and its range is x Ut / kappa.
set effective [expr {0.5 * 0.87346 / 0.79783}]
set a [expr {2 * $effective / (1 + 2 * $effective)}]
set quadratic [list [expr {0.9 * $a * $a}] [expr {2 * $a * 0.9 - 1 - $a}] [expr {0.9 - $a * (1 + $a)}]]
lassign $quadratic A B C
set c [expr {(-$B + sqrt($B * $B - 4 * $A * $C)) / (2 * $A)}]
set band [expr {1e3 * log($c + sqrt($c * $c - 1)) * 0.021815 / 0.65337}]

# The tool takes the 1.62 V operating point of the crossing, whose curve is
# centred s = 0.8949 mV kappa / Ut to the positive side. G(0) is G at s, and
# the negative side leaves the band where (c + a) / (1 + a c)^2 with
# c = cosh(x + s) falls to R = 0.9 (c0 + a) / (1 + a c0)^2, c0 = cosh(s),
# the root of R a^2 c^2 + (2 R a - 1) c + R - a = 0, at x = acosh(c) - s.
set effective [expr {0.5 * 0.88100 / 0.79731}]
set a [expr {2 * $effective / (1 + 2 * $effective)}]
set s [expr {0.8949e-3 * 0.64847 / 0.021815}]
set c0 [expr {cosh($s)}]
set R [expr {0.9 * ($c0 + $a) / (1 + $a * $c0) ** 2}]
lassign [list [expr {$R * $a * $a}] [expr {2 * $R * $a - 1}] [expr {$R - $a}]] A B C
set c [expr {(-$B + sqrt($B * $B - 4 * $A * $C)) / (2 * $A)}]
set aware [expr {1e3 * (log($c + sqrt($c * $c - 1)) - $s) * 0.021815 / 0.64847}]
test crossings-predict-2 {the tool's and the corrected model's range at fs and -20 C against a hand calculation, and their errors} -body {
    set records [::amiflatgm::crossings::read_block [file join $run_folder predict] block $config]
    set row [lindex [::amiflatgm::crossings::predict $records $parameters $points $fits] 2]
    list [dict get $row corner] [format %.3f $aware] [format %.3f [dict get $row tool_range_mv]] \
        [format %.3f [expr {100.0 * ($aware - 46.0) / 46.0}]] [format %.3f [dict get $row range_error_pct]] \
        [dict get $row tool_side] [format %.3f $band] [format %.3f [dict get $row corrected_range_mv]] \
        [format %.3f [expr {100.0 * ($band - 46.0) / 46.0}]] [format %.3f [dict get $row corrected_range_error_pct]] \
        [dict get $row tool_edge] [dict get $row bound]
} -result {fs_cold_low 46.232 46.232 0.505 0.505 lower 47.110 47.110 2.413 2.413 lower 0}

test crossings-predict-3 {a range at the end of the dc sweep is a lower bound and is not scored} -body {
    set folder [write_runs bound [changed sf_hot_high linear_range 100]]
    set records [::amiflatgm::crossings::read_block $folder block $config]
    set row [lindex [::amiflatgm::crossings::predict $records $parameters $points $fits] 3]
    list [dict get $row corner] [dict get $row bound] [dict get $row range_error_pct] \
        [expr {[dict get [::amiflatgm::crossings::worst_error [list $row] range_error_pct]] eq ""}]
} -result {sf_hot_high 1 {} 1}

test crossings-predict-4 {the worst prediction error is the greatest magnitude, in both orders} -body {
    set rows [list [dict create corner a gm0_error_pct -3.0] [dict create corner b gm0_error_pct 2.0]]
    list [dict get [::amiflatgm::crossings::worst_error $rows gm0_error_pct] corner] \
        [dict get [::amiflatgm::crossings::worst_error [lreverse $rows] gm0_error_pct] corner]
} -result {a a}

# Report
test crossings-report-1 {the report names its command and commit, and marks a miss and its pending row} -body {
    set folder [write_runs report [changed fs_cold_low linear_range 39.5]]
    set records [::amiflatgm::crossings::read_block $folder block $config]
    set predictions [::amiflatgm::crossings::predict $records $parameters $points $fits]
    set facts [dict create command "amiflatgm crossings" commit abc1234 dirty 0 runs 16 jobs 2 seconds 60 \
        pending {amiflatgm:crossings:block:fs_cold_low} plot crossings.png]
    set text [::amiflatgm::crossings::format_report [dict create block [list $config $records]] $predictions $facts]
    list [string match "<!-- generated by amiflatgm crossings, do not edit -->*" $text] \
        [string match "*on commit abc1234 with a clean tree*" $text] \
        [string match "*| block | fs_cold_low | linear_range | 39.5 mV | -0.5 | `amiflatgm:crossings:block:fs_cold_low` |*" $text] \
        [string match "*| linear_range | at least 40 | mV | 39.5 | fs_cold_low | -0.5 | missed |*" $text] \
        [string match "*| fs_cold_low | fs, -20 C, 1.62 V | 19.08 | 10.92 | 19.08 | 4.08 | **39.5** | -0.5 |*" $text] \
        [string match "*The row area comes from the layout*" $text]
} -result {1 1 1 1 1 1}

test crossings-report-6 {a row of an unbuilt bench is named as such, and a layout row as the layout's} -body {
    set specs [list {name area figure symdiff_ota.area_um2} {name cutoff_trimmed figure trim.fc_hz} \
        {name code figure trim.code}]
    list [::amiflatgm::crossings::other_text [lrange $specs 0 0]] [::amiflatgm::crossings::other_text [lrange $specs 1 1]] \
        [lindex [::amiflatgm::crossings::other_text $specs] 1]
} -result {{{The row area comes from the layout, which no bench measures, so these runs leave it out. It is judged in the sign-off run of the block.}} {{The row cutoff_trimmed takes its figure from the bench trim, which is not built yet, so no run measures it.}} {The rows cutoff_trimmed, code take their figures from the bench trim, which is not built yet, so no run measures them.}}

test crossings-report-7 {the code table gives each trim run's code and cutoff, none where no code was printed, and no table without a trim run} -body {
    set record [dict create corner fs_cold_low process fs temp -20 vdd 1.62 cap "" crossing 1 \
        rows [dict create cutoff_trimmed [dict create value 945.97 margin 45.97 status met]] \
        printed [dict create trim.trim_code 11.0 trim.fc_hz 945.97]]
    set silent [dict replace $record corner ss_cold_high printed [dict create]]
    set untrimmed [dict replace $record corner tt rows [dict create]]
    list [::amiflatgm::crossings::code_table [list $record $silent $untrimmed]] \
        [::amiflatgm::crossings::code_table [list $untrimmed]] \
        [catch {::amiflatgm::crossings::code_table [list [dict replace $record printed [dict create trim.trim_code 11.5]]]} message] $message
} -result {{{| Corner | Setting | Code | Trimmed fc (Hz) |} |---|---|---|---| {| fs_cold_low | fs, -20 C, 1.62 V | 11 | 945.97 |} {| ss_cold_high | fs, -20 C, 1.62 V | none | 945.97 |} {| tt | fs, -20 C, 1.62 V | not run | not run |}} {} 1 {the trim run at fs_cold_low printed the code 11.5, which is no code}}

test crossings-report-2 {a miss that is not in the pending list says so} -body {
    set folder [file join $run_folder report]
    set records [::amiflatgm::crossings::read_block $folder block $config]
    set predictions [::amiflatgm::crossings::predict $records $parameters $points $fits]
    set facts [dict create command "amiflatgm crossings" commit abc1234 dirty 1 runs 16 jobs 2 seconds 60 \
        pending {} plot crossings.png]
    set text [::amiflatgm::crossings::format_report [dict create block [list $config $records]] $predictions $facts]
    list [string match "*| block | fs_cold_low | linear_range | 39.5 mV | -0.5 | not listed |*" $text] \
        [string match "*with uncommitted changes in the tree*" $text]
} -result {1 1}

test crossings-report-3 {a missing pending list fails} -body {
    ::amiflatgm::crossings::pending_keys [file join $run_folder absent]
} -returnCodes error -match glob -result {pending list * is missing}

test crossings-report-4 {the plot draws the specification's least range, and a lower bound only where one was seen} -body {
    set folder [file join $run_folder report]
    set records [::amiflatgm::crossings::read_block $folder block $config]
    set predictions [::amiflatgm::crossings::predict $records $parameters $points $fits]
    set plain [::amiflatgm::crossings::format_script $predictions data.dat plot.png "amiflatgm crossings" 40]
    lset predictions 3 [dict replace [lindex $predictions 3] bound 1]
    set bound [::amiflatgm::crossings::format_script $predictions data.dat plot.png "amiflatgm crossings" 40]
    list [string match "# generated by amiflatgm crossings, do not edit*" $plain] \
        [string match "*first 40 to graph 1, first 40 nohead*" $plain] \
        [string match "*lower bound*" $plain] [string match "*lower bound*" $bound] \
        [string match "*set arrow 1 from 1.5, graph 0*" $plain]
} -result {1 1 0 1 1}

# Crossing configurations of both blocks
set pending_rows [::amiflatgm::crossings::pending_keys [file join signoff pending]]
set real [dict create]
dict for {block path} $::amiflatgm::crossings::blocks {
    dict set real $block [::amiflatgm::crossings::read_config $path]
}
set cell_crossings {ss_cold_high ff_hot_low sf_cold_low sf_cold_high sf_hot_low sf_hot_high fs_cold_low fs_cold_high fs_hot_low fs_hot_high}

test review-DR13-1 {every bench of each block runs at every crossing, sf and fs at both supplies} -body {
    set result {}
    foreach block {symdiff_ota gmc_lowpass} {
        set own_config [dict get $real $block]
        set plan [::amiflatgm::crossings::plan $block $own_config]
        set missing 0
        foreach corner [::amiflatgm::crossings::crossing_corners $own_config] {
            foreach bench [::amiflatgm::crossings::names [dict get $own_config benches]] {
                if {[lsearch -exact $plan [list $block $corner $bench]] < 0} {
                    incr missing
                }
            }
        }
        set settings [lmap corner [dict get $own_config corners] {
            expr {[dict get $corner own] ? "[dict get $corner process] [dict get $corner temp] [dict get $corner vdd]" : [continue]}
        }]
        set mixed 0
        foreach process {sf fs} {
            foreach temp {-20 85} {
                foreach vdd {1.62 1.98} {
                    incr mixed [expr {"$process $temp $vdd" in $settings}]
                }
            }
        }
        lappend result [lsort [::amiflatgm::crossings::names [dict get $own_config benches]]] $missing $mixed
    }
    set result
} -result {{dc gain gmtool offset op} 0 8 {ac op thd trim} 0 8}

test review-DR13-2 {the filter's crossings are the cell's and the capacitor corners paired the other way} -body {
    set corners [dict get [dict get $real gmc_lowpass] corners]
    set names [::amiflatgm::crossings::crossing_corners [dict get $real gmc_lowpass]]
    set capacitors [lmap corner $corners {
        expr {[dict get $corner own] && [dict exists $corner cap]
            ? "[dict get $corner process] [dict get $corner temp] [dict get $corner vdd] [dict get $corner cap] [dict get $corner res]" : [continue]}
    }]
    list [expr {[lrange $names 0 9] eq $cell_crossings}] \
        [expr {$cell_crossings eq [::amiflatgm::crossings::crossing_corners [dict get $real symdiff_ota]]}] [lsort $capacitors]
} -result {1 1 {{ff 85 1.62 high high} {ff 85 1.98 high high} {ss -20 1.62 low low} {ss -20 1.98 low low}}}

test review-DR18-1 {the cell's crossing file holds the offset row's statistic with 40 samples at every crossing} -body {
    set own_config [dict get $real symdiff_ota]
    set locked [::amiflatgm::crossings::find [dict get $own_config specs] offset_sigma]
    set found {}
    foreach spec [dict get $own_config specs] {
        if {[dict get $spec own] && [dict get $spec figure] eq "offset.vos_mv" && [dict exists $spec max]} {
            lappend found [list [dict get $spec samples] [dict get $spec statistic] \
                [expr {[dict get $spec max] == [dict get $locked max]}] [expr {[dict get $spec corners] eq $cell_crossings}]]
        }
    }
    set found
} -result {{40 sigma 1 1}}

test review-DR15-1 {no crossing is a corner of its block's own configuration, and every limited row names only crossings} -body {
    set result {}
    dict for {block own_config} $real {
        set crossings [::amiflatgm::crossings::crossing_corners $own_config]
        set own [::amiflatgm::crossings::block_corners $own_config]
        set stray 0
        foreach spec [dict get $own_config specs] {
            if {[dict get $spec own] && [dict exists $spec corners]} {
                foreach corner [dict get $spec corners] {
                    incr stray [expr {$corner ni $crossings}]
                }
            }
        }
        lappend result $block [llength [lmap corner $crossings {expr {$corner in $own ? $corner : [continue]}}]] $stray
    }
    set result
} -result {symdiff_ota 0 0 gmc_lowpass 0 0}

test review-DR10-1 {every crossing miss in the pending list has a row limited to its corner in the crossing file, and the reverse} -body {
    set listed {}
    foreach key $pending_rows {
        set parts [split $key :]
        if {[lrange $parts 0 1] eq {amiflatgm crossings} && [llength $parts] == 4} {
            lappend listed [lindex $parts 2]:[lindex $parts 3]
        }
    }
    set limited {}
    dict for {block own_config} $real {
        foreach spec [dict get $own_config specs] {
            if {[dict get $spec own] && [dict exists $spec corners] && [llength [dict get $spec corners]] == 1} {
                set row [::amiflatgm::crossings::find [dict get $own_config specs] \
                    [regsub "_[dict get $spec corners]\$" [dict get $spec name] ""]]
                if {[dict get $row figure] eq [dict get $spec figure] && ![dict get $row own]} {
                    lappend limited $block:[dict get $spec corners]
                }
            }
        }
    }
    list [expr {[llength $listed] > 0}] [expr {[lsort $listed] eq [lsort $limited]}]
} -result {1 1}

# The committed report
set report [slurp [file join doc crossings.md]]

proc report_table {text block} {
    set start [string first "## $block\n" $text]
    set from [string first "Every crossing:" $text $start]
    set lines {}
    foreach line [lrange [split [string range $text $from end] \n] 2 end] {
        if {![string match "|*" $line]} {
            break
        }
        lappend lines $line
    }
    return $lines
}

foreach block {symdiff_ota gmc_lowpass} {
    test crossings-$block-1 "the committed report holds every crossing of $block with every row's figure" -body {
        set own_config [dict get $real $block]
        set lines [lrange [report_table $report $block] 2 end]
        set corners [lmap line $lines {string trim [lindex [split $line |] 1]}]
        set rows [llength [::amiflatgm::crossings::bench_rows $own_config]]
        set shapes [lsort -unique [lmap line $lines {
            expr {[llength [split $line |]] - 2 == 2 + 2 * $rows && [string first "not run" $line] < 0}
        }]]
        list [expr {$corners eq [::amiflatgm::crossings::crossing_corners $own_config]}] $shapes \
            [regexp {on commit [0-9a-f]{7,} with a clean tree} $report]
    } -result {1 1 1}
}

test crossings-report-5 {every miss of the committed report is in the pending list} -body {
    set start [string first "## Misses" $report]
    set section [string range $report $start [string first "\n## " $report $start+1]]
    set unlisted 0
    set misses 0
    foreach line [split $section \n] {
        if {![string match "| *" $line] || [string match "| Block |*" $line]} {
            continue
        }
        incr misses
        if {![regexp {`(amiflatgm:crossings:[^`]+)`} $line -> key] || $key ni $pending_rows} {
            incr unlisted
        }
    }
    list [expr {$misses > 0 || [string match "*Every row of both blocks is met at every crossing.*" $section]}] $unlisted
} -result {1 0}

# Runner, through a stand-in signoff
proc fake_run {name jobs {fail ""}} {
    global env run_folder cases config_path
    set folder [file join $run_folder $name]
    set runs [file join $run_folder $name.runs]
    file delete -force $folder $runs
    set saved_path $env(PATH)
    set saved_blocks $::amiflatgm::crossings::blocks
    set env(PATH) [file normalize [file join $cases fake]]:$env(PATH)
    set env(CROSSINGS_RUNS) $runs
    set env(CROSSINGS_FAIL) $fail
    set ::amiflatgm::crossings::blocks [list block $config_path]
    try {
        set code [catch {::amiflatgm::crossings::run $folder $jobs} result]
    } finally {
        set env(PATH) $saved_path
        set ::amiflatgm::crossings::blocks $saved_blocks
    }

    # Most runs at once, from the starts and ends
    set most 0
    set now 0
    set lines [split [string trim [slurp $runs]] \n]
    foreach line $lines {
        incr now [expr {[lindex $line 0] eq "start" ? 1 : -1}]
        set most [expr {max($most, $now)}]
    }
    set starts [lmap line $lines {expr {[lindex $line 0] eq "start" ? [lrange $line 3 4] : [continue]}}]
    return [list $code $result $most $folder [lsort -unique $starts]]
}

test crossings-run-1 {two jobs run two at a time, one core each, from the project's root, each in its own folder} -body {
    lassign [fake_run fake_2 2] code result most folder starts
    set records [::amiflatgm::crossings::read_block $folder block $config]
    list $code $result $most [llength [glob -directory $folder -type d */*/*]] [llength $records] \
        [expr {$starts eq [list [list 1 [file normalize [pwd]]]]}] \
        [dict get [entry $records sf_hot_high linear_range] value]
} -result {0 16 2 16 4 1 46.0}

test crossings-run-2 {one job runs one at a time} -body {
    lassign [fake_run fake_1 1] code result most
    list $code $result $most
} -result {0 16 1}

test crossings-run-3 {a run that fails fails the whole set, with its name} -body {
    lassign [fake_run fake_fail 3 fs_cold_low/dc] code result most
    list $code [string match "1 of 16 runs failed:\nblock/fs_cold_low/dc: signoff failed (*" $result] [expr {$most <= 3}]
} -result {1 1 1}

test crossings-run-4 {a job count under one fails before anything runs} -body {
    list [catch {::amiflatgm::crossings::run [file join $run_folder none] 0} message] $message \
        [file exists [file join $run_folder none]]
} -result {1 {jobs must be a whole number of at least 1, got "0"} 0}

file delete -force $run_folder
cleanupTests
