namespace eval frlevel {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable version 0.1
}

# stop with a message that names the file and the problem
proc frlevel::fail {file message} {
    return -code error -errorcode [list FRLEVEL $file] "$file: $message"
}

proc frlevel::path {args} {
    variable root
    return [file join $root {*}$args]
}

proc frlevel::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail PDK_ROOT "is not set; it must name the folder that holds the process kits"
    }
    return $::env(PDK_ROOT)
}

proc frlevel::kit_dir {kit} {
    set dir [file join [pdk_root] $kit]
    if {![file isdirectory $dir]} {
        fail $dir "kit $kit is not installed under PDK_ROOT"
    }
    return $dir
}

proc frlevel::read_file {file} {
    if {![file readable $file]} {
        fail $file "cannot be read"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# a finite number: Tcl takes NaN and Inf as doubles, and expr stops on NaN
proc frlevel::finite {value} {
    return [expr {[regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value] && abs($value) < 1e300}]
}

# a whole file at once, so that a failed run leaves no half-written view
proc frlevel::write_file {file text} {
    file mkdir [file dirname $file]
    set channel [open $file.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $file.part $file
}

# the runs at once that -j allows, at most the cores that nproc gives
proc frlevel::job_count {count} {
    if {![string is integer -strict $count] || $count < 1} {
        fail -j "takes a count of runs at once, not '$count'"
    }
    return [expr {min([exec nproc], $count)}]
}

proc frlevel::usage {} {
    return [join {
        "usage: frlevel build CELL"
        "       frlevel size CELL ?-schematic? ?-history? ?-j JOBS? ?CONDITION ...?"
        "       frlevel char CELL CORNER ?-j JOBS?"
        "       frlevel liberty CORNER"
        "       frlevel verilog CELL"
        "       frlevel onepoint CELL CORNER ?-json FILE? ?-j JOBS?"
        "       frlevel bench CELL ?-corner CORNER? ?-temp C? ?-ripple N,...? ?-netlist FILE? ?-header FILE? ?-dir DIR? ?-step PS? ?-load FF? ?-only RUN,...? ?-j JOBS?"
        "       frlevel kit CELL"
        "       frlevel sweep CELL ?-file SWEEP? ?-j JOBS? ?-sets SET,...? ?-benches BENCH,...? ?-only RUN,...? ?-kit BOOLEAN? ?-keep BOOLEAN? ?-out FILE? ?-dir DIR?"
        "       frlevel select CELL ?-table FILE? ?-figures FILE? ?-adopt?"
        "       frlevel compare ?-values FILE,...? ?-configs FILE,...? ?-sweeps DIR? ?-report FILE? ?-out FILE?"
        "       frlevel datasheet CELL ?-values FILE,...? ?-configs FILE,...? ?-out FILE?"
        "       frlevel temps ?-values FILE,...? ?-configs FILE,...? ?-out FILE?"
        "       frlevel levels CELL"} \n]
}

proc frlevel::main {argv} {
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    switch -- $command {
        build {
            if {[llength $arguments] != 1} {
                puts stderr [usage]
                return 2
            }
            set action [list build [lindex $arguments 0]]
        }
        liberty - verilog - kit - levels {
            if {[llength $arguments] != 1} {
                puts stderr [usage]
                return 2
            }
            set action [list $command [lindex $arguments 0]]
        }
        size - bench - sweep - select - datasheet {
            if {[llength $arguments] < 1} {
                puts stderr [usage]
                return 2
            }
            set action [list $command {*}$arguments]
        }
        compare - temps {
            set action [list $command {*}$arguments]
        }
        char - onepoint {
            if {[llength $arguments] < 2} {
                puts stderr [usage]
                return 2
            }
            set action [list $command {*}$arguments]
        }
        default {
            puts stderr [usage]
            return 2
        }
    }
    if {[catch {{*}$action} result options]} {
        set message $result
        if {[lindex [dict get $options -errorcode] 0] eq "FRLEVEL"} {
            puts stderr "frlevel: $message"
        } else {
            puts stderr "frlevel: internal error: [dict get $options -errorinfo]"
        }
        return 1
    }
    return [expr {[string is integer -strict $result] ? $result : 0}]
}
