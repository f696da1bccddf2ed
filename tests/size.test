package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set tt {process tt vddl 1.20 vddh 3.30 temp 25}

proc good {args} {
    return [dict merge {lh1 566e-12 hl1 577e-12 lh2 566e-12 hl2 577e-12 lv_max 1.3
        lo_vddl 5.7e-11 lo_vddh 1e-12 lo_y 0.0 hi_vddl 7.2e-11 hi_vddh 0 hi_y 3.3} $args]
}

# the report's status and the words of its row, for a log holding the given figures
proc row {figures {failed 0}} {
    set folder [scratch]
    set channel [open [file join $folder ngspice.log] w]
    dict for {key value} $figures {
        puts $channel "frl $key $value"
    }
    close $channel
    set file [file join $folder report.txt]
    set out [open $file w]
    set status [frlevel::size::report [dict create tt $::tt] [dict create tt $folder] {vddl vddh} {} \
        [expr {$failed ? [list $folder] : {}}] $out]
    close $out
    set text [string trim [frlevel::read_file $file]]
    return [list $status [regexp -all -inline {\S+} [lindex [split $text \n] end]]]
}

test size-mismatch-hand {mismatch of 566 and 577 ps: -11 ps and 1.9% of the 571.5 ps mean} -body {
    lassign [row [good]] status words
    list $status [lrange $words 1 4]
} -result {0 {566 577 -11 1.9}}

test size-mismatch-other-order {the sign follows tpLH - tpHL when the falling edge is faster} -body {
    lassign [row [good lh2 577e-12 hl2 566e-12]] status words
    list $status [lrange $words 1 4]
} -result {0 {577 566 11 1.9}}

test size-switch-past-limit {an edge 1 ps past 10 ns has not switched} -body {
    lassign [row [good lh1 10.001e-9]] status words
    lindex $words 9
} -result no

test size-switch-within-limit {an edge 1 ps within 10 ns has switched} -body {
    lassign [row [good lh1 9.999e-9]] status words
    lindex $words 9
} -result yes

test size-low-level-past-limit {Y resting just over 10% of VDDH while A is low has not switched} -body {
    lassign [row [good lo_y 0.331]] status words
    lindex $words 9
} -result no

test size-missing-figure {a figure that the run did not give fails the report} -body {
    lassign [row [dict remove [good] hl2]] status words
    list $status [lindex $words 2]
} -result {1 missing}

test size-garbled-figure {a figure that is not a number fails the report} -body {
    lassign [row [good lv_max abc]] status words
    list $status [lindex $words 10]
} -result {1 missing}

test size-failed-run {a run that ngspice ended with an error fails the report} -body {
    lassign [row [good] 1] status words
    set status
} -result 1

test size-unknown-condition {a condition that corners.tcl lacks stops the bench} -body {
    frlevel::size frl_lsup_dcvs nocondition
} -returnCodes error -match glob -result "*corners.tcl: has no corner or condition nocondition"

test size-bad-count {a count of runs that is not a number stops the bench} -body {
    frlevel::size frl_lsup_dcvs -j many
} -returnCodes error -result "-j: takes a count of runs at once, not 'many'"

cleanupTests
