# the flat netlist that signoff extract writes: transistors, wiring capacitors and their sums

namespace eval frlevel::extracted {
    namespace path ::frlevel
}

# returns a dict: ports, devices (name -> line words), capacitors (name a b farads),
# resistors (name a b ohms)
proc frlevel::extracted::read {file cell} {
    if {![file exists $file]} {
        fail $file "no extracted netlist; run signoff extract first"
    }
    set netlist ""
    set inside 0
    foreach entry [cdl::lines $file] {
        lassign $entry number line words
        set where "line $number"
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set netlist [dict create ports [lrange $words 2 end] devices {} capacitors {} resistors {}]
                set inside 1
            }
            continue
        }
        if {$head in {.ends .end}} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        switch -glob -- $head {
            x* {
                if {[llength $words] < 6} {
                    fail $file "$where: cannot read the transistor '$line'"
                }
                dict set netlist devices [lindex $words 0] [lrange $words 1 end]
            }
            c* - r* {
                if {[llength $words] != 4} {
                    fail $file "$where: cannot read '$line'"
                }
                lassign $words name a b text
                set value [cdl::value $text $file $where]
                set kind [expr {[string match c* $head] ? "capacitors" : "resistors"}]
                dict lappend netlist $kind [list $name $a $b $value]
            }
            default {
                fail $file "$where: cannot read '$line'"
            }
        }
    }
    if {$netlist eq ""} {
        fail $file "has no subcircuit $cell"
    }
    if {$inside} {
        fail $file "subcircuit $cell has no .ends"
    }
    return $netlist
}

# wiring capacitance of each net (the sum of the C lines that touch it) and the largest
# coupling between two nets that are not supplies (the sum of the C lines between the two)
proc frlevel::extracted::wiring {netlist {supplies {VDDL VDDH VSS IOVSS}}} {
    set totals [dict create]
    set pairs [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor name a b value
        foreach net [lsort -unique [list $a $b]] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
        if {$a eq $b || $a in $supplies || $b in $supplies} {
            continue
        }
        set pair [lsort [list $a $b]]
        if {![dict exists $pairs $pair]} {
            dict set pairs $pair 0.0
        }
        dict set pairs $pair [expr {[dict get $pairs $pair] + $value}]
    }
    set largest {}
    dict for {pair value} $pairs {
        if {$largest eq "" || $value > [lindex $largest 2]} {
            set largest [list {*}$pair $value]
        }
    }
    return [dict create totals $totals largest $largest]
}

# the wiring figures as lines of text, signal nets first, in fF
proc frlevel::extracted::report {netlist {supplies {VDDL VDDH VSS IOVSS}}} {
    set wiring [wiring $netlist $supplies]
    set totals [dict get $wiring totals]
    set signal [lsort -dictionary [lmap net [dict keys $totals] {expr {$net in $supplies ? [continue] : $net}}]]
    set power [lmap net $supplies {expr {[dict exists $totals $net] ? $net : [continue]}}]
    set lines [list "wiring capacitance (sum of C lines, fF)"]
    foreach net [concat $signal $power] {
        lappend lines [format "  %-10s %8.2f" $net [expr {[dict get $totals $net] * 1e15}]]
    }
    set largest [dict get $wiring largest]
    if {$largest eq ""} {
        lappend lines "largest coupling between signal nets: none"
    } else {
        lassign $largest a b value
        lappend lines [format "largest coupling between signal nets: %s to %s, %.2f fF" $a $b [expr {$value * 1e15}]]
    }
    return [join $lines \n]
}
