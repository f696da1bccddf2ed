package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set onepoint [file join $::cases onepoint]
set base [file join $onepoint frl_lsup_dcvs_tt.json]

# the base case with one text replaced, as read
proc char_with {from to} {
    set file [file join [scratch] frl_lsup_dcvs_tt.json]
    file copy $::base $file
    rewrite $file $from $to
    return [frlevel::onepoint::read_char $file frl_lsup_dcvs tt]
}

# second-run figures equal to the base case's and to the case library's timing at 0.1 ns
# and 0.1 pF, with some scaled: key path, then factor
set base_char [frlevel::onepoint::read_char $base frl_lsup_dcvs tt]
set base_library [file join $onepoint frlevel_typ_1p20V_3p30V_25C.lib]
set base_timing [frlevel::onepoint::read_library $base_library frl_lsup_dcvs tt 0.1]
# and at the case grid's fastest slew and lightest load, 0.05 ns and 0.03 pF
set base_light [frlevel::onepoint::read_library $base_library frl_lsup_dcvs tt 0.03 0.05]
proc second {args} {
    set char $::base_char
    set second [dict create function A toggled A timing $::base_timing timing_light $::base_light]
    foreach key {leakage energy capacitance} {
        dict set second $key [dict get $char $key]
    }
    foreach {key factor} $args {
        dict set second {*}$key [expr {[dict get $second {*}$key] * $factor}]
    }
    return $second
}

proc verdict {rows label supply} {
    foreach row $rows {
        if {[lindex $row 0] eq $label && [lindex $row 1] eq $supply} {
            return [lindex $row 5]
        }
    }
    error "no row $label $supply"
}

test onepoint-read {the point is slew 0.1 ns, load 0.03 pF; energy is rise plus fall: 9 + 8 fJ on VDDL, 300 + 200 fJ on VDDH} -body {
    set char $base_char
    list [format %.1f [expr {[dict get $char energy VDDL] * 1e15}]] [format %.1f [expr {[dict get $char energy VDDH] * 1e15}]] \
        [format %.1f [expr {[dict get $char leakage low VDDL] * 1e12}]] [format %.1f [expr {[dict get $char leakage high VDDH] * 1e12}]] \
        [format %.1f [expr {[dict get $char capacitance fall] * 1e15}]] [dict get $char function]
} -result {17.0 500.0 100.0 1.0 21.0 A}

# 5.01% over and under the second run's 2 pW, 100 pW, 17 fJ and 500 fJ, and 4.99% within
foreach {name from to label supply result} {
    leakage-vddh-over {"VDDH": 2.000} {"VDDH": 2.1002} {leakage, A low} VDDH fail
    leakage-vddh-under {"VDDH": 2.000} {"VDDH": 1.8998} {leakage, A low} VDDH fail
    leakage-vddh-within {"VDDH": 2.000} {"VDDH": 2.0998} {leakage, A low} VDDH pass
    leakage-vddl-over {"VDDL": 100.0} {"VDDL": 105.01} {leakage, A low} VDDL fail
    leakage-vddl-under {"VDDL": 100.0} {"VDDL": 94.99} {leakage, A low} VDDL fail
    leakage-vddl-within {"VDDL": 100.0} {"VDDL": 95.01} {leakage, A low} VDDL pass
    energy-vddl-over 0.0090 0.0098517 {energy, rise + fall} VDDL fail
    energy-vddl-under 0.0090 0.0081483 {energy, rise + fall} VDDL fail
    energy-vddl-within 0.0090 0.0081517 {energy, rise + fall} VDDL pass
    energy-vddh-over 0.2000 0.22505 {energy, rise + fall} VDDH fail
    energy-vddh-under 0.2000 0.17495 {energy, rise + fall} VDDH fail
    energy-vddh-within 0.2000 0.17505 {energy, rise + fall} VDDH pass
} {
    test onepoint-$name "the characterisation's $label on $supply read as $to in place of $from: $result" -body {
        set rows [frlevel::onepoint::compare [char_with $from $to] [second]]
        list [verdict $rows $label $supply] [lsort -unique [lmap row $rows {
            expr {[lindex $row 0] eq $label && [lindex $row 1] eq $supply ? [continue] : [lindex $row 5]}
        }]]
    } -result [list $result pass]
}

test onepoint-leakage-high {each state is compared: VDDH with A high 5.01% over its 1 pW fails} -body {
    verdict [frlevel::onepoint::compare [char_with {"VDDH": 1.000} {"VDDH": 1.0501}] [second]] {leakage, A high} VDDH
} -result fail

test onepoint-worst-vddh {VDDL 3% and VDDH 4% apart: VDDH is the largest difference} -body {
    set rows [frlevel::onepoint::compare $base_char [second {energy VDDL} 1.03 {energy VDDH} 0.96]]
    lrange [frlevel::onepoint::worst $rows] 0 1
} -result {{energy, rise + fall} VDDH}

test onepoint-worst-vddl {VDDL 4% and VDDH 3% apart: VDDL is the largest difference} -body {
    set rows [frlevel::onepoint::compare $base_char [second {energy VDDL} 0.96 {energy VDDH} 1.03]]
    lrange [frlevel::onepoint::worst $rows] 0 1
} -result {{energy, rise + fall} VDDL}

test onepoint-zero-second {a second-run figure of zero cannot be compared and fails} -body {
    set rows [frlevel::onepoint::compare $base_char [second {leakage high VDDL} 0]]
    list [verdict $rows {leakage, A high} VDDL] [lrange [frlevel::onepoint::worst $rows] 0 1]
} -result {fail {{leakage, A high} VDDL}}

test onepoint-missing-key {a characterisation without the VDDH leakage with A high fails} -body {
    frlevel::onepoint::read_char [file join $onepoint missing_key.json] frl_lsup_dcvs tt
} -returnCodes error -match glob -result "*missing_key.json: leakage_pw high must hold exactly VDDL, VDDH"

test onepoint-garbled-number {a garbled number fails, although tcllib's json2dict alone would take 2.0x0 as 2.0} -body {
    frlevel::onepoint::read_char [file join $onepoint garbled_number.json] frl_lsup_dcvs tt
} -returnCodes error -match glob -result "*garbled_number.json: is not a JSON object"

test onepoint-not-finite {a number too large for a double fails} -body {
    char_with {"VDDL": 120.0} {"VDDL": 1e400}
} -returnCodes error -match glob -result "*leakage_pw high VDDL: '1e400' is not a number"

test onepoint-nan {NaN, which Tcl would take as a double, fails} -body {
    char_with {"VDDL": 120.0} {"VDDL": NaN}
} -returnCodes error -match glob -result "*frl_lsup_dcvs_tt.json: is not a JSON object"

test onepoint-cut-short {a file cut short fails} -body {
    char_with "1.000\}\}" "1.000\}"
} -returnCodes error -match glob -result "*frl_lsup_dcvs_tt.json: is not a JSON object"

test onepoint-quoted-number {a table entry that is text, not a number, fails} -body {
    char_with 0.3000 {"0,3"}
} -returnCodes error -match glob -result "*rise_energy_pj VDDH, row 3: '0,3' is not a number"

test onepoint-no-point {a grid without the 0.1 ns slew fails} -body {
    char_with {[0.02, 0.05, 0.1, 0.2} {[0.02, 0.05, 0.12, 0.2}
} -returnCodes error -match glob -result "*slews_ns has no point at 0.1"

test onepoint-short-table {a table with a row short fails} -body {
    char_with {0.0061, 0.0073, 0.0085, 0.0098, 0.0110, 0.0122} {0.0061, 0.0073, 0.0085, 0.0098, 0.0110}
} -returnCodes error -match glob -result "*rise_energy_pj VDDL: row 1 must have 6 values, one for each load"

test onepoint-missing-file {a characterisation that does not exist fails} -body {
    frlevel::onepoint::read_char [file join $onepoint nothing.json] frl_lsup_dcvs tt
} -returnCodes error -match glob -result "*nothing.json: is missing: run frlevel char frl_lsup_dcvs tt"

test onepoint-corner-differs {a characterisation whose VDDL is not the corner's fails before any run} -body {
    set file [file join [scratch] frl_lsup_dcvs_tt.json]
    file copy $base $file
    rewrite $file {"vddl": 1.2} {"vddl": 1.32}
    frlevel::onepoint::check frl_lsup_dcvs tt $file
} -returnCodes error -match glob -result "*frl_lsup_dcvs_tt.json: vddl is 1.32, but corner tt of corners.tcl has 1.20"

# the Liberty timing of the arc A to Y

# the case library with some texts replaced
proc library_with {args} {
    set file [file join [scratch] frlevel_typ_1p20V_3p30V_25C.lib]
    file copy $::base_library $file
    foreach {from to} $args {
        rewrite $file $from $to
    }
    return $file
}

proc timing_ns {timing} {
    return [lmap kind {cell_rise cell_fall rise_transition fall_transition} {format %.4f [expr {[dict get $timing $kind] * 1e9}]}]
}

test onepoint-heaviest {the heaviest load is the grid's last: 0.1 pF, and 0.4 pF on the grid of frl_lsup_dcvs_x4} -body {
    list [dict get $base_char heaviest] \
        [dict get [char_with {[0.002, 0.005, 0.01, 0.03, 0.06, 0.1]} {[0.002, 0.01, 0.03, 0.12, 0.25, 0.4]}] heaviest]
} -result {0.1 0.4}

test onepoint-library {the case library at 0.1 ns and 0.1 pF: the last value of the second row of each table} -body {
    timing_ns $base_timing
} -result {1.1077 0.6903 1.8389 0.4496}

test onepoint-library-grid {on loads of 0.03, 0.12 and 0.4 pF the heaviest is read at 0.4 pF} -body {
    timing_ns [frlevel::onepoint::read_library [library_with {0.03, 0.06, 0.1} {0.03, 0.12, 0.4}] frl_lsup_dcvs tt 0.4]
} -result {1.1077 0.6903 1.8389 0.4496}

test onepoint-library-no-load {tables without the heaviest load fail, although 0.1 pF lies inside them} -body {
    frlevel::onepoint::read_library [library_with {0.03, 0.06, 0.1} {0.03, 0.06, 0.12}] frl_lsup_dcvs tt 0.1
} -returnCodes error -match glob -result "*: cell_rise of the arc A to Y of frl_lsup_dcvs: index_2 has no point at 0.1 pF"

test onepoint-library-no-slew {tables without the 0.1 ns slew fail} -body {
    frlevel::onepoint::read_library [library_with {"0.05, 0.1"} {"0.05, 0.2"}] frl_lsup_dcvs tt 0.1
} -returnCodes error -match glob -result "*: cell_rise of the arc A to Y of frl_lsup_dcvs: index_1 has no point at 0.1 ns"

test onepoint-library-no-cell {a library without the cell fails} -body {
    frlevel::onepoint::read_library [library_with {cell (frl_lsup_dcvs)} {cell (frl_lsdn)}] frl_lsup_dcvs tt 0.1
} -returnCodes error -match glob -result "*.lib: library frlevel_typ_1p20V_3p30V_25C has no cell (frl_lsup_dcvs)"

test onepoint-library-no-table {an arc without fall_transition fails} -body {
    frlevel::onepoint::read_library [library_with {fall_transition (delay} {fall_slew (delay}] frl_lsup_dcvs tt 0.1
} -returnCodes error -match glob -result "*.lib: the arc A to Y of frl_lsup_dcvs has no fall_transition"

test onepoint-library-no-arc {a pin Y with no timing group from A fails} -body {
    frlevel::onepoint::read_library [library_with {related_pin : "A";} {related_pin : "B";}] frl_lsup_dcvs tt 0.1
} -returnCodes error -match glob -result "*.lib: pin Y of frl_lsup_dcvs has 0 timing groups from A"

test onepoint-library-garbled {a garbled number in a table fails} -body {
    frlevel::onepoint::read_library [library_with 1.1077 1.10.77] frl_lsup_dcvs tt 0.1
} -returnCodes error -match glob -result "*: line 25: cell_rise of the arc A to Y of frl_lsup_dcvs, values: cannot read the number '1.10.77'"

test onepoint-library-short-row {a row short of a value fails} -body {
    frlevel::onepoint::read_library [library_with {0.2223, 0.3203, 0.4496} {0.2223, 0.4496}] frl_lsup_dcvs tt 0.1
} -returnCodes error -match glob -result "*: fall_transition of the arc A to Y of frl_lsup_dcvs: a row of 2 values for 3 loads"

test onepoint-library-missing {a library that does not exist fails} -body {
    frlevel::onepoint::read_library [file join $onepoint nothing.lib] frl_lsup_dcvs tt 0.1
} -returnCodes error -match glob -result "*nothing.lib: is missing: run frlevel liberty tt"

# the Liberty 1.01% over and under the timing run fails, 0.99% passes
foreach kind {cell_rise cell_fall rise_transition fall_transition} {
    foreach {name factor result} {over 1.0101 fail under 0.9899 fail within-over 1.0099 pass within-under 0.9901 pass} {
        test onepoint-timing-$kind-$name "the Liberty's $kind at $factor times the timing run's: $result" -body {
            set library [dict replace $base_timing $kind [expr {[dict get $base_timing $kind] * $factor}]]
            set rows [frlevel::onepoint::compare_timing $library [dict get [second] timing]]
            list [lindex [lsearch -inline -index 0 $rows $kind] 5] \
                [lsort -unique [lmap row $rows {expr {[lindex $row 0] eq $kind ? [continue] : [lindex $row 5]}}]]
        } -result [list $result pass]
    }
}

test onepoint-timing-swapped {the Liberty's rise and fall exchanged fails every row at 0.1 pF} -body {
    set swapped [dict create]
    foreach {kind other} {cell_rise cell_fall cell_fall cell_rise rise_transition fall_transition fall_transition rise_transition} {
        dict set swapped $kind [dict get $base_timing $other]
    }
    lmap row [frlevel::onepoint::compare_timing $swapped [dict get [second] timing]] {lindex $row 5}
} -result {fail fail fail fail}

test onepoint-timing-worst-transition {cell_rise 0.5% and fall_transition 0.8% apart: fall_transition is the largest difference} -body {
    set rows [frlevel::onepoint::compare_timing $base_timing [dict get [second {timing cell_rise} 1.005 {timing fall_transition} 0.992] timing]]
    lindex [frlevel::onepoint::worst $rows] 0
} -result fall_transition

test onepoint-timing-worst-delay {cell_rise 0.8% and fall_transition 0.5% apart: cell_rise is the largest difference} -body {
    set rows [frlevel::onepoint::compare_timing $base_timing [dict get [second {timing cell_rise} 0.992 {timing fall_transition} 1.005] timing]]
    lindex [frlevel::onepoint::worst $rows] 0
} -result cell_rise

test onepoint-timing-zero {a timing-run figure of zero fails and is the worst} -body {
    set rows [frlevel::onepoint::compare_timing $base_timing [dict get [second {timing cell_rise} 1.005 {timing rise_transition} 0] timing]]
    list [lmap row $rows {lindex $row 5}] [lindex [frlevel::onepoint::worst $rows] 0]
} -result {{pass pass fail pass} rise_transition}

test onepoint-timing-deck {A pulses from a DC low with 0.125 ns ramps and 20 ns high, Y carries the load, and the edges
        are measured 50% to 50% and 10% to 90%} -body {
    set deck [frlevel::onepoint::timing_deck {} {process tt vddl 1.20 vddh 3.30 temp 25} {VDDL VDDH} A 0.1]
    lmap line [split $deck \n] {expr {[regexp {^(cl|va|tran|meas) } $line] ? $line : [continue]}}
} -result {{cl y 0 1e-13} {va a 0 dc 0 pulse(0 1.2 1e-09 1.25e-10 1.25e-10 2e-08 1)} {tran 5e-12 4.125e-08 0 5e-12}\
    {meas tran cell_rise trig v(a) val=0.6 rise=1 targ v(y) val=1.65 rise=1}\
    {meas tran cell_fall trig v(a) val=0.6 fall=1 targ v(y) val=1.65 fall=1}\
    {meas tran middle_rise when v(y)=1.65 rise=1} {meas tran middle_fall when v(y)=1.65 fall=1}\
    {meas tran rise_low when v(y)=0.33 rise=last to=$&middle_rise} {meas tran rise_high when v(y)=2.97 rise=1 td=$&middle_rise}\
    {meas tran fall_high when v(y)=2.97 fall=last to=$&middle_fall} {meas tran fall_low when v(y)=0.33 fall=1 td=$&middle_fall}}

test onepoint-timing-deck-light {the second point's deck takes its own slew, load and step} -body {
    set deck [frlevel::onepoint::timing_deck {} {process tt vddl 1.20 vddh 3.30 temp 25} {VDDL VDDH} A 0.002 0.02 1e-11]
    lmap line [split $deck \n] {expr {[regexp {^(cl|va|tran) } $line] ? $line : [continue]}}
} -result {{cl y 0 2e-15} {va a 0 dc 0 pulse(0 1.2 1e-09 2.5e-11 2.5e-11 2e-08 1)} {tran 1e-11 4.105e-08 0 1e-11}}

# a Y that bumps to 0.15 V at 0.2 ns and falls back before its edge from 1 to 2 ns, then
# falls from 22 to 23 ns after a bump down to 3.15 V: the deck's transition lines read
# 0.8 ns on both edges, where the first crossings of 10% and 90% would read 1.7 ns
test onepoint-timing-bump {the transitions start at the crossings nearest each edge's middle, not at a bump before it} -body {
    set folder [scratch]
    set deck [frlevel::onepoint::timing_deck {} {process tt vddl 1.20 vddh 3.30 temp 25} {VDDL VDDH} A 0.1]
    set lines [list "bump" "vy y 0 pwl(0 0 0.2n 0.5 0.3n 0 1n 0 2n 3.3 20n 3.3 20.2n 2.8 20.3n 3.3 22n 3.3 23n 0)" \
        .control "tran 5p 25n"]
    foreach line [split $deck \n] {
        if {[regexp {^(meas tran (middle|rise_|fall_)|let |echo frl (rise|fall)_transition)} $line]} {
            lappend lines $line
        }
    }
    lappend lines .endc .end
    frlevel::write_file [file join $folder deck.sp] [join $lines \n]\n
    exec sh -c "cd '$folder' && ngspice -b deck.sp > ngspice.log 2>&1"
    set figures [frlevel::onepoint::figures $folder {rise_transition fall_transition}]
    lmap key {rise_transition fall_transition} {format %.3f [expr {[dict get $figures $key] * 1e9}]}
} -result {0.800 0.800}

test onepoint-nil-both {VDDH figures of 1e-25 and -1e-30, below the nil of 1e-21, agree} -body {
    frlevel::onepoint::row "leakage, A low" VDDH 1e-25 -1e-30 0.05
} -result {{leakage, A low} VDDH 1e-25 -1e-30 0.0 pass}

test onepoint-nil-one-above {a figure of 2e-21 against 0 fails, in both orders} -body {
    list [lindex [frlevel::onepoint::row x VDDH 2e-21 0 0.05] 5] [lindex [frlevel::onepoint::row x VDDH 0 2e-21 0.05] 5]
} -result {fail fail}

test onepoint-timing-deck-inverted {when Y is !A, Y rises on the falling edge of A} -body {
    set deck [frlevel::onepoint::timing_deck {} {process tt vddl 1.20 vddh 3.30 temp 25} {VDDL VDDH} !A 0.4]
    lmap line [split $deck \n] {expr {[regexp {^(cl|meas tran cell_)} $line] ? $line : [continue]}}
} -result {{cl y 0 4e-13} {meas tran cell_rise trig v(a) val=0.6 fall=1 targ v(y) val=1.65 rise=1}\
    {meas tran cell_fall trig v(a) val=0.6 rise=1 targ v(y) val=1.65 fall=1}}

# a timing run's log with the given figures
proc timing_log {figures} {
    set folder [scratch]
    set channel [open [file join $folder ngspice.log] w]
    puts $channel "Note: no compatibility mode selected!"
    dict for {key value} $figures {
        puts $channel "frl $key $value"
    }
    close $channel
    return [frlevel::onepoint::timing_figures $folder]
}

test onepoint-timing-figures {the four figures of the log, and nothing else} -body {
    timing_log {cell_rise 1.1e-09 cell_fall 6.9e-10 rise_transition 1.84e-09 fall_transition 4.5e-10 other 1}
} -result {cell_rise 1.1e-09 cell_fall 6.9e-10 rise_transition 1.84e-09 fall_transition 4.5e-10}

test onepoint-timing-missing {a run whose Y never falls gives no fall figures and fails} -body {
    timing_log {cell_rise 1.1e-09 rise_transition 1.84e-09}
} -returnCodes error -match glob -result "*/ngspice.log: gives no number for cell_fall, fall_transition"

test onepoint-timing-garbled {a figure that is not a number fails} -body {
    timing_log {cell_rise 1.1e-09 cell_fall 6.9e-10 rise_transition 1.84e-0.9 fall_transition 4.5e-10}
} -returnCodes error -match glob -result "*/ngspice.log: gives no number for rise_transition"

# the input capacitance band, against a hand figure of 20 fF
foreach {name value result} {low-past 11.99 fail low-within 12.01 pass high-within 27.99 pass high-past 28.01 fail} {
    test onepoint-band-$name "an input capacitance of $value fF is [expr {$value / 20}] of a 20 fF hand figure: $result" -body {
        set char [dict create capacitance [dict create rise [expr {$value * 1e-15}] fall 20e-15]]
        set rows [frlevel::onepoint::ratios $char [second] [dict create total 20e-15]]
        list [lindex $rows 0 4] [lindex $rows 1 4]
    } -result [list $result pass]
}

test onepoint-oxide {tox of sg13_lv_nmos is the card's 2.2404 nm at tt and 1.04 times that at ss} -body {
    list [format %.4f [expr {[frlevel::onepoint::oxide ihp-sg13g2 sg13_lv_nmos tt] * 1e9}]] \
        [format %.4f [expr {[frlevel::onepoint::oxide ihp-sg13g2 sg13_lv_nmos ss] * 1e9}]] \
        [format %.4f [expr {[frlevel::onepoint::oxide ihp-sg13g2 sg13_hv_nmos tt] * 1e9}]]
} -result {2.2404 2.3300 7.4256}

test onepoint-oxide-model {a model that is no kit transistor fails} -body {
    frlevel::onepoint::oxide ihp-sg13g2 sg13_mv_nmos tt
} -returnCodes error -result "sg13_mv_nmos: is not a kit transistor"

test onepoint-oxide-process {a process the corner file lacks fails} -body {
    frlevel::onepoint::oxide ihp-sg13g2 sg13_hv_pmos xx
} -returnCodes error -match glob -result "*cornerMOShv.lib: section mos_xx has no sg13g2_hv_pmos_toxo"

test onepoint-hand {gates on A: MN0 1.3 x 0.13 um2 x 3.4531e-11 / 2.2404e-9 = 2.605 fF, MP0 3 x 0.13 x 3.4531e-11 / 1.9704e-9
        = 6.835 fF; with the wiring case's 7.00 fF on A, 16.439 fF} -body {
    set netlist [frlevel::extracted::read [file join $::cases wiring frl_case_wiring.spice] frl_case_wiring]
    set hand [frlevel::onepoint::hand [file join $::root cells frl_lsup_dcvs frl_lsup_dcvs.cdl] frl_lsup_dcvs A $netlist ihp-sg13g2 tt]
    list [lmap device [dict get $hand devices] {format "%s %.2f %.3f" [dict get $device name] [dict get $device area] \
        [expr {[dict get $device capacitance] * 1e15}]}] [format %.3f [expr {[dict get $hand total] * 1e15}]]
} -result {{{MN0 0.17 2.605} {MP0 0.39 6.835}} 16.439}

test onepoint-hand-no-wiring {an input with no capacitor in the extracted netlist fails} -body {
    set netlist [frlevel::extracted::read [file join $::cases wiring frl_case_wiring.spice] frl_case_wiring]
    frlevel::onepoint::hand [file join $::root cells frl_lsup_dcvs frl_lsup_dcvs.cdl] frl_lsup_dcvs A_N $netlist ihp-sg13g2 tt
} -returnCodes error -result "A_N: has no wiring capacitance in the extracted netlist"

# logs of the three runs: 50 and 100 pA on VDDL, 1 and 2 pA on VDDH with A low and high,
# 10 fC from VDDL, 250 fC from VDDH and 24 fC into A on each edge
proc logs {args} {
    set values [dict create \
        leakage_low {first_vddl -1.25e-17 second_vddl -1.25e-17 first_vddh -2.5e-19 second_vddh -2.5e-19 y_end 0.0} \
        leakage_high {first_vddl -2.5e-17 second_vddl -2.5e-17 first_vddh -5e-19 second_vddh -5e-19 y_end 3.3} \
        toggle {charge_vddl -1e-14 charge_vddh -2.5e-13 charge_rise -2.4e-14 charge_fall 2.4e-14 y_rise 3.3 y_fall 0.0}]
    foreach {run key value} $args {
        if {$value eq ""} {
            dict unset values $run $key
        } else {
            dict set values $run $key $value
        }
    }
    set folders [dict create]
    dict for {run figures} $values {
        set folder [file join [scratch] $run]
        file mkdir $folder
        set channel [open [file join $folder ngspice.log] w]
        puts $channel "Note: no compatibility mode selected!"
        dict for {key value} $figures {
            puts $channel "frl $key $value"
        }
        close $channel
        dict set folders $run $folder
    }
    return [frlevel::onepoint::measure $folders {process tt vddl 1.20 vddh 3.30 temp 25} {VDDL VDDH}]
}

test onepoint-measure {leakage 50 pA x 1.2 V = 60 pW; VDDH energy 250 fC x 3.3 V - 30 fF x 3.3^2 - 4.95 pW x 10 ns = 498.29995 fJ;
        VDDL 10 fC x 1.2 V - 90 pW x 10 ns = 11.99910 fJ; 24 fC / 1.2 V = 20 fF} -body {
    set figures [logs]
    list [format %.3f [expr {[dict get $figures leakage low VDDL] * 1e12}]] [format %.3f [expr {[dict get $figures leakage high VDDH] * 1e12}]] \
        [format %.5f [expr {[dict get $figures energy VDDH] * 1e15}]] [format %.5f [expr {[dict get $figures energy VDDL] * 1e15}]] \
        [format %.3f [expr {[dict get $figures capacitance rise] * 1e15}]] [format %.3f [expr {[dict get $figures capacitance fall] * 1e15}]] \
        [dict get $figures function] [dict get $figures toggled]
} -result {60.000 6.600 498.29995 11.99910 20.000 20.000 A A}

test onepoint-inverted {Y high with A low and low with A high reads as !A} -body {
    dict get [logs leakage_low y_end 3.3 leakage_high y_end 0.0] function
} -result !A

test onepoint-midrail {Y at half its rail at the end of the hold is no logic level} -body {
    dict get [logs leakage_high y_end 1.65] function
} -result none

test onepoint-unsettled {100 pA, then 101.02 pA: just past 1% apart, the leakage run has not settled} -body {
    logs leakage_high second_vddl -2.5255e-17
} -returnCodes error -match glob -result "*leakage_high/ngspice.log: VDDL has not settled: 1e-10 A, then 1.01e-10 A"

test onepoint-settled {100 pA, then 101.0 pA: within 1%} -body {
    format %.2f [expr {[dict get [logs leakage_high second_vddl -2.525e-17] leakage high VDDL] * 1e12}]
} -result 120.60

test onepoint-missing-figure {a figure the run did not give fails} -body {
    logs toggle charge_vddh {}
} -returnCodes error -match glob -result "*toggle/ngspice.log: gives no number for charge_vddh"

test onepoint-garbled-figure {a figure that is not a number fails} -body {
    logs leakage_low first_vddh 2.5e-19.1
} -returnCodes error -match glob -result "*leakage_low/ngspice.log: gives no number for first_vddh"

test onepoint-nan-figure {a run that prints nan for a figure fails} -body {
    logs toggle charge_rise nan
} -returnCodes error -match glob -result "*toggle/ngspice.log: gives no number for charge_rise"

test onepoint-report {equal figures pass; a second run that reads Y as !A, or whose cell_fall is 2% off, fails the report} -body {
    set char [frlevel::onepoint::read_char $base frl_lsup_dcvs tt]
    dict set char library $base_library
    dict set char timing $base_timing
    dict set char timing_light $base_light
    set hand [dict create devices {} wiring 6e-15 total 25e-15]
    set out [open [file join [scratch] report.txt] w]
    set first [frlevel::onepoint::report $char [second] $hand $out]
    set inverted [second]
    dict set inverted function !A
    set failed [frlevel::onepoint::report $char $inverted $hand $out]
    set slow [frlevel::onepoint::report $char [second {timing cell_fall} 1.02] $hand $out]
    set light [frlevel::onepoint::report $char [second {timing_light rise_transition} 1.02] $hand $out]
    close $out
    list $first $failed $slow $light
} -result {0 1 1 1}

test onepoint-report-light {the second point's block names its slew and load, the case grid's fastest and lightest} -body {
    set char [frlevel::onepoint::read_char $base frl_lsup_dcvs tt]
    dict set char library $base_library
    dict set char timing $base_timing
    dict set char timing_light $base_light
    dict set char fastest 0.05
    dict set char lightest 0.03
    set hand [dict create devices {} wiring 6e-15 total 25e-15]
    set file [file join [scratch] report.txt]
    set out [open $file w]
    frlevel::onepoint::report $char [second] $hand $out
    close $out
    regexp -all -inline -line {^Liberty .*$} [frlevel::read_file $file]
} -match glob -result {{Liberty * A to Y at slew 0.1 ns, load 0.1 pF (the grid's heaviest):}\
    {Liberty * A to Y at slew 0.05 ns, load 0.03 pF (the grid's fastest slew and lightest load):}}

# a characterisation file in the workspace with the given figures, rise and fall split 3 to 2
proc write_char {folder figures} {
    set text [frlevel::read_file $::base]
    set map {}
    foreach {old supply edge share} {0.0090 VDDL rise 0.6 0.0080 VDDL fall 0.4 0.3000 VDDH rise 0.6 0.2000 VDDH fall 0.4} {
        lappend map $old [format %.8g [expr {[dict get $figures energy $supply] * $share * 1e12}]]
    }
    foreach {old state supply} {{"VDDL": 100.0} low VDDL {"VDDH": 2.000} low VDDH {"VDDL": 120.0} high VDDL {"VDDH": 1.000} high VDDH} {
        lappend map $old [format {"%s": %.8g} $supply [expr {[dict get $figures leakage $state $supply] * 1e12}]]
    }
    foreach edge {rise fall} old {0.0220 0.0210} {
        lappend map "\"$edge\": $old" [format {"%s": %.8g} $edge [expr {[dict get $figures capacitance $edge] * 1e12}]]
    }
    set file [file join $folder build char tt frl_lsup_dcvs.json]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return $file
}

test onepoint-simulated {the second run on the extracted cell: Y follows A, both edges' input capacitance lie in the band,
        and the figures of all four runs are above zero} -body {
    set folder [extracted_workspace]
    set netlist [frlevel::extracted::read [file join $folder build extracted frl_lsup_dcvs.spice] frl_lsup_dcvs]
    set values [dict get [frlevel::corners::read] corners tt]
    set ::simulated [frlevel::onepoint::simulate $netlist ihp-sg13g2 $values {VDDL VDDH} [scratch] 2 {A 0.1} {A 0.002 0.02 1e-11}]
    set hand [frlevel::onepoint::hand [file join $::root cells frl_lsup_dcvs frl_lsup_dcvs.cdl] frl_lsup_dcvs A $netlist ihp-sg13g2 tt]
    set positive [lsort -unique [lmap value [list {*}[dict values [dict get $::simulated leakage low]] \
        {*}[dict values [dict get $::simulated leakage high]] {*}[dict values [dict get $::simulated energy]] \
        {*}[dict values [dict get $::simulated timing]] {*}[dict values [dict get $::simulated timing_light]]] {expr {$value > 0}}]]
    list [dict get $::simulated function] [dict get $::simulated toggled] $positive \
        [lsort -unique [lmap row [frlevel::onepoint::ratios $::simulated $::simulated $hand] {lindex $row 4}]]
} -cleanup {
    restore_pdk
} -result {A A 1 pass}

# the case library in the workspace, with the given timing figures at 0.1 ns and 0.1 pF,
# and at 0.02 ns and 0.002 pF, the case characterisation's fastest slew and lightest load,
# which take the places of 0.05 ns and 0.03 pF in the grid
proc write_library {folder timing light} {
    set map [list {"0.05, 0.1"} {"0.02, 0.1"} {"0.03, 0.06, 0.1"} {"0.002, 0.06, 0.1"}]
    foreach {old kind} {1.1077 cell_rise 0.6903 cell_fall 1.8389 rise_transition 0.4496 fall_transition} {
        lappend map $old [format %.8g [expr {[dict get $timing $kind] * 1e9}]]
    }
    foreach {old kind} {0.5148 cell_rise 0.5293 cell_fall 0.6582 rise_transition 0.2222 fall_transition} {
        lappend map $old [format %.8g [expr {[dict get $light $kind] * 1e9}]]
    }
    set file [file join $folder build lib frlevel_typ_1p20V_3p30V_25C.lib]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel [string map $map [frlevel::read_file $::base_library]]
    close $channel
    return $file
}

test onepoint-command {frlevel onepoint on the workspace: figures 2% and cell_rise 0.5% off pass, the VDDH energy 6%,
        fall_transition 1.5% and the second point's rise_transition 2.5 times off fail} -body {
    set folder [extracted_workspace]
    if {![info exists ::simulated]} {
        error "onepoint-simulated gave no figures"
    }
    set figures $::simulated
    foreach key {{leakage low VDDL} {leakage low VDDH} {leakage high VDDL} {leakage high VDDH} {energy VDDL}} {
        dict set figures {*}$key [expr {[dict get $figures {*}$key] * 1.02}]
    }
    dict set figures energy VDDH [expr {[dict get $figures energy VDDH] * 1.06}]
    write_char $folder $figures
    set timing [dict get $::simulated timing]
    dict set timing cell_rise [expr {[dict get $timing cell_rise] * 1.005}]
    dict set timing fall_transition [expr {[dict get $timing fall_transition] * 1.015}]
    set light [dict get $::simulated timing_light]
    dict set light rise_transition [expr {[dict get $light rise_transition] * 2.5}]
    write_library $folder $timing $light
    lassign [run_frlevel $folder onepoint frl_lsup_dcvs tt -j 2] code output
    list $code [regexp -all -inline -line {^\S.* (?:pass|fail)$} $output]
} -match glob -result {1 {{leakage, A low * VDDL * pass} {leakage, A low * VDDH * pass} {leakage, A high * VDDL * pass}\
    {leakage, A high * VDDH * pass} {energy, rise + fall  VDDL * pass} {energy, rise + fall  VDDH * fail} {function * A * A * pass}\
    {Y toggled as * A * A * pass} {cell_rise * +0.50%  pass} {cell_fall * +0.00%  pass} {rise_transition * +0.00%  pass}\
    {fall_transition * +1.50%  fail} {cell_rise * +0.00%  pass} {cell_fall * +0.00%  pass} {rise_transition * +150.00%  fail}\
    {fall_transition * +0.00%  pass}}}

test onepoint-no-library {a corner whose library has not been written fails before any run} -body {
    set folder [workspace frl_lsup_dcvs]
    set file [file join $folder build char tt frl_lsup_dcvs.json]
    file mkdir [file dirname $file]
    file copy $base $file
    run_frlevel $folder onepoint frl_lsup_dcvs tt
} -match glob -result "1 {*build/lib/frlevel_typ_1p20V_3p30V_25C.lib: is missing: run frlevel liberty tt*}"

test onepoint-wrong-cell {a characterisation of another corner than the one asked for fails} -body {
    set folder [workspace frl_lsup_dcvs]
    set file [file join $folder build char ss frl_lsup_dcvs.json]
    file mkdir [file dirname $file]
    file copy $base $file
    run_frlevel $folder onepoint frl_lsup_dcvs ss
} -match glob -result "1 {*frl_lsup_dcvs.json: corner is 'tt', but corners.tcl gives 'ss'*}"

cleanupTests
