package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set counts_cases [file join $cases counts]

# the counter's exit code and output on the given outputs of the cases
proc counted {args} {
    set files [lmap name $args {file join $::counts_cases $name}]
    set status [catch {exec tclsh [file join $::root tests counts.tcl] {*}$files 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test counts-sum {the counts of tcltest and pytest files add up} -body {
    counted passed.test.out passed.py.out
} -result {0 {unit tests: 36 cases in 2 files, 34 passed, 2 skipped, 0 failed}}

test counts-failed {a failed case in either kind of file fails the sum, in either order} -body {
    list [counted passed.test.out failed.py.out] [counted failed.py.out passed.test.out] \
        [counted failed.test.out passed.py.out]
} -result {{1 {unit tests: 18 cases in 2 files, 14 passed, 3 skipped, 1 failed
unit tests: failed.py.out: 1 failed}} {1 {unit tests: 18 cases in 2 files, 14 passed, 3 skipped, 1 failed
unit tests: failed.py.out: 1 failed}} {1 {unit tests: 29 cases in 2 files, 28 passed, 0 skipped, 1 failed
unit tests: failed.test.out: 1 failed}}}

test counts-crashed {an output with no count of its own fails the sum} -body {
    counted passed.test.out crashed.test.out
} -result {1 {unit tests: 12 cases in 2 files, 10 passed, 2 skipped, 0 failed
unit tests: crashed.test.out: no count of tests}}

test counts-missing {a missing output fails the sum} -body {
    lindex [counted passed.test.out absent.test.out] 0
} -result 1

cleanupTests
