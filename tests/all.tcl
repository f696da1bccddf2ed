package require tcltest
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] frlevel-tests-[pid]]
file mkdir $scratch
tcltest::configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch \
    -singleproc 1 {*}$argv

set failures 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    # tcltest keeps the counts over all files run in this process
    set ::failures $numTests(Failed)
}
tcltest::runAllTests
file delete -force $scratch
if {$failures > 0 || [llength $tcltest::failFiles] > 0} {
    puts stderr "$failures test(s) failed; files with errors: $tcltest::failFiles"
    exit 1
}
