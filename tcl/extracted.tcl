# the flat netlist that signoff extract writes: transistors, wiring capacitors and their sums

namespace eval frlevel::extracted {
    namespace path ::frlevel

    # kit device models that an X line may name, and the nets each takes
    variable models {
        sg13_lv_nmos 4 sg13_lv_pmos 4 sg13_hv_nmos 4 sg13_hv_pmos 4
        rppd 3 rsil 3 rhigh 3
        dantenna 2 dpantenna 2
    }
}

# returns a dict: ports, devices (name -> line words, kit models only), capacitors
# (name a b farads), resistors (name a b ohms)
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
                if {[catch {device [lrange $words 1 end]} problem]} {
                    fail $file "$where: $problem: '$line'"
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

# the words of an X line after its name as nets, model and parameters: the model is the
# last word before the first key=value
proc frlevel::extracted::instance {words} {
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [join $words] =]]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    return [dict create nets [lrange $words 0 [expr {$first - 2}]] \
        model [lindex $words [expr {$first - 1}]] parameters [lrange $words $first end]]
}

# the same for a kit device, its model and net count checked
proc frlevel::extracted::device {words} {
    variable models
    set device [instance $words]
    set model [dict get $device model]
    if {$model eq ""} {
        return -code error "no nets and model"
    }
    if {![dict exists $models [string tolower $model]]} {
        return -code error "$model is no kit device model that frlevel knows"
    }
    set count [dict get $models [string tolower $model]]
    set nets [dict get $device nets]
    if {[llength $nets] != $count} {
        return -code error "$model takes $count nets, not [llength $nets]"
    }
    foreach parameter [dict get $device parameters] {
        if {![regexp {^[A-Za-z_]\w*=\S+$} $parameter]} {
            return -code error "'$parameter' is no key=value parameter"
        }
    }
    return $device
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
