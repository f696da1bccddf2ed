package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc stale_views {folder cell} {
    foreach {kind extension} {mag mag gds gds lef lef} {
        file mkdir [file join $folder build $kind]
        set channel [open [file join $folder build $kind $cell.$extension] w]
        puts $channel "left by an earlier build"
        close $channel
    }
}

proc views_left {folder cell} {
    set left {}
    foreach {kind extension} {mag mag gds gds lef lef} {
        if {[file exists [file join $folder build $kind $cell.$extension]]} {
            lappend left $kind
        }
    }
    return $left
}

test build-good {a good cell gives its three views} -body {
    set folder [workspace frl_case_inv]
    lassign [run_frlevel $folder build frl_case_inv] code output
    list $code [views_left $folder frl_case_inv]
} -result {0 {mag gds lef}}

test build-no-cdl {a cell without its CDL stops the build and leaves no view} -body {
    set folder [workspace frl_case_inv]
    file delete [file join $folder cells frl_case_inv frl_case_inv.cdl]
    stale_views $folder frl_case_inv
    lassign [run_frlevel $folder build frl_case_inv] code output
    list $code [string match "*cells/frl_case_inv/frl_case_inv.cdl: the cell has no CDL*" $output] \
        [views_left $folder frl_case_inv]
} -result {1 1 {}}

test build-no-recipe {a cell without a layout recipe stops the build and leaves no view} -body {
    set folder [workspace frl_case_inv]
    file delete [file join $folder cells frl_case_inv layout.tcl]
    stale_views $folder frl_case_inv
    lassign [run_frlevel $folder build frl_case_inv] code output
    list $code [string match "*cells/frl_case_inv/layout.tcl: the cell has no layout recipe*" $output] \
        [views_left $folder frl_case_inv]
} -result {1 1 {}}

test build-no-macro {a template naming a macro that the LEF lacks stops the build} -body {
    set folder [workspace frl_case_inv]
    set template [file join $folder template pad_slice.tcl]
    set text [frlevel::read_file $template]
    set channel [open $template w]
    puts -nonewline $channel [string map {"macro sg13g2_Filler2000" "macro sg13g2_Filler2001"} $text]
    close $channel
    stale_views $folder frl_case_inv
    lassign [run_frlevel $folder build frl_case_inv] code output
    list $code [string match "*sg13g2_io.lef: has no macro sg13g2_Filler2001*" $output] \
        [views_left $folder frl_case_inv]
} -result {1 1 {}}

test build-no-pdk-root {an unset PDK_ROOT stops the build} -body {
    set folder [workspace frl_case_inv]
    stale_views $folder frl_case_inv
    with_pdk_root "" {
        lassign [run_frlevel $folder build frl_case_inv] code output
    }
    list $code [string match "*PDK_ROOT: is not set*" $output] [views_left $folder frl_case_inv]
} -result {1 1 {}}

test build-bad-recipe {a recipe error inside magic stops the build and names the recipe} -body {
    set folder [workspace frl_case_inv]
    set recipe [file join $folder cells frl_case_inv layout.tcl]
    set channel [open $recipe a]
    puts $channel "column A2 2.80"
    close $channel
    stale_views $folder frl_case_inv
    lassign [run_frlevel $folder build frl_case_inv] code output
    list $code [string match "*cells/frl_case_inv/layout.tcl: column A2 at 2.80 is too close to column A at 2.60*" $output] \
        [views_left $folder frl_case_inv]
} -result {1 1 {}}

test build-shared-column-overlap {two nets at one x whose Metal2 would overlap in y stop the build: VSS
    runs from the NMOS ring up to its rail, across Y's column from the pin down} -body {
    set folder [workspace frl_case_inv]
    rewrite [file join $folder cells frl_case_inv layout.tcl] "column VSS 7.82" "column VSS 6.02"
    stale_views $folder frl_case_inv
    lassign [run_frlevel $folder build frl_case_inv] code output
    list $code [string match "*cells/frl_case_inv/layout.tcl: columns * and * at x = 6.02 overlap in y*" $output] \
        [views_left $folder frl_case_inv]
} -result {1 1 {}}

test build-shared-column-apart {two nets at one x whose Metal2 lies apart in y build: VDDH runs from the
    PMOS ring down to its rail, below Y's column} -body {
    set folder [workspace frl_case_inv]
    rewrite [file join $folder cells frl_case_inv layout.tcl] "column VDDH 6.50" "column VDDH 6.02"
    lassign [run_frlevel $folder build frl_case_inv] code output
    list $code [views_left $folder frl_case_inv]
} -result {0 {mag gds lef}}

test build-column-twice {a net given the same x twice stops the build} -body {
    set folder [workspace frl_case_inv]
    rewrite [file join $folder cells frl_case_inv layout.tcl] "column Y 6.02" "column Y 6.02 6.02"
    lassign [run_frlevel $folder build frl_case_inv] code output
    list $code [string match "*column Y at 6.02 is given twice*" $output]
} -result {1 1}

test build-well-not-on-source {a PMOS well on another net than its source stops the build} -body {
    set folder [workspace frl_case_well]
    lassign [run_frlevel $folder build frl_case_well] code output
    list $code [string match "*cells/frl_case_well/layout.tcl: group pull_up: the well of MP1 is on VDDH, which is not its source*" $output] \
        [views_left $folder frl_case_well]
} -result {1 1 {}}

test build-diode-inner {a diode-connected PMOS between two inner nets takes the VDDH well of the PMOS sourced from VDDH} -body {
    set folder [workspace frl_case_diode]
    lassign [run_frlevel $folder build frl_case_diode] code output
    list $code [views_left $folder frl_case_diode]
} -result {0 {mag gds lef}}

test build-diode-inner-last {the diode may come after the PMOS sourced from VDDH in its group} -body {
    set folder [workspace frl_case_diode]
    rewrite [file join $folder cells frl_case_diode layout.tcl] "{MP2 MP1 MP3}" "{MP1 MP3 MP2}"
    lassign [run_frlevel $folder build frl_case_diode] code output
    list $code [views_left $folder frl_case_diode]
} -result {0 {mag gds lef}}

test build-diode-apart {a group of PMOS between inner nets alone has no source for its well} -body {
    set folder [workspace frl_case_diode_apart]
    stale_views $folder frl_case_diode_apart
    lassign [run_frlevel $folder build frl_case_diode_apart] code output
    list $code [string match "*cells/frl_case_diode_apart/layout.tcl: group diode: the well of MP2 is on VDDH, which no PMOS of the group takes as its source*" $output] \
        [views_left $folder frl_case_diode_apart]
} -result {1 1 {}}

test build-stack-drain-port {a PMOS with its drain on the port Y and its well off its source stops the build} -body {
    set folder [workspace frl_case_stack]
    lassign [run_frlevel $folder build frl_case_stack] code output
    list $code [string match "*cells/frl_case_stack/layout.tcl: group pull_up: the well of MP2 is on VDDH, which is not its source*" $output] \
        [views_left $folder frl_case_stack]
} -result {1 1 {}}

test build-stack-source-port {a PMOS with its source on the port Y and its well on VDDH stops the build} -body {
    set folder [workspace frl_case_stack]
    rewrite [file join $folder cells frl_case_stack frl_case_stack.cdl] "MP2 Y A N1 VDDH" "MP2 N1 A Y VDDH"
    lassign [run_frlevel $folder build frl_case_stack] code output
    list $code [string match "*cells/frl_case_stack/layout.tcl: group pull_up: the well of MP2 is on VDDH, which is not its source*" $output] \
        [views_left $folder frl_case_stack]
} -result {1 1 {}}

test build-top-over {a group placed 0.01 um over the room that the group above leaves stops the build} -body {
    set folder [workspace frl_case_top]
    lassign [run_frlevel $folder build frl_case_top] code output
    list $code [string match "*cells/frl_case_top/layout.tcl: group pull_up: its top at 161.25 is above 161.24, where group pull_down leaves room*" $output] \
        [views_left $folder frl_case_top]
} -result {1 1 {}}

test build-top-within {a group placed exactly where the group above leaves room is built} -body {
    set folder [workspace frl_case_top]
    rewrite [file join $folder cells frl_case_top layout.tcl] 161.25 161.24
    lassign [run_frlevel $folder build frl_case_top] code output
    list $code [views_left $folder frl_case_top]
} -result {0 {mag gds lef}}

test build-off-grid {a finger 1 nm off the 5 nm grid stops the build} -body {
    set folder [workspace frl_case_grid]
    lassign [run_frlevel $folder build frl_case_grid] code output
    list $code [string match "*cells/frl_case_grid/layout.tcl: group pull_up: MP1 has fingers of 2.0010 um, off the 0.005 um grid*" $output] \
        [views_left $folder frl_case_grid]
} -result {1 1 {}}

test build-on-grid {a finger on the 5 nm grid, split in three, is built} -body {
    set folder [workspace frl_case_grid]
    rewrite [file join $folder cells frl_case_grid frl_case_grid.cdl] "w=2.001u l=0.5u ng=1" "w=2.01u l=0.5u ng=3"
    lassign [run_frlevel $folder build frl_case_grid] code output
    list $code [views_left $folder frl_case_grid]
} -result {0 {mag gds lef}}

test build-garbled-cdl {a CDL value that cannot be read stops the build and names the line} -body {
    set folder [workspace frl_case_garbled]
    lassign [run_frlevel $folder build frl_case_garbled] code output
    list $code [string match "*frl_case_garbled.cdl: line 3: unknown unit in '1x'*" $output]
} -result {1 1}

test build-no-cell {an unknown cell stops the build} -body {
    set folder [workspace]
    lassign [run_frlevel $folder build frl_none] code output
    list $code [string match "*cells/frl_none: no such cell*" $output]
} -result {1 1}


# the slices without devices and the arrays' joins

proc guard_recipe {text} {
    set folder [workspace frl_slice_guard]
    frlevel::write_file [file join $folder cells frl_slice_guard layout.tcl] $text
    lassign [run_frlevel $folder build frl_slice_guard] code output
    return [list $code [lindex [split [string trim $output] \n] 0]]
}

test build-band-kind {a band of a kind other than ntap and ptap stops the build} -body {
    guard_recipe "band VDDH xtap 6 61 1.5\n"
} -match glob -result {1 {*layout.tcl: band VDDH: kind must be ntap or ptap}}

test build-band-no-rail {a band on a net that is no rail of the slice stops the build} -body {
    guard_recipe "band A ntap 6 61 1.5\n"
} -match glob -result {1 {*layout.tcl: band A: A is no rail of the slice}}

test build-band-upside-down {a band whose top is below its bottom stops the build} -body {
    guard_recipe "band VDDH ntap 61 6 1.5\n"
} -match glob -result {1 {*layout.tcl: band VDDH: 61 is not below 6}}

test build-band-no-column {a band without a column to its rail stops the build} -body {
    guard_recipe "band VDDH ntap 6 61\n"
} -match glob -result {1 {*layout.tcl: band VDDH: give the x of at least one column to its rail}}

test build-rail-no-column {a railed net without a column stops the build} -body {
    guard_recipe "band IOVSS ptap 65 140.17 3\nrail VDDL\n"
} -match glob -result {1 {*layout.tcl: rail VDDL: VDDL has no column to run to its rail}}

test build-join-one-pin {a join of a net that reaches one pin stops the build} -body {
    set folder [workspace frl_slice_guard frl_lsup_dcvs frl_abut]
    foreach cell {frl_lsup_dcvs frl_lsdn} {
        if {![file isdirectory [file join $folder cells $cell]]} {
            file copy [file join $::root cells $cell] [file join $folder cells $cell]
        }
        lassign [run_frlevel $folder build $cell] code output
    }
    set recipe [file join $folder cells frl_abut layout.tcl]
    frlevel::write_file $recipe "[frlevel::read_file $recipe]\njoin A1\n"
    lassign [run_frlevel $folder build frl_abut] code output
    list $code [string match "*join A1: the net reaches 1 pin of a placed instance, and a join needs two*" $output]
} -result {1 1}

cleanupTests
