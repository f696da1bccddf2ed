package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set tt {process tt vddl 1.20 vddh 3.30 temp 25}
set up {input {name A rail VDDL} output {name Y rail VDDH}}

# one slew and one load, so that a table is a single number
set frlevel::char::slews {0.1}
set frlevel::char::loads {0.03}

proc states {args} {
    return [dict merge {low_output 0.0 high_output 3.3 low_vddl 50e-12 low_vddh 1e-9
        high_vddl 80e-12 high_vddh 2e-9} $args]
}

proc edge {args} {
    return [dict create 0.03p [dict merge {delay 547e-12 low 0.6e-9 high 0.9e-9 settled 3.3
        q_vddl -10e-15 q_vddh -400e-15 q_input -26.28e-15} $args]]
}

proc tables {args} {
    set results [dict merge [dict create states [states] rise_0.1 [edge] fall_0.1 [edge settled 0.0]] $args]
    return [frlevel::char::tables $results $::tt $::up]
}

test char-energy-hand {rising edge on VDDH: 400 fC at 3.3 V is 1.32 pJ, less 1 nA for 0.2625 ns and
    2 nA for 20.0625 ns at 3.3 V (0.000133 pJ), less 30 fF times 3.3 V squared (0.3267 pJ): 0.99317 pJ} -body {
    format %.5f [lindex [dict get [tables] rise_energy_pj VDDH] 0 0]
} -result 0.99317

test char-energy-no-load-share {the falling edge keeps the whole charge less leakage: 1.32 pJ less
    2 nA for 0.2625 ns and 1 nA for 20.0625 ns at 3.3 V (0.0000680 pJ)} -body {
    format %.5f [lindex [dict get [tables] fall_energy_pj VDDH] 0 0]
} -result 1.31993

test char-energy-input-supply {VDDL gets no load share on a rising Y: 10 fC at 1.2 V less leakage} -body {
    format %.6f [lindex [dict get [tables] rise_energy_pj VDDL] 0 0]
} -result 0.011998

test char-capacitance-hand {26.28 fC from the input source over a 1.2 V swing is 21.9 fF} -body {
    format %.4f [dict get [tables] capacitance_pf rise]
} -result 0.0219

test char-leakage-hand {80 pA from VDDL at 1.2 V with A high is 96 pW, 1 nA from VDDH at 3.3 V with A low 3300 pW} -body {
    set leakage [dict get [tables] leakage_pw]
    list [format %.1f [dict get $leakage high VDDL]] [format %.1f [dict get $leakage low VDDH]]
} -result {96.0 3300.0}

test char-delay-edges {the input's rising edge gives cell_rise for a follower} -body {
    set result [tables rise_0.1 [edge delay 500e-12] fall_0.1 [edge delay 600e-12 settled 0.0]]
    list [dict get $result function] [lindex [dict get $result cell_rise_ns] 0 0] \
        [lindex [dict get $result cell_fall_ns] 0 0]
} -result {A 0.5 0.6}

test char-delay-edges-inverted {an inverting cell: the input's rising edge gives cell_fall} -body {
    set result [tables states [states low_output 3.3 high_output 0.0] \
        rise_0.1 [edge delay 500e-12 settled 0.0] fall_0.1 [edge delay 600e-12]]
    list [dict get $result function] [lindex [dict get $result cell_rise_ns] 0 0] \
        [lindex [dict get $result cell_fall_ns] 0 0]
} -result {!A 0.6 0.5}

test char-transition-either-order {the 10% to 90% time of a falling output, whose 90% comes first} -body {
    set result [tables fall_0.1 [edge low 0.9e-9 high 0.6e-9 settled 0.0]]
    lindex [dict get $result fall_transition_ns] 0 0
} -result 0.3

test char-no-logic-level {an output at 11% of VDDH with the input low is no logic level} -body {
    tables states [states low_output 0.363]
} -returnCodes error -match glob -result {*no logic level}

test char-settled-past-limit {an output that ends 11% short of VDDH has not switched} -body {
    tables rise_0.1 [edge settled 2.937]
} -returnCodes error -match glob -result {*output ends at 2.937 V*}

test char-settled-within-limit {an output that ends 9% short of VDDH has switched} -body {
    format %.3f [lindex [dict get [tables rise_0.1 [edge settled 3.003]] cell_rise_ns] 0 0]
} -result 0.547

test char-missing-figure {a run without its slew figure fails} -body {
    tables rise_0.1 [dict create 0.03p [dict remove [dict get [edge] 0.03p] high]]
} -returnCodes error -match glob -result {*has no high at 0.03 pF}

test char-missing-run {a slew that did not run fails} -body {
    frlevel::char::tables [dict create states [states] rise_0.1 [edge]] $::tt $::up
} -returnCodes error -match glob -result {*fall_0.1*did not run}

test char-missing-state {DC states without a supply current fail} -body {
    tables states [dict remove [states] high_vddh]
} -returnCodes error -match glob -result {*has no high_vddh}

proc log {text} {
    set file [file join [scratch] ngspice.log]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

test char-figures-read {state and load lines of a log} -body {
    frlevel::char::figures [log "Note: x\nfrl low_vddl 5e-11\nfrl 0.03p delay 5.47E-10 low 1e-9\n"]
} -result {low_vddl 5e-11 0.03p {delay 5.47E-10 low 1e-9}}

test char-figures-garbled {a figure that is not a number fails} -body {
    frlevel::char::figures [log "frl 0.03p delay 5.47E-10 low\n"]
} -returnCodes error -match glob -result {*cannot read*}

test char-figures-nan {a figure that ngspice gives as nan fails} -body {
    frlevel::char::figures [log "frl 0.03p delay nan low 1e-9\n"]
} -returnCodes error -match glob -result {*cannot read delay 'nan'*}

test char-figures-empty {a log without figures fails} -body {
    frlevel::char::figures [log "Error: no such vector\n"]
} -returnCodes error -match glob -result {*has no figures}

test char-figures-missing {a missing log fails} -body {
    frlevel::char::figures [file join [scratch] ngspice.log]
} -returnCodes error -match glob -result {*cannot be read}

test char-no-netlist {a cell that was never extracted is not characterised} -body {
    set folder [workspace frl_lsup_dcvs]
    run_frlevel $folder char frl_lsup_dcvs tt
} -match glob -result {1 {*build/extracted/frl_lsup_dcvs.spice: no extracted netlist; run signoff extract first*}}

test char-unknown-corner {a corner that corners.tcl does not hold fails} -body {
    set folder [workspace frl_lsup_dcvs]
    run_frlevel $folder char frl_lsup_dcvs hot
} -match glob -result {1 {*corners.tcl: has no corner hot*}}

test char-no-settings {a cell without Liberty settings has no pins to drive} -body {
    set folder [workspace frl_lsup_dcvs]
    file delete [file join $folder cells frl_lsup_dcvs liberty.tcl]
    run_frlevel $folder char frl_lsup_dcvs tt
} -match glob -result {1 {*liberty.tcl*}}

cleanupTests
