package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set wiring [file join $::cases wiring]

proc femto {value} {
    return [format %.2f [expr {$value * 1e15}]]
}

proc totals {netlist} {
    set totals [dict get [frlevel::extracted::wiring $netlist] totals]
    return [lsort -stride 2 -index 0 [dict map {net value} $totals {femto $value}]]
}

proc largest {capacitors} {
    set netlist [dict create capacitors $capacitors]
    lassign [dict get [frlevel::extracted::wiring $netlist] largest] a b value
    return [list $a $b [femto $value]]
}

test extracted-devices {the transistors keep their nets, model and sizes, a continued line joined} -body {
    set netlist [frlevel::extracted::read [file join $wiring frl_case_wiring.spice] frl_case_wiring]
    list [dict get $netlist ports] [dict keys [dict get $netlist devices]] \
        [lrange [dict get $netlist devices X1] 0 4] [lindex [dict get $netlist devices X1] end]
} -result {{A Y VDDL VDDH VSS IOVSS} {X0 X1} {Y A VDDH VDDH sg13_hv_pmos} pre_layout=0}

test extracted-sums-hand {each net's sum equals the hand sums of the case} -body {
    totals [frlevel::extracted::read [file join $wiring frl_case_wiring.spice] frl_case_wiring]
} -result {A 7.00 VDDH 4.00 VSS 1.50 Y 9.90 n1 5.40}

test extracted-largest-hand {the largest coupling is A to Y, summed over both orders, not the larger VDDH to Y} -body {
    set netlist [frlevel::extracted::read [file join $wiring frl_case_wiring.spice] frl_case_wiring]
    lassign [dict get [frlevel::extracted::wiring $netlist] largest] a b value
    list $a $b [femto $value]
} -result {A Y 3.00}

test extracted-largest-first {the larger coupling given first is picked} -body {
    largest {{C1 h h_n 3e-15} {C2 a_n h 1e-15}}
} -result {h h_n 3.00}

test extracted-largest-last {the larger coupling given last is picked} -body {
    largest {{C1 a_n h 1e-15} {C2 h h_n 3e-15}}
} -result {h h_n 3.00}

test extracted-largest-summed {two small lines of one pair outweigh one larger line of another} -body {
    largest {{C1 a h 2e-15} {C2 h_n h 1.5e-15} {C3 h h_n 1.5e-15}}
} -result {h h_n 3.00}

test extracted-supply-pair {a coupling to a supply is no signal coupling} -body {
    dict get [frlevel::extracted::wiring [dict create capacitors {{C1 VDDH h 9e-15} {C2 VSS VDDL 9e-15}}]] largest
} -result {}

test extracted-kit-supplies {a kit cell's supplies go by the names it is given} -body {
    set netlist [dict create capacitors {{C1 iovdd lvld 9e-15} {C2 lvld lvld_n 1e-15}}]
    lassign [dict get [frlevel::extracted::wiring $netlist {vdd iovdd vss}] largest] a b value
    list $a $b [femto $value]
} -result {lvld lvld_n 1.00}

test extracted-report {the report gives signal nets, then supplies, and names the largest pair} -body {
    frlevel::extracted::report [frlevel::extracted::read [file join $wiring frl_case_wiring.spice] frl_case_wiring]
} -result {wiring capacitance (sum of C lines, fF)
  A              7.00
  n1             5.40
  Y              9.90
  VDDH           4.00
  VSS            1.50
largest coupling between signal nets: A to Y, 3.00 fF}

test extracted-kit-devices {the kit's resistor and diodes are read with their own nets} -body {
    set netlist [frlevel::extracted::read [file join $::cases kit leveldown_flat.spice] sg13g2_LevelDown]
    lmap name {X.Xsecondprot.XR X.Xsecondprot.XDN X.Xsecondprot.XDP Xn_lvinv} {
        set device [frlevel::extracted::device [dict get $netlist devices $name]]
        list [dict get $device model] [dict get $device nets]
    }
} -result {{rppd {A padres VSS}} {dantenna {IOVSS padres}} {dpantenna {padres VDDH}} {sg13_lv_nmos {Y padres_n VSS VSS}}}

test extracted-spaced-parameters {a parameter written with spaces around its = is read as one} -body {
    frlevel::extracted::device {a b sub! rppd l = 2.0um w= 1.0um}
} -result {nets {a b sub!} model rppd parameters {l=2.0um w=1.0um}}

test extracted-unknown-model {an X line whose model the kit does not have fails and names it} -body {
    frlevel::extracted::read [file join $::cases kit undefined.spice] sg13g2_LevelDown
} -returnCodes error -match glob -result "*undefined.spice: line 4: sg13g2_SecondaryProtection is no kit device model that frlevel knows: 'Xsecondprot *"

test extracted-garbled-device {a kit diode with one net fails} -body {
    frlevel::extracted::read [file join $::cases kit garbled_diode.spice] case_protection
} -returnCodes error -match glob -result "*garbled_diode.spice: line 3: dantenna takes 2 nets, not 1: 'XDN core*"

test extracted-garbled-parameter {a word after the parameters that is no key=value fails} -body {
    frlevel::extracted::device {a b c d sg13_lv_nmos w=1u 2u}
} -returnCodes error -result {'2u' is no key=value parameter}

test extracted-garbled-value {a capacitor value that is not a number fails} -body {
    frlevel::extracted::read [file join $wiring garbled_value.spice] frl_case_wiring
} -returnCodes error -match glob -result "*garbled_value.spice: line 10: cannot read the value '2,5e-15'"

test extracted-garbled-short {a capacitor with one net fails} -body {
    frlevel::extracted::read [file join $wiring garbled_short.spice] frl_case_wiring
} -returnCodes error -match glob -result "*garbled_short.spice: line 11: cannot read 'Cw5 n1 2.9e-15'"

test extracted-no-ends {a netlist cut short fails} -body {
    frlevel::extracted::read [file join $wiring no_ends.spice] frl_case_wiring
} -returnCodes error -match glob -result "*no_ends.spice: subcircuit frl_case_wiring has no .ends"

test extracted-missing {a missing netlist fails} -body {
    frlevel::extracted::read [file join $wiring nothing.spice] frl_case_wiring
} -returnCodes error -match glob -result "*nothing.spice: no extracted netlist; run signoff extract first"

test extracted-other-cell {a netlist without the cell fails} -body {
    frlevel::extracted::read [file join $wiring frl_case_wiring.spice] frl_lsup_dcvs
} -returnCodes error -match glob -result "*frl_case_wiring.spice: has no subcircuit frl_lsup_dcvs"

cleanupTests
