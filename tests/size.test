package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set tt {process tt vddl 1.20 vddh 3.30 temp 25}

proc good {args} {
    return [dict merge {lh1 566e-12 hl1 577e-12 lh2 566e-12 hl2 577e-12 lv_max 1.3
        lo_vddl 5.7e-11 lo_vddh 1e-12 lo_y 0.0 hi_vddl 7.2e-11 hi_vddh 0 hi_y 3.3} $args]
}

# the report's status and the words of its row, for a log holding the given figures
proc row {figures {failed 0}} {
    set folder [scratch]
    set channel [open [file join $folder ngspice.log] w]
    dict for {key value} $figures {
        puts $channel "frl $key $value"
    }
    close $channel
    set file [file join $folder report.txt]
    set out [open $file w]
    set status [frlevel::size::report [dict create tt $::tt] [dict create tt $folder] {vddl vddh} {} \
        [expr {$failed ? [list $folder] : {}}] $out]
    close $out
    set text [string trim [frlevel::read_file $file]]
    return [list $status [regexp -all -inline {\S+} [lindex [split $text \n] end]]]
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
    lassign [row [good] 1] status words
    set status
} -result 1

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
