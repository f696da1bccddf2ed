package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set level_cases [file join $::cases levels]

proc case_levels {cdl own kit} {
    set rows [frlevel::levels::check [file join $::level_cases $cdl] frl_case_chain \
        [list [file join $::level_cases $own] [file join $::level_cases $kit]]]
    return [lmap row $rows {list [lindex $row 1] [lindex $row 3] [lindex $row end]}]
}

test levels-strip {the strip's chain passes at every corner, from the input pad through both converters to the output pad} -body {
    set status [catch {exec tclsh [file join $::root frlevel] levels frl_strip 2>@1} output]
    list $status [regexp -all -line { pass$} $output] [lindex [split [string trim $output] \n] end]
} -result {0 9 {levels of frl_strip: 0 misses over every corner}}

test levels-y-on-c2p {an up-converter's Y on the output pad's c2p fails at every corner} -body {
    set text [frlevel::read_file [frlevel::path cells frl_strip frl_strip.cdl]]
    set text [string map {"X1 p2c h1 " "X1 p2c c2p " "X7 h1 c2p " "X7 h1 Y7 "} $text]
    set cdl [file join [scratch] frl_strip.cdl]
    frlevel::write_file $cdl $text
    set rows {}
    dict for {corner values} [dict get [frlevel::corners::read] corners] {
        set files [list [frlevel::path lib [dict get $values library].lib] [frlevel::levels::kit_library $corner]]
        foreach row [frlevel::levels::check $cdl frl_strip $files] {
            if {[lindex $row 0] eq "c2p"} {
                lappend rows [list $corner [lindex $row 1] [lindex $row 3] [lindex $row end]]
            }
        }
    }
    set rows
} -result {{tt X1.Y Xout.c2p fail} {ss X1.Y Xout.c2p fail} {ff X1.Y Xout.c2p fail}}

test levels-at-the-rail {a driver at exactly the sink's rail passes} -body {
    case_levels chain.cdl own.lib kit.lib
} -result {{X7.Y Xout.c2p pass}}

test levels-past-the-rail {a driver 2 uV above the sink's rail fails} -body {
    case_levels chain.cdl own_high.lib kit.lib
} -result {{X7.Y Xout.c2p fail}}

test levels-no-range {an input with neither a range nor a rail fails} -body {
    case_levels chain.cdl own.lib kit_no_range.lib
} -returnCodes error -match glob -result {*kit_no_range.lib: input c2p of sg13g2_IOPadOut4mA has no input_voltage_range*}

test levels-missing-library {a library that is not there fails} -body {
    case_levels chain.cdl own.lib none.lib
} -returnCodes error -match glob -result {*none.lib: cannot be read}

test levels-missing-cell {a cell that no library holds fails} -body {
    case_levels chain.cdl kit.lib kit.lib
} -returnCodes error -match glob -result {*X7: frl_lsdn has no cell in *}

cleanupTests
