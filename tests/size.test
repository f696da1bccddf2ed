package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set tt {process tt vddl 1.20 vddh 3.30 temp 25}

proc good {args} {
    return [dict merge {lh1 566e-12 hl1 577e-12 lh2 566e-12 hl2 577e-12 q_rise -1.2e-13 q_fall -4.5e-14
        lv_max 1.3 lo_vddl 5.7e-11 lo_vddh 1e-12 lo_y 0.0 hi_vddl 7.2e-11 hi_vddh 0 hi_y 3.3} $args]
}

# the report's status, the words of its row and the words of its heading, for a log
# holding the given figures; options -failed, -history, -values (the condition) and -rails
proc row {figures args} {
    set options [dict merge [list -failed 0 -history 0 -values $::tt -rails {vddl vddh}] $args]
    set folder [scratch]
    set channel [open [file join $folder ngspice.log] w]
    dict for {key value} $figures {
        puts $channel "frl $key $value"
    }
    close $channel
    set file [file join $folder report.txt]
    set out [open $file w]
    set status [frlevel::size::report [dict create tt [dict get $options -values]] [dict create tt $folder] \
        [dict get $options -rails] {} [expr {[dict get $options -failed] ? [list $folder] : {}}] $out \
        [dict get $options -history]]
    close $out
    set lines [split [string trim [frlevel::read_file $file]] \n]
    return [list $status [regexp -all -inline {\S+} [lindex $lines end]] [regexp -all -inline {\S+} [lindex $lines 0]]]
}

# the lines of a bench deck at tt on no elements
proc deck_lines {pattern args} {
    return [lsearch -all -inline [split [frlevel::size::deck "case" $::tt {*}$args] \n] $pattern]
}

test size-mismatch-hand {mismatch of 566 and 577 ps: -11 ps and 1.9% of the 571.5 ps mean} -body {
    lassign [row [good]] status words
    list $status [lrange $words 1 4]
} -result {0 {566 577 -11 1.9}}

test size-mismatch-other-order {the sign follows tpLH - tpHL when the falling edge is faster} -body {
    lassign [row [good lh2 577e-12 hl2 566e-12]] status words
    list $status [lrange $words 1 4]
} -result {0 {577 566 11 1.9}}

test size-switch-past-limit {an edge 1 ps past 10 ns has not switched} -body {
    lassign [row [good lh1 10.001e-9]] status words
    lindex $words 9
} -result no

test size-switch-within-limit {an edge 1 ps within 10 ns has switched} -body {
    lassign [row [good lh1 9.999e-9]] status words
    lindex $words 9
} -result yes

test size-low-level-past-limit {Y resting just over 10% of VDDH while A is low has not switched} -body {
    lassign [row [good lo_y 0.331]] status words
    lindex $words 9
} -result no

test size-missing-figure {a figure that the run did not give fails the report} -body {
    lassign [row [dict remove [good] hl2]] status words
    list $status [lindex $words 2]
} -result {1 missing}

test size-garbled-figure {a figure that is not a number fails the report} -body {
    lassign [row [good lv_max abc]] status words
    list $status [lindex $words 10]
} -result {1 missing}

test size-nan-figure {a figure that ngspice gives as nan fails the report} -body {
    lassign [row [good lh2 nan]] status words
    list $status [lindex $words 1]
} -result {1 missing}

test size-failed-run {a run that ngspice ended with an error fails the report} -body {
    lassign [row [good] -failed 1] status words
    set status
} -result 1

test size-charge-hand {falling-edge charge 45 fC; rising-edge 120 fC less 30 fF at 3.3 V, 99 fC} -body {
    lassign [row [good]] status words heading
    list $status [lrange $heading 11 12] [lrange $words 11 12]
} -result {0 {Qfall_fC Qrise_over_fC} {45.0 21.0}}

test size-charge-ss {at ss the load takes 30 fF at 3.0 V, 90 fC, of the 120 fC} -body {
    lassign [row [good] -values {process ss vddl 1.08 vddh 3.00 temp 125}] status words
    list $status [lrange $words 11 12]
} -result {0 {45.0 30.0}}

test size-charge-down {the down-converter's charge is over 30 fF at VDDL: 45 fC less 36 fC} -body {
    lassign [row [good q_rise -4.5e-14 q_fall -2e-14 hi_y 1.2] -rails {vddh vddl}] status words
    list $status [lrange $words 11 12]
} -result {0 {20.0 9.0}}

test size-charge-under-load {a rising-edge charge below C times V is printed negative} -body {
    lassign [row [good q_rise -9e-14]] status words
    lindex $words 12
} -result -9.0

test size-charge-missing-fall {a missing falling-edge charge fails the report} -body {
    lassign [row [dict remove [good] q_fall]] status words
    list $status [lrange $words 11 12]
} -result {1 {missing 21.0}}

test size-charge-missing-rise {a missing rising-edge charge fails the report} -body {
    lassign [row [dict remove [good] q_rise]] status words
    list $status [lrange $words 11 12]
} -result {1 {45.0 missing}}

test size-charge-garbled {a falling-edge charge that is not a number fails the report} -body {
    lassign [row [good q_fall -4.5e-14fC]] status words
    list $status [lindex $words 11]
} -result {1 missing}

test size-charge-nan {a rising-edge charge that ngspice gives as nan fails the report} -body {
    lassign [row [good q_rise nan]] status words
    list $status [lindex $words 12]
} -result {1 missing}

test size-history-columns {-history adds tpLH from the DC state, after 2 us and their spread} -body {
    lassign [row [good lh_2us 695e-12] -history 1] status words heading
    list $status [lrange $heading 13 end] [lrange $words 13 end]
} -result {0 {tpLH_DC_ps tpLH_2us_ps history_ps} {566 695 129}}

test size-history-2us-least {the spread is greatest minus least with lh1 greatest and lh_2us least} -body {
    lassign [row [good lh1 695e-12 lh2 600e-12 lh_2us 566e-12] -history 1] status words
    list $status [lrange $words 13 end]
} -result {0 {695 566 129}}

test size-history-20ns-greatest {the spread with lh2 greatest and lh1 least} -body {
    lassign [row [good lh1 566e-12 lh2 695e-12 lh_2us 600e-12] -history 1] status words
    list $status [lindex $words 1] [lrange $words 13 end]
} -result {0 695 {566 600 129}}

test size-history-20ns-least {the spread with lh2 least and lh1 greatest} -body {
    lassign [row [good lh1 695e-12 lh2 566e-12 lh_2us 600e-12] -history 1] status words
    list $status [lindex $words 1] [lrange $words 13 end]
} -result {0 566 {695 600 129}}

test size-history-missing {a missing lh_2us with -history fails the report and has not switched} -body {
    lassign [row [good] -history 1] status words
    list $status [lindex $words 9] [lrange $words 13 end]
} -result {1 no {566 missing missing}}

test size-history-garbled {an lh_2us that ngspice gives as nan fails the report} -body {
    lassign [row [good lh_2us nan] -history 1] status words
    list $status [lrange $words 13 end]
} -result {1 {566 missing missing}}

test size-history-past-limit {an edge after 2 us low that comes 1 ps past 10 ns has not switched} -body {
    lassign [row [good lh_2us 10.001e-9] -history 1] status words
    list $status [lindex $words 9] [lrange $words 13 end]
} -result {0 no {566 10001 9435}}

test size-history-within-limit {an edge after 2 us low that comes 1 ps within 10 ns has switched} -body {
    lassign [row [good lh_2us 9.999e-9] -history 1] status words
    list $status [lindex $words 9]
} -result {0 yes}

test size-no-history {without -history the history columns are absent and lh_2us is not needed} -body {
    lassign [row [good]] status words heading
    list $status [llength $heading] [llength $words] [lsearch -all -inline -glob $heading *DC*]
} -result {0 13 13 {}}

test size-no-history-slow-2us {without -history a slow lh_2us in the log does not count} -body {
    lassign [row [good lh_2us 20e-9]] status words
    list $status [lindex $words 9] [llength $words]
} -result {0 yes 13}

test size-deck-no-history {a deck without -history stops at 121 ns and has no 2 us edge} -body {
    list [deck_lines "tran *" {vddl vddh} {} {} {} 0] [deck_lines *2101* {vddl vddh} {} {} {} 0] \
        [deck_lines *lh_2us* {vddl vddh} {} {} {} 0]
} -result {{{tran 20p 121n 0 20p}} {} {}}

test size-deck-history {a deck with -history rises A again after 2 us low, measures it and stops at 2121 ns} -body {
    set lines [deck_lines * {vddl vddh} {} {} {} 1]
    list [string match "* 101020p 0 2101.02n 0.0 2101145.0p 1.2)" [lsearch -inline $lines "va *"]] \
        [lsearch -inline $lines "tran *"] [lsearch -inline $lines "meas tran lh_2us *"]
} -result {1 {tran 20p 2121n 0 20p} {meas tran lh_2us trig v(a) val=0.6 rise=1 td=2101.02n targ v(y) val=1.65 rise=1 td=2101.02n}}

test size-deck-after-history {a deck without -history written after one with it has no 2 us edge} -body {
    deck_lines * {vddl vddh} {} {} {} 1
    list [deck_lines "tran *" {vddl vddh} {} {} {} 0] [deck_lines *2101* {vddl vddh} {} {} {} 0] \
        [deck_lines *lh_2us* {vddl vddh} {} {} {} 0]
} -result {{{tran 20p 121n 0 20p}} {} {}}

test size-deck-history-twice {two conditions with -history get the same wave on A} -body {
    set first [deck_lines "va *" {vddl vddh} {} {} {} 1]
    set second [deck_lines "va *" {vddl vddh} {} {} {} 1]
    expr {$first eq $second}
} -result 1

test size-deck-charge-down {the down-converter's deck takes the charge from VDDL} -body {
    deck_lines "meas tran q_*" {vddh vddl} {} {} {} 0
} -result {{meas tran q_rise integ i(vddl) from=41n to=60.9n} {meas tran q_fall integ i(vddl) from=61n to=80.9n}}

test size-unknown-condition {a condition that corners.tcl lacks stops the bench} -body {
    frlevel::size frl_lsup_dcvs nocondition
} -returnCodes error -match glob -result "*corners.tcl: has no corner or condition nocondition"

test size-bad-count {a count of runs that is not a number stops the bench} -body {
    frlevel::size frl_lsup_dcvs -j many
} -returnCodes error -result "-j: takes a count of runs at once, not 'many'"

test size-extracted {the bench runs on the netlist that signoff extract writes and prints its wiring} -body {
    set folder [workspace frl_lsup_dcvs]
    signoff_config $folder frl_lsup_dcvs
    lassign [run_frlevel $folder size frl_lsup_dcvs -j 1 tt] code output
    list $code [regexp -line {^netlist: build/extracted/frl_lsup_dcvs.spice \(extracted\)$} $output] \
        [regexp -line {^  h_n +[0-9.]+$} $output] [regexp -line {^largest coupling between signal nets: } $output] \
        [regexp -line {^tt +[0-9]+ +[0-9]+ } $output]
} -result {0 1 1 1 1}

test size-build-fails {a build that fails stops the bench with the build's message} -body {
    set folder [workspace frl_case_well]
    signoff_config $folder frl_case_well
    run_frlevel $folder size frl_case_well tt
} -match glob -result {1 {*frl_case_well/layout.tcl: group pull_up: the well of MP1 is on VDDH, which is not its source*}}

test size-extraction-fails {an extraction that fails stops the bench with signoff's message} -body {
    set folder [workspace frl_case_inv]
    set text [frlevel::read_file [file join $::cases frl_case_inv frl_case_inv.cdl]]
    signoff_config $folder frl_case_inv [list frl_case_inv [string map {w=1u w=3u} $text]]
    lassign [run_frlevel $folder size frl_case_inv tt] code output
    list $code [string match "*frlevel: signoff extract: failed on frl_case_inv:*" $output] \
        [file exists [file join $folder build extracted frl_case_inv.spice]] [string match *netlist:* $output]
} -result {1 1 0 0}

test size-unlisted {a cell that no signoff configuration lists is not extracted} -body {
    set folder [workspace frl_case_inv]
    signoff_config $folder frl_lsup_dcvs
    lassign [run_frlevel $folder size frl_case_inv tt] code output
    list $code [string match "*signoff: no configuration lists frl_case_inv*" $output] \
        [file exists [file join $folder build gds frl_case_inv.gds]]
} -result {1 1 0}

test size-ports {a cell without the bench's ports stops before it is built} -body {
    set folder [workspace frl_case_inv]
    rewrite [file join $folder cells frl_case_inv frl_case_inv.cdl] "Y VDDL" "Z VDDL"
    lassign [run_frlevel $folder size frl_case_inv tt] code output
    list $code [string match "*ports are not A Y VDDL VDDH VSS IOVSS*" $output] \
        [file exists [file join $folder build gds frl_case_inv.gds]]
} -result {1 1 0}

test size-kit {the kit's level-up is extracted from the kit's layout and benched with its ports as ours} -body {
    set folder [workspace]
    signoff_config $folder {}
    lassign [run_frlevel $folder size sg13g2_LevelUp -j 1 tt] code output
    list $code [regexp -line {^netlist: build/extracted/sg13g2_LevelUp.spice \(extracted\)$} $output] \
        [regexp -line {^  lvld_n +[0-9.]+$} $output] [regexp -line {^  iovdd +[0-9.]+$} $output] \
        [regexp -line {^tt +[0-9]+ +[0-9]+ .* yes } $output]
} -result {0 1 1 1 1}

test size-kit-schematic {the kit's level-up is benched from the kit's netlist} -body {
    set folder [workspace]
    lassign [run_frlevel $folder size sg13g2_LevelUp -schematic -j 1 tt] code output
    list $code [regexp -line {^netlist: \$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi \(schematic\)$} $output] \
        [regexp -line {^tt +[0-9]+ +[0-9]+ .* yes } $output]
} -result {0 1 1}

test size-kit-port {a kit port that the bench has no place for stops it} -body {
    frlevel::size::kit_elements [file join $::cases kit_levelup.spi] case_levelup {i A o Y vdd VDDL iovdd VDDH vss VSS}
} -returnCodes error -match glob -result "*kit_levelup.spi: port out of case_levelup has no place in the bench"

test size-kit-element {a kit element that is not a transistor stops the bench} -body {
    frlevel::size::kit_elements [file join $::cases kit_levelup.spi] case_resistor {i A o Y vdd VDDL iovdd VDDH vss VSS}
} -returnCodes error -match glob -result "*kit_levelup.spi: case_resistor: cannot bench 'Xr i o rppd w=0.5e-6 l=2e-6'"

test size-kit-missing {a kit cell that the netlist lacks stops the bench} -body {
    frlevel::size::kit_elements [file join $::cases kit_levelup.spi] sg13g2_LevelUp {i A o Y vdd VDDL iovdd VDDH vss VSS}
} -returnCodes error -match glob -result "*kit_levelup.spi: has no subcircuit sg13g2_LevelUp"

cleanupTests
