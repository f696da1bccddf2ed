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

# the slew lines of an edge deck on a Y that bumps to 0.15 V at 0.2 ns and falls back before
# its edge from 1 to 2 ns, and on a Y that dips to 0.93 V before falling from 1 to 2 ns: both
# read 0.8 ns, where the first crossing of 10% (or 90%) after time 0 would read 1.7 ns
proc edge_levels_run {source} {
    set folder [scratch]
    set lines [list "edge levels" "vy y 0 $source" .control "tran 5p 3n"]
    lappend lines {*}[frlevel::char::edge_levels y 1.08] "echo frl low \$&low high \$&high" .endc .end
    frlevel::write_file [file join $folder deck.sp] [join $lines \n]\n
    exec sh -c "cd '$folder' && ngspice -b deck.sp > ngspice.log 2>&1"
    set figures [frlevel::char::figures [file join $folder ngspice.log]]
    format %.3f [expr {abs([dict get $figures high] - [dict get $figures low]) * 1e9}]
}

test char-transition-bump-rising {a bump over 10% before a rising edge is not its start} -body {
    edge_levels_run "pwl(0 0 0.2n 0.15 0.3n 0 1n 0 2n 1.08)"
} -result 0.800

test char-transition-bump-falling {a dip under 90% before a falling edge is not its start} -body {
    edge_levels_run "pwl(0 1.08 0.2n 0.93 0.3n 1.08 1n 1.08 2n 0)"
} -result 0.800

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

test char-loads {a cell's own loads make its grid, and a cell without them takes the six of every converter} -body {
    list [frlevel::char::loads_of frl_lsup_dcvs_x4] [frlevel::char::loads_of frl_lsup_dcvs]
} -result {{0.002 0.01 0.03 0.12 0.25 0.4} {0.002 0.005 0.01 0.03 0.06 0.1}}

test char-loads-no-point {loads without the datasheet point's 30 fF fail} -body {
    frlevel::char::grid_loads liberty.tcl {0.002 0.01 0.031 0.12 0.25 0.4}
} -returnCodes error -match glob -result {*liberty.tcl: loads do not hold the datasheet point's 0.03 pF}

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

# the isolation cell: EN high in the data input's runs, the enable's own runs with A high
set iso {input {name A rail VDDL} output {name Y rail VDDH} enable {name EN rail VDDL}}

proc iso_states {args} {
    return [dict merge [states] {low_disabled_output 0.0 high_disabled_output 0.0
        low_disabled_vddl 40e-12 low_disabled_vddh 0.5e-9 high_disabled_vddl 60e-12 high_disabled_vddh 3e-9} $args]
}

proc iso_tables {args} {
    set results [dict merge [dict create states [iso_states] rise_0.1 [edge] fall_0.1 [edge settled 0.0] \
        enable_rise_0.1 [edge delay 700e-12] enable_fall_0.1 [edge delay 650e-12 settled 0.0]] $args]
    return [frlevel::char::tables $results $::tt $::iso]
}

test char-enable-function {an output that follows A with EN high and stays low with EN low is A & EN} -body {
    dict get [iso_tables] function
} -result {A & EN}

test char-enable-arcs {each input's runs give its own arc: A 547 ps both ways, EN 700 ps rising and 650 ps falling} -body {
    set result [iso_tables]
    lmap key {cell_rise_ns cell_fall_ns enable_cell_rise_ns enable_cell_fall_ns} {format %.3f [lindex [dict get $result $key] 0 0]}
} -result {0.547 0.547 0.700 0.650}

test char-enable-energy-hand {EN rising: 400 fC at 3.3 V is 1.32 pJ, less 3 nA (A high, EN low) for 0.2625 ns and
    2 nA (A high, EN high) for 20.0625 ns at 3.3 V (0.000135 pJ), less 30 fF times 3.3 V squared: 0.99316 pJ} -body {
    format %.5f [lindex [dict get [iso_tables] enable_rise_energy_pj VDDH] 0 0]
} -result 0.99316

test char-enable-capacitance {the enable's capacitance comes from its own source's charge: 36 fC over 1.2 V is 30 fF} -body {
    set result [iso_tables enable_rise_0.1 [edge delay 700e-12 q_input -36e-15]]
    list [format %.4f [dict get $result enable_capacitance_pf rise]] [format %.4f [dict get $result capacitance_pf rise]]
} -result {0.0300 0.0219}

test char-enable-leakage {leakage in the four states: 60 pA from VDDL at 1.2 V with A high and EN low is 72 pW} -body {
    set leakage [dict get [iso_tables] leakage_pw]
    list [lsort [dict keys $leakage]] [format %.1f [dict get $leakage high_disabled VDDL]]
} -result {{high high_disabled low low_disabled} 72.0}

test char-enable-not-clamped {an output at 11% of VDDH with A high and EN low is no clamp} -body {
    iso_tables states [iso_states high_disabled_output 0.363]
} -returnCodes error -match glob -result {*0.363 V in state high_disabled, with the enable low, not low}

test char-enable-clamped-within {an output at 9% of VDDH with EN low is low} -body {
    dict get [iso_tables states [iso_states low_disabled_output 0.297]] function
} -result {A & EN}

test char-enable-inverting {an isolation cell whose output falls as A rises is refused} -body {
    iso_tables states [iso_states low_output 3.3 high_output 0.0]
} -returnCodes error -match glob -result {*an isolation cell's output follows its input}

test char-enable-missing-state {DC states without the EN-low states fail} -body {
    iso_tables states [states]
} -returnCodes error -match glob -result {*has no low_disabled_output}

test char-enable-missing-run {an enable slew that did not run fails} -body {
    frlevel::char::tables [dict create states [iso_states] rise_0.1 [edge] fall_0.1 [edge settled 0.0] \
        enable_rise_0.1 [edge delay 700e-12]] $::tt $::iso
} -returnCodes error -match glob -result {*enable_fall_0.1*did not run}

test char-enable-decks {the states deck holds EN high then low; the enable's deck drives EN with A high and
    measures the charge of EN's source} -body {
    set values {process tt vddl 1.2 vddh 3.3 temp 25}
    set states [frlevel::char::states_deck t $values $::iso {}]
    set edge [frlevel::char::edge_deck t $values $::iso {} rise 0.1 enable]
    list [regexp -all -inline -line {^alter ven dc=\S+$} $states] \
        [regexp -inline -line {^vin a 0 .*$} $edge] [regexp -inline -line {^ven en 0 .*$} $edge] \
        [regexp -inline {q_input integ \S+} $edge] [regexp -inline {trig v\(\w+\)} $edge]
} -result {{{alter ven dc=1.2} {alter ven dc=1.2} {alter ven dc=0} {alter ven dc=0}}\
    {{vin a 0 dc 1.2}} {{ven en 0 dc 0 pulse(0 1.2 0.2n 0.125n 0.125n 1 2)}} {{q_input integ i(ven)}} {{trig v(en)}}}
