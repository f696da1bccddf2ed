package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set temps_cases [file join $::cases temps]

# a workspace of one converter; the kit's two converters come with the tool
proc temps_workspace {} {
    return [committed [workspace frl_lsup_dcvs]]
}

proc temps_run {folder files args} {
    set values [join [lmap file $files {
        expr {[file pathtype $file] eq "absolute" ? $file : [file join $::temps_cases $file]}
    }] ,]
    set configs [file join $::temps_cases config.toml],[file join $::temps_cases kit.toml]
    lassign [run_frlevel $folder temps -values $values -configs $configs {*}$args] code output
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# the cells of a table row under a cell's heading whose first cell is the label
proc temps_row {text cell label} {
    set inside 0
    foreach line [split $text \n] {
        if {[string match "## *" $line]} {
            set inside [expr {$line eq "## $cell"}]
            continue
        }
        set cells [lmap part [split [string trim $line |] |] {string trim $part}]
        if {$inside && [lindex $cells 0] eq $label} {
            return [lrange $cells 1 end]
        }
    }
    return "no row $label under $cell"
}

test temps-1 {temperatures sort as numbers, whichever form signoff writes} -body {
    set folder [temps_workspace]
    lassign [temps_run $folder {values.csv values_kit.csv}] code output
    set text [frlevel::read_file [file join $folder results temperature.md]]
    list $code [lmap line [split $text \n] {
        expr {[regexp {^## (\S+)} $line -> cell] ? $cell : [continue]}
    }] [temps_row $text frl_lsup_dcvs {temperature (C)}] [temps_row $text frl_lsup_dcvs 0] \
        [temps_row $text sg13g2_LevelDown 100]
} -result {0 {frl_lsup_dcvs sg13g2_LevelUp sg13g2_LevelDown Run} {{tpLH (ps)} {tpHL (ps)} {mismatch (%)} {jitter (ps)} {jitter (%)} {energy (fJ)} {static VDDL (nA)} {static VDDH (nA)}} {500.25 545.25 4.25 58 10.8 415.5 0.03 0.0003} {1100 1090.25 0.9 150 13.7 545}}

test temps-2 {the spread names the least and the greatest, rising or falling with temperature} -body {
    set folder [temps_workspace]
    lassign [temps_run $folder {values.csv values_kit.csv}] code output
    set text [frlevel::read_file [file join $folder results temperature.md]]
    list [lrange [temps_row $text frl_lsup_dcvs spread] 0 2] [lrange [temps_row $text sg13g2_LevelUp spread] 2 3] \
        [lrange [temps_row $text sg13g2_LevelDown spread] 2 2]
} -result {{{480.5 (-20 C) to 610.5 (100 C)} {470.75 (100 C) to 560.5 (-20 C)} {1.75 (25 C) to 9.5 (100 C)}} {{2.6 (100 C) to 10.1 (-20 C)} {64 (25 C) to 72.5 (100 C)}} {{0.9 (100 C) to 2.7 (0 C)}}}

test temps-3 {static currents appear only for the cells that have them, and the run is named} -body {
    set folder [temps_workspace]
    lassign [temps_run $folder {values.csv values_kit.csv} -out [file join $folder page.md]] code output
    set text [frlevel::read_file [file join $folder page.md]]
    list $code [llength [temps_row $text sg13g2_LevelUp -20]] [llength [temps_row $text sg13g2_LevelDown -20]] \
        [string match "*gives layout for frl_lsup_dcvs and sg13g2_LevelUp, and schematic for sg13g2_LevelDown.*" $text]
} -result {0 8 6 1}

test temps-4 {a missing temperature fails, and nothing is written} -body {
    set folder [temps_workspace]
    lassign [temps_run $folder {values_gap.csv values_kit.csv}] code output
    list $code $output [file exists [file join $folder results temperature.md]]
} -match glob -result {1 {frlevel: */values_gap.csv, */values_kit.csv: lack sg13g2_LevelUp.tphl_ps at 25 C} 0}

test temps-5 {a condition that is not tt at a temperature fails} -body {
    set folder [temps_workspace]
    temps_run $folder {values_bare.csv values_kit.csv}
} -match glob -result {1 {frlevel: */values_bare.csv: frl_lsup_dcvs.energy_fj is given at 'tt', which is not tt temp=N}}

test temps-6 {a missing file fails} -body {
    set folder [temps_workspace]
    temps_run $folder {values.csv none.csv}
} -match glob -result {1 {frlevel: */none.csv: cannot be read}}

test temps-7 {a cell without figures fails} -body {
    set folder [temps_workspace]
    temps_run $folder {values.csv}
} -match glob -result {1 {frlevel: */values.csv: hold no figure of sg13g2_LevelDown}}

test temps-8 {one temperature written twice must agree} -body {
    set folder [temps_workspace]
    set file [file join $folder twice.csv]
    frlevel::write_file $file "[frlevel::read_file [file join $::temps_cases values.csv]]dcvs_tplh,tt temp=25,530,ps,layout\n"
    temps_run $folder [list $file values_kit.csv]
} -match glob -result {1 {frlevel: */twice.csv: frl_lsup_dcvs.tplh_ps at 25 C is both 530 and 520.75}}

test temps-9 {an unknown option fails} -body {
    set folder [temps_workspace]
    temps_run $folder {values.csv values_kit.csv} -corner ss
} -result {1 {frlevel: -corner: is no option of frlevel temps}}

cleanupTests
