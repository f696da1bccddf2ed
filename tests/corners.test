package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc limits_with {from to} {
    set text [frlevel::read_file [file join $::root signoff frlevel.limits.toml]]
    if {[string first $from $text] < 0} {
        error "limits file has no '$from'"
    }
    set file [file join [scratch] frlevel.limits.toml]
    set channel [open $file w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return [frlevel::corners::read_toml $file]
}

set corners [frlevel::corners::read]

test corners-agree {corners.tcl and signoff's limits file state the same corners} -body {
    frlevel::corners::compare $corners [frlevel::corners::read_toml [file join $root signoff frlevel.limits.toml]]
} -result {}

test corners-vddh-past {a VDDH 10 mV off is a difference} -body {
    frlevel::corners::compare $corners [limits_with "vddh = 3.30" "vddh = 3.31"]
} -result {{corner tt: vddh is 3.30 here and 3.31 in the limits file}}

test corners-temp-past {a temperature one degree off is a difference} -body {
    frlevel::corners::compare $corners [limits_with "temp = 125" "temp = 124"]
} -result {{corner ss: temp is 125 here and 124 in the limits file}}

test corners-missing {a corner that the limits file lacks is a difference} -body {
    frlevel::corners::compare $corners [limits_with {name = "ff"} {name = "fast"}]
} -match glob -result {{corner fast is in the limits file only} {corner ff is in corners.tcl only}}

test corners-garbled {a limits file that is not TOML stops the comparison} -body {
    frlevel::corners::read_toml [file join $cases garbled.toml]
} -returnCodes error -match glob -result "*garbled.toml: cannot be read as TOML*"

test corners-bias {the bias of corners.tcl is the library's bias in central.toml} -body {
    set library [dict get [frlevel::corners::read_toml [file join $root signoff central.toml]] library bias]
    set ours [dict get $corners bias]
    set differences {}
    dict for {port value} $ours {
        set theirs [expr {[dict exists $library $port] ? [dict get $library $port] : "0"}]
        if {$theirs ne $value} {
            lappend differences "$port: $value here, $theirs in central.toml"
        }
    }
    set differences
} -result {}

cleanupTests
