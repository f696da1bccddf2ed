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

# a workspace of both DCVS converters, whose signoff folder holds the top file that the
# second configuration includes
proc library_workspace {} {
    set folder [workspace frl_lsup_dcvs frl_lsup_idcvs]
    file mkdir [file join $folder signoff]
    file copy [file join $::temps_cases top.toml] [file join $folder signoff]
    return [committed $folder]
}

# a run on the central case, a second configuration and the kit's, in that order
proc temps_run_with {folder library files args} {
    set values [join [lmap file $files {
        expr {[file pathtype $file] eq "absolute" ? $file : [file join $::temps_cases $file]}
    }] ,]
    set configs [join [lmap name [list config $library kit] {file join $::temps_cases $name.toml}] ,]
    lassign [run_frlevel $folder temps -values $values -configs $configs {*}$args] code output
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# the lines under a cell's heading, up to the next heading
proc temps_section {text cell} {
    regexp "## $cell\n(.*?)\n## " $text -> section
    return [expr {[info exists section] ? $section : ""}]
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

test temps-library-1 {a cell of the second configuration gets its table, and the rows both configurations hold are read once} -body {
    set alone [temps_workspace]
    temps_run $alone {values.csv values_kit.csv}
    set before [frlevel::read_file [file join $alone results temperature.md]]
    set folder [library_workspace]
    lassign [temps_run_with $folder library {values.csv values_library.csv values_kit.csv}] code output
    set text [frlevel::read_file [file join $folder results temperature.md]]
    list $code [lmap line [split $text \n] {
        expr {[regexp {^## (\S+)} $line -> cell] ? $cell : [continue]}
    }] [temps_row $text frl_lsup_idcvs 0] [lrange [temps_row $text frl_lsup_idcvs spread] 0 2] \
        [expr {[temps_section $before frl_lsup_dcvs] ne "" && [temps_section $before frl_lsup_dcvs] eq [temps_section $text frl_lsup_dcvs]}] \
        [expr {[temps_section $before sg13g2_LevelUp] ne "" && [temps_section $before sg13g2_LevelUp] eq [temps_section $text sg13g2_LevelUp]}] \
        [string match "*values in */values.csv, */values_library.csv, */values_kit.csv,\
            kept by the rows of */config.toml, */library.toml, */kit.toml.*" $text]
} -result {0 {frl_lsup_dcvs frl_lsup_idcvs sg13g2_LevelUp sg13g2_LevelDown Run} {508.75 552 2.25 47 8.9 411 0.028 0.00028} {{490.5 (-20 C) to 615.25 (100 C)} {480.5 (100 C) to 575.25 (-20 C)} {0.75 (25 C) to 8.75 (100 C)}} 1 1 1}

test temps-library-2 {a row that the second configuration repeats with another figure fails, and nothing is written} -body {
    set folder [library_workspace]
    lassign [temps_run_with $folder library_clash {values.csv values_library.csv values_kit.csv}] code output
    list $code $output [file exists [file join $folder results temperature.md]]
} -match glob -result {1 {frlevel: */library_clash.toml: row kitup_tplh is also in */config.toml with another figure} 0}

test temps-library-3 {a repeated row whose value differs at one temperature fails} -body {
    set folder [library_workspace]
    set file [file join $folder library.csv]
    frlevel::write_file $file [string map {{kitup_tplh,tt temp=25.0,505.5} {kitup_tplh,tt temp=25.0,505.75}} \
        [frlevel::read_file [file join $::temps_cases values_library.csv]]]
    temps_run_with $folder library [list values.csv $file values_kit.csv]
} -match glob -result {1 {frlevel: */library.csv: line *: sg13g2_LevelUp.tplh_ps at tt temp=25.0 is 505.75 in row kitup_tplh and 505.5 in row kitup_tplh of */values.csv}}

test temps-library-4 {a second values file that is not there fails} -body {
    set folder [library_workspace]
    temps_run_with $folder library {values.csv none.csv values_kit.csv}
} -match glob -result {1 {frlevel: */none.csv: cannot be read}}

test temps-library-5 {a cell of the second configuration without its values fails} -body {
    set folder [library_workspace]
    temps_run_with $folder library {values.csv values_kit.csv}
} -match glob -result {1 {frlevel: */values.csv, */values_kit.csv: hold no figure of frl_lsup_idcvs}}

test temps-defaults {by default the configurations of the cells and of the kit and the values of both runs are read} -body {
    set folder [workspace frl_lsup_dcvs]
    file mkdir [file join $folder signoff]
    foreach {from to} {config cells kit kit} {
        file copy [file join $::temps_cases $from.toml] [file join $folder signoff $to.toml]
    }
    file mkdir [file join $folder build sim temps spec]
    file copy [file join $::temps_cases values.csv] [file join $folder build sim temps spec values.csv]
    committed $folder
    lassign [run_frlevel $folder temps] code output
    file mkdir [file join $folder build sim temps_kit spec]
    file copy [file join $::temps_cases values_kit.csv] [file join $folder build sim temps_kit spec values.csv]
    lassign [run_frlevel $folder temps] again
    set text [frlevel::read_file [file join $folder results temperature.md]]
    list $code [string match "*build/sim/temps_kit/spec/values.csv: cannot be read*" $output] $again \
        [string match "*values in build/sim/temps/spec/values.csv, build/sim/temps_kit/spec/values.csv,\
            kept by the rows of signoff/cells.toml, signoff/kit.toml.*" $text]
} -result {1 1 0 1}

cleanupTests
