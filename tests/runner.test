# Test runner tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set cases [file join tests cases runner]

# Run the runner on one case folder and pending list
proc run_case {folder pending args} {
    global cases
    set command [list [info nameofexecutable] tests/all.tcl \
        -dir [file join $cases $folder] -pending [file join $cases $pending] {*}$args]
    set channel [open |[concat $command [list 2>@1]] r]
    set output [read $channel]
    set status [catch {close $channel}]
    return [list $status [lindex [split [string trim $output] \n] end] $output]
}

test runner-pass-1 {a folder of passing tests passes} -body {
    lrange [run_case good pending_none] 0 1
} -result {0 {tests: 2 passed, 0 failed}}

test runner-failure-1 {an unlisted failing test fails the run} -body {
    lrange [run_case failing pending_none] 0 1
} -result {1 {tests: 1 passed, 1 failed}}

test runner-miss-1 {a listed failing test is a miss} -body {
    lassign [run_case failing pending_miss] status last output
    list $status $last [regexp {miss: amiflatgm:miss:beta-x-2} $output]
} -result {0 {tests: 1 passed, 0 failed} 1}

test runner-miss-2 {a listed miss that passes is stale} -body {
    lrange [run_case good pending_stale_miss] 0 1
} -result {1 {tests: 2 passed, 1 failed}}

test runner-miss-3 {a listed miss with no test is stale} -body {
    lrange [run_case good pending_gone_miss] 0 1
} -result {1 {tests: 2 passed, 1 failed}}

test runner-miss-4 {a miss row must name one test} -body {
    lrange [run_case failing pending_wildcard] 0 1
} -result {1 {tests: 1 passed, 2 failed}}

test runner-skip-1 {a skipped test fails the run} -body {
    lrange [run_case skipped pending_none] 0 1
} -result {1 {tests: 1 passed, 1 failed}}

test runner-crash-1 {a file that stops before its summary fails the run} -body {
    lassign [run_case crash pending_none] status last output
    list $status [regexp {one.test stopped early} $output]
} -result {1 1}

test runner-item-1 {an own row whose tests all pass is stale} -body {
    lassign [run_case good pending_stale_item] status last output
    list $status [regexp {amiflatgm:alpha:one is listed but all its 2 tests pass} $output]
} -result {1 1}

test runner-item-2 {an own row with a failing test or no tests stands} -body {
    lrange [run_case failing pending_open_item] 0 1
} -result {0 {tests: 1 passed, 0 failed}}

test runner-pending-1 {a pending row without a reason fails the run} -body {
    lassign [run_case good pending_garbled] status last output
    list $status [regexp {line 2 is not a key and a reason} $output]
} -result {1 1}

test runner-pending-2 {a missing pending list fails the run} -body {
    lassign [run_case good pending_nowhere] status last output
    list $status [regexp {pending_nowhere is missing} $output]
} -result {1 1}

test runner-empty-1 {a folder with no test files fails the run} -body {
    lrange [run_case empty pending_none] 0 1
} -result {1 {tests: 0 passed, 1 failed}}

test runner-files-1 {a file pattern runs the files it names} -body {
    lrange [run_case good pending_none -files one.test] 0 1
} -result {0 {tests: 2 passed, 0 failed}}

test runner-files-2 {a file pattern that names no file fails the run} -body {
    lrange [run_case good pending_none -files two.test] 0 1
} -result {1 {tests: 0 passed, 1 failed}}

test runner-files-3 {a file pattern leaves miss rows of other files unjudged} -body {
    lrange [run_case good pending_gone_miss -files one.test] 0 1
} -result {0 {tests: 2 passed, 0 failed}}

test runner-files-5 {a file pattern leaves item rows unjudged} -body {
    lrange [run_case good pending_stale_item -files one.test] 0 1
} -result {0 {tests: 2 passed, 0 failed}}

test runner-files-4 {a file pattern still fails an unlisted failing test} -body {
    lrange [run_case failing pending_none -files one.test] 0 1
} -result {1 {tests: 1 passed, 1 failed}}

test runner-list-1 {the list prints every row with its reason and runs no test} -body {
    lassign [run_case failing pending_open_item -list] status last output
    list $status {*}[split [string trimright $output] \n]
} -result {0 {open list: 3 rows in runner/pending_open_item} {  amiflatgm:beta:x         one of its tests still fails} {  amiflatgm:gamma:none     no tests yet} {  amiflatgm:miss:beta-x-2  fails on purpose in this case}}

test runner-list-2 {the list of a garbled or missing pending file fails} -body {
    lassign [run_case good pending_garbled -list] one last_one
    lassign [run_case good pending_nowhere -list] two last_two
    list $one [string match {FAIL: *line 2 is not a key and a reason*} $last_one] \
        $two [string match {FAIL: *pending_nowhere is missing} $last_two]
} -result {1 1 1 1}

test runner-option-1 {an option without a value fails the run} -body {
    lindex [run_case good pending_none -files] 0
} -result 1

cleanupTests
