# the counts of the unit tests, summed over the output of every test file's process; a file
# whose output holds no count of its own (a crash, a time-out) fails the sum

set totals [dict create passed 0 skipped 0 failed 0]
set problems {}
foreach file $argv {
    if {![file readable $file]} {
        lappend problems "$file: no output"
        continue
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set counts {}
    if {[regexp -line {^all\.tcl:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $text -> total passed skipped failed]} {
        set counts [list passed $passed skipped $skipped failed $failed]
    } else {
        # pytest's last line: "3 failed, 120 passed, 1 skipped in 40.12s"
        foreach line [lreverse [split [string trim $text] \n]] {
            if {[regexp {^=*\s*(\d+ (?:passed|failed|skipped|errors?|xfailed|xpassed)\M.*) in [\d.]+s} $line -> summary]} {
                set counts {passed 0 skipped 0 failed 0}
                foreach {match number kind} [regexp -all -inline {(\d+) (passed|failed|skipped|errors?|xfailed|xpassed)\M} $summary] {
                    set key [expr {$kind in {passed xpassed} ? "passed" : $kind in {skipped xfailed} ? "skipped" : "failed"}]
                    dict incr counts $key $number
                }
                break
            }
        }
    }
    if {![llength $counts]} {
        lappend problems "[file tail $file]: no count of tests"
        continue
    }
    dict for {key number} $counts {
        dict incr totals $key $number
    }
    if {[dict get $counts failed]} {
        lappend problems "[file tail $file]: [dict get $counts failed] failed"
    }
}

set total [expr {[dict get $totals passed] + [dict get $totals skipped] + [dict get $totals failed]}]
puts "unit tests: $total cases in [llength $argv] files, [dict get $totals passed] passed,\
    [dict get $totals skipped] skipped, [dict get $totals failed] failed"
foreach problem $problems {
    puts stderr "unit tests: $problem"
}
exit [expr {[llength $problems] > 0}]
