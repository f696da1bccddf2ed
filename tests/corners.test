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

test corners-bias {the bias of corners.tcl is the library's bias in cells.toml} -body {
    set library [dict get [frlevel::corners::read_toml [file join $root signoff cells.toml]] library bias]
    set ours [dict get $corners bias]
    set differences {}
    dict for {port value} $ours {
        set theirs [expr {[dict exists $library $port] ? [dict get $library $port] : "0"}]
        if {$theirs ne $value} {
            lappend differences "$port: $value here, $theirs in cells.toml"
        }
    }
    set differences
} -result {}

cleanupTests

test corners-include {an included file's vars reach the configuration, and its rows come first} -body {
    set settings [frlevel::corners::read_toml [file join $cases config including.toml]]
    list [dict get $settings vars top] [lmap row [dict get $settings spec] {dict get $row name}] \
        [llength [dict get $settings corner]] [dict exists $settings include]
} -result {frl_up_a {included_row own_row} 3 0}

test corners-include-missing {a missing included file stops the reader} -body {
    frlevel::corners::read_toml [file join $cases config missing.toml]
} -returnCodes error -match glob -result "*missing.toml: cannot be read as TOML: *absent.toml cannot be read*"

test corners-include-conflict {a key that the configuration and its include set differently stops the reader} -body {
    frlevel::corners::read_toml [file join $cases config conflict.toml]
} -returnCodes error -match glob -result "*conflict.toml: cannot be read as TOML: top is set here and in the included tests/cases/config/top.toml"

test corners-include-garbled {an included file that is not TOML stops the reader} -body {
    frlevel::corners::read_toml [file join $cases config garbled_include.toml]
} -returnCodes error -match glob -result "*garbled_include.toml: cannot be read as TOML: *garbled.toml: *"

test corners-include-itself {a file that includes itself stops the reader} -body {
    frlevel::corners::read_toml [file join $cases config itself.toml]
} -returnCodes error -match glob -result "*itself.toml: cannot be read as TOML: *includes itself"

test corners-top-once {the chosen topology is set in the [vars] of signoff/cells.toml and in no other configuration} -body {
    set setting {}
    foreach file [lsort [glob [file join $root signoff *.toml]]] {
        if {[regexp -line {^top\s*=} [frlevel::read_file $file]]} {
            lappend setting [file tail $file]
        }
    }
    set config [file join $root signoff cells.toml]
    list $setting [dict get [frlevel::corners::read_toml $config] vars top] \
        [expr {[frlevel::corners::origin $config top] eq [file normalize $config]}]
} -result {cells.toml frl_lsup_dcvs 1}

test corners-read-again {a file read again after its include changed gives the new values} -body {
    set folder [scratch]
    set top [file join $folder top.toml]
    set config [file join $folder config.toml]
    frlevel::write_file $top "\[vars\]\ntop = \"frl_up_a\"\n"
    frlevel::write_file $config "include = \"[file join $folder top.toml]\"\n"
    set first [dict get [frlevel::corners::read_toml $config] vars top]
    frlevel::write_file $top "\[vars\]\ntop = \"frl_up_b\"\n"
    set second [dict get [frlevel::corners::read_toml $config] vars top]
    file delete $top
    list $first $second [catch {frlevel::corners::read_toml $config}]
} -result {frl_up_a frl_up_b 1}
