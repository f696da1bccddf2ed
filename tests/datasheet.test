package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set sheet_cases [file join $::cases datasheet]

# a workspace of the converters with the small libraries, configurations and values
proc sheet_workspace {{git 1} {cells {frl_lsup_dcvs frl_lsdn}}} {
    set folder [workspace {*}$cells]
    file copy [file join $::sheet_cases lib] [file join $folder lib]
    file mkdir [file join $folder signoff]
    file copy [file join $::sheet_cases config.toml] [file join $folder signoff case.toml]
    foreach name {library library_clash top heavy fill} {
        file copy [file join $::sheet_cases $name.toml] [file join $folder signoff]
    }
    foreach file [glob -directory $::sheet_cases *.csv] {
        file copy $file $folder
    }
    if {$git} {
        committed $folder
    }
    return $folder
}

# exit code and message of a run, without Tcl's note on the exit code
proc frlevel_run {folder args} {
    lassign [run_frlevel $folder {*}$args] code output
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

proc sheet {folder values args} {
    return [frlevel_run $folder datasheet {*}$args -values [file join $folder $values] \
        -configs [file join $folder signoff case.toml]]
}

# a page from the central case and a second configuration, each with its values file
proc sheet_with {folder library values cell args} {
    lassign [frlevel_run $folder datasheet $cell {*}$args \
        -values [file join $folder values.csv],[file join $folder $values] \
        -configs [file join $folder signoff case.toml],[file join $folder signoff $library.toml]] code output
    set file [file join $folder datasheet $cell.md]
    return [list $code $output [expr {[file exists $file] ? [frlevel::read_file $file] : ""}]]
}

# the tables of the page's section Measured
proc measured_of {text} {
    regexp {## Measured\n(.*?)\n## } $text -> section
    return [expr {[info exists section] ? $section : ""}]
}

# the cells of the table row whose first cell is the label
proc row_of {text label} {
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $label} {
            return [lrange $cells 1 end]
        }
    }
    return "no row $label"
}

# a workspace of the made-up isolation cell, its libraries, configuration and values
proc iso_workspace {} {
    set iso [file join $::sheet_cases iso]
    set folder [workspace]
    file copy [file join $iso frl_case_iso] [file join $folder cells frl_case_iso]
    file copy [file join $iso lib] [file join $folder lib]
    file mkdir [file join $folder signoff]
    file copy [file join $iso config.toml] [file join $folder signoff case.toml]
    file copy [file join $iso values.csv] $folder
    return [committed $folder]
}

# exit code, message and page of the isolation cell
proc iso_sheet {folder} {
    lassign [sheet $folder values.csv frl_case_iso] code output
    set file [file join $folder datasheet frl_case_iso.md]
    return [list $code $output [expr {[file exists $file] ? [frlevel::read_file $file] : ""}]]
}

# the collapse run's share of VDDH at tt, ss and ff
proc collapse_shares {folder tt ss ff} {
    set file [file join $folder values.csv]
    foreach corner {tt ss ff} old {98.139 97.47 99.742} {
        rewrite $file "iso_sequence_collapse_y,$corner,$old," "iso_sequence_collapse_y,$corner,[set $corner],"
    }
}

# one section of a page, from its heading to the next
proc section_of {text title} {
    regexp "## $title\n(.*?)(\n## |\$)" $text -> section
    return [expr {[info exists section] ? [string trim $section] : ""}]
}

# a page with the commit that the run names left out
proc uncommitted {text} {
    regsub {at commit \w+,} $text {at commit -,} text
    return $text
}

test datasheet-1 {the measured table holds each value at its corner, and says where the bench makes no run} -body {
    set folder [sheet_workspace]
    lassign [sheet $folder values.csv frl_lsup_dcvs] code output
    set text [frlevel::read_file [file join $folder datasheet frl_lsup_dcvs.md]]
    list $code [row_of $text figure] [row_of $text tpLH] [row_of $text tpHL] \
        [row_of $text "mismatch, share of the mean delay"] \
        [row_of $text "edge jitter with history spread"] \
        [row_of $text "static current from VDDH"] \
        [row_of $text "current from VDDL, VDDH off"] \
        [row_of $text "slowest edge over the three holds"]
} -result [list 0 {unit {tt, 25 C} {ss, 125 C} {ff, -40 C} {ss, -20 C}} \
    {ps 511.1 922.2 333.3 {not recorded}} \
    {ps 499.4 988.5 301.6 {not recorded}} \
    {% 2.3 3.6 {not recorded} 4.4} \
    {ps 57.5 53.25 {not run} {not recorded}} \
    {nA 0.00087 0.0746 {not recorded} {not recorded}} \
    {uA 0.000102 0.00113 0.000135 {not recorded}} \
    {ns {not recorded} 1.0279 {not recorded} 0.7851}]

test datasheet-2 {the Liberty summary gives each library's figures at the datasheet point} -body {
    set folder [sheet_workspace]
    lassign [sheet $folder values.csv frl_lsup_dcvs] code output
    set text [frlevel::read_file [file join $folder datasheet frl_lsup_dcvs.md]]
    list $code [row_of $text library] [row_of $text area] [row_of $text "A capacitance"] \
        [row_of $text "A to Y, Y rising"] [row_of $text "A to Y, Y falling"] [row_of $text leakage] \
        [string match "*100 ps input slew and 30 fF load, a point of every table*" $text]
} -result [list 0 \
    {{} frlevel_typ_1p20V_3p30V_25C.lib frlevel_slow_1p08V_3p00V_125C.lib frlevel_fast_1p32V_3p60V_m40C.lib} \
    {um2 1800 1800 1800} {fF 23.10 22.20 24.40} {ps 512.3 934.5 321.1} {ps 498.7 987.6 301.2} \
    {pW 101.5 880.25 117.75} 1]

test datasheet-3 {ports, function, area and the run are stated} -body {
    set folder [sheet_workspace]
    lassign [sheet $folder values.csv frl_lsup_dcvs -out [file join $folder page.md]] code output
    set text [frlevel::read_file [file join $folder page.md]]
    list $code [row_of $text A] [row_of $text VDDH] \
        [string match "*an up-converter slice*A is driven from 0 to VDDL, and Y swings from 0 to VDDH, following A.*" $text] \
        [string match "*takes 194.24 um2 of it.*" $text] \
        [string match "*values in values.csv, kept by the rows of signoff/case.toml, and were simulated on the netlist extracted from the layout.*" $text] \
        [regexp {The tree was at commit \w+, without changes\.} $text] \
        [file exists [file join $folder datasheet]]
} -result {0 {input VDDL {data input, 0 to VDDL}} {power {primary power} {IO supply, on the ring's iovdd tracks, 3.30 V at tt}} 1 1 1 1 0}

test datasheet-4 {every figure that the values lack is named at once} -body {
    set folder [sheet_workspace]
    set values [file join $folder values.csv]
    lassign [frlevel_run $folder datasheet frl_lsdn -values $values -configs [file join $folder signoff case.toml]] code output
    list $code $output
} -result {1 {frlevel: frl_lsdn: the values lack tplh_ps at ss, 125 C, tplh_ps at ff, -40 C, converter_area_um2}}

test datasheet-5 {a figure that a row records but the values lack fails, and no page is written} -body {
    set folder [sheet_workspace]
    lassign [sheet $folder values_missing.csv frl_lsup_dcvs] code output
    list $code $output [file exists [file join $folder datasheet frl_lsup_dcvs.md]]
} -result {1 {frlevel: frl_lsup_dcvs: the values lack tphl_ps at ff, -40 C} 0}

test datasheet-6 {an unknown cell fails} -body {
    set folder [sheet_workspace]
    sheet $folder values.csv frl_nocell
} -result {1 {frlevel: frl_nocell: is no cell of the library; there are frl_lsdn, frl_lsup_dcvs}}

test datasheet-7 {garbled Liberty fails, naming the file, and no page is written} -body {
    set folder [sheet_workspace]
    set lib [file join $folder lib frlevel_slow_1p08V_3p00V_125C.lib]
    rewrite $lib {"0.5607, 0.9345,} {"0.5607, 0.93.45,}
    lassign [sheet $folder values.csv frl_lsup_dcvs] code output
    list $code $output [file exists [file join $folder datasheet frl_lsup_dcvs.md]]
} -match glob -result {1 {frlevel: */lib/frlevel_slow_1p08V_3p00V_125C.lib: line *: cell_rise of the arc A to Y of frl_lsup_dcvs, values: cannot read the number '0.93.45'} 0}

test datasheet-8 {an unclosed group fails} -body {
    set folder [sheet_workspace]
    set lib [file join $folder lib frlevel_fast_1p32V_3p60V_m40C.lib]
    set text [frlevel::read_file $lib]
    frlevel::write_file $lib [string range $text 0 [string last "\}" $text]-1]
    sheet $folder values.csv frl_lsup_dcvs
} -match glob -result {1 {frlevel: */lib/frlevel_fast_1p32V_3p60V_m40C.lib: ends inside a group}}

test datasheet-9 {a figure that the Liberty lacks fails, naming it} -body {
    set folder [sheet_workspace]
    rewrite [file join $folder lib frlevel_typ_1p20V_3p30V_25C.lib] "    cell_leakage_power : 101.5;\n" ""
    sheet $folder values.csv frl_lsup_dcvs
} -match glob -result {1 {frlevel: */lib/frlevel_typ_1p20V_3p30V_25C.lib: cell frl_lsup_dcvs has no cell_leakage_power}}

test datasheet-10 {a library without the cell fails} -body {
    set folder [sheet_workspace]
    rewrite [file join $folder lib frlevel_typ_1p20V_3p30V_25C.lib] "cell (frl_lsup_dcvs)" "cell (frl_other)"
    sheet $folder values.csv frl_lsup_dcvs
} -match glob -result {1 {frlevel: */lib/frlevel_typ_1p20V_3p30V_25C.lib: library frlevel_typ_1p20V_3p30V_25C has no cell (frl_lsup_dcvs)}}

test datasheet-11 {the corner's own temperature, bare and as temp=, must agree} -body {
    set folder [sheet_workspace]
    sheet $folder values_temp.csv frl_lsup_dcvs
} -match glob -result {1 {frlevel: */values_temp.csv: frl_lsup_dcvs.tplh_ps at ss, 125 C is * in row dcvs_tplh and * in row dcvs_tplh of *values_temp.csv}}

test datasheet-12 {a missing values file fails} -body {
    set folder [sheet_workspace]
    sheet $folder none.csv frl_lsup_dcvs
} -match glob -result {1 {frlevel: */none.csv: cannot be read}}

test datasheet-13 {an option that takes no value fails} -body {
    set folder [sheet_workspace]
    frlevel_run $folder datasheet frl_lsup_dcvs -out
} -result {1 {frlevel: -out: takes a value}}

test datasheet-library-1 {a cell of the second configuration has its page from that configuration's values} -body {
    set folder [sheet_workspace 1 {frl_lsup_dcvs frl_lsdn frl_lsup_idcvs}]
    lassign [sheet_with $folder library values_library.csv frl_lsup_idcvs] code output text
    list $code [row_of $text figure] [row_of $text tpLH] [row_of $text "mismatch, share of the mean delay"] \
        [row_of $text "A capacitance"] [row_of $text leakage] [string match "*takes 201.5 um2 of it.*" $text] \
        [string match "*values in values.csv, values_library.csv, kept by the rows of signoff/case.toml,\
            signoff/library.toml, and were simulated*" $text]
} -result [list 0 {unit {tt, 25 C} {ss, 125 C} {ff, -40 C} {ss, -20 C}} {ps 530.5 940.25 340.75 {not recorded}} \
    {% 1.7 1.1 {not recorded} 2.9} {fF 24.10 23.20 25.40} {pW 50.75 440.125 58.875} 1 1]

test datasheet-library-2 {rows that both configurations hold, through its own top, leave the page of a central cell as it was} -body {
    set folder [sheet_workspace 1 {frl_lsup_dcvs frl_lsdn frl_lsup_idcvs}]
    lassign [sheet $folder values.csv frl_lsup_dcvs] alone
    set before [frlevel::read_file [file join $folder datasheet frl_lsup_dcvs.md]]
    lassign [sheet_with $folder library values_library.csv frl_lsup_dcvs] code output after
    list $alone $code [expr {[measured_of $before] ne "" && [measured_of $before] eq [measured_of $after]}] \
        [string match "*takes 194.24 um2 of it.*" $after]
} -result {0 0 1 1}

test datasheet-library-3 {a row that the second configuration repeats with another figure fails, and no page is written} -body {
    set folder [sheet_workspace 1 {frl_lsup_dcvs frl_lsdn frl_lsup_idcvs}]
    lassign [sheet_with $folder library_clash values_library.csv frl_lsup_idcvs] code output
    list $code $output [file exists [file join $folder datasheet frl_lsup_idcvs.md]]
} -match glob -result {1 {frlevel: */signoff/library_clash.toml: row dcvs_tplh is also in signoff/case.toml with another figure} 0}

test datasheet-library-4 {a second values file that is not there fails} -body {
    set folder [sheet_workspace 1 {frl_lsup_dcvs frl_lsdn frl_lsup_idcvs}]
    lassign [sheet_with $folder library none.csv frl_lsup_idcvs] code output
    list $code $output
} -match glob -result {1 {frlevel: */none.csv: cannot be read}}

test datasheet-library-5 {a cell of the second configuration without its values fails, naming what it lacks} -body {
    set folder [sheet_workspace 1 {frl_lsup_dcvs frl_lsdn frl_lsup_idcvs}]
    lassign [sheet_with $folder library values.csv frl_lsup_idcvs] code output
    list $code $output
} -match glob -result {1 {frlevel: frl_lsup_idcvs: the values lack tplh_ps at tt, 25 C, *converter_area_um2}}

test datasheet-iso-1 {a cell with an enable: A and EN are driven from VDDL, and Y is their AND} -body {
    lassign [iso_sheet [iso_workspace]] code output text
    list $code [row_of $text A] [row_of $text EN] [row_of $text Y] \
        [string match "*A and EN are driven from 0 to VDDL, and Y swings from 0 to VDDH, the AND of A and EN.*" $text] \
        [string match "*EN is held high while A is driven*" [section_of $text Measured]]
} -result {0 {input VDDL {data input, 0 to VDDL}} {input VDDL {isolation enable, 0 to VDDL, low clamps Y low}} {output VDDH {output, 0 to VDDH, the AND of A and EN}} 1 1}

test datasheet-iso-2 {the power sequence follows the measured figures: the rule, the runs, their table and the collapse} -body {
    lassign [iso_sheet [iso_workspace]] code output text
    set section [section_of $text "Power sequence"]
    list $code [regexp {\n## Measured\n.*\n## Power sequence\n.*\n## Liberty\n} $text] \
        [string match "EN must fall before VDDL goes down, and VDDL must be up before EN rises,*" $section] \
        [string match "*The power-down run takes EN low, then ramps VDDL and A down over 1 us and holds VDDL off for 10 us.*" $section] \
        [row_of $section figure] \
        [row_of $section "power-down, highest Y over the hold"] \
        [row_of $section "power-down, highest Y, share of VDDH"] \
        [row_of $section "power-down, current from VDDH at the end"] \
        [row_of $section "power-up, highest Y, share of VDDH"] \
        [row_of $section "collapse, Y at the end, share of VDDH"] \
        [row_of $section "collapse, current from VDDH at the end"] \
        [string match "*Y stays high when VDDL, A and EN collapse together, as the collapse run shows at tt, ss and ff.*no such detector draws less from VDDH than the static limit*" $section]
} -result [list 0 1 1 1 {unit {tt, 25 C} {ss, 125 C} {ff, -40 C}} {V 0.0021 0.0187 0.0009} {% 0.064 0.623 0.025} \
    {uA 1.1e-06 0.000126 5.2e-07} {% 1.312 1.737 1.106} {% 98.139 97.47 99.742} {uA 1.7e-05 0.00183 9.1e-06} 1]

test datasheet-iso-3 {the EN delays are read from EN's own timing group} -body {
    lassign [iso_sheet [iso_workspace]] code output text
    list $code [row_of $text "A capacitance"] [row_of $text "EN capacitance"] \
        [row_of $text "A to Y, Y rising"] [row_of $text "A to Y, Y falling"] \
        [row_of $text "EN to Y, Y rising"] [row_of $text "EN to Y, Y falling"] \
        [string match "*Delays are those of the arcs A to Y and EN to Y at 100 ps input slew*" $text]
} -result {0 {fF 29.20 28.50 30.10} {fF 28.30 27.60 29.00} {ps 612.3 1034.5 401.1} {ps 598.7 1087.6 390.2} {ps 665.5 1123.4 435.6} {ps 701.2 1198.7 456.7} 1}

test datasheet-iso-4 {a collapse share of 10.1% at one corner keeps Y high there} -body {
    set folder [iso_workspace]
    collapse_shares $folder 9.9 10.1 9.9
    lassign [iso_sheet $folder] code output text
    list $code [string match "*as the collapse run shows at ss. With EN high,*" $text] [string match "*went low*" $text]
} -result {0 1 0}

test datasheet-iso-5 {a collapse share of 9.9% at every corner says that Y went low} -body {
    set folder [iso_workspace]
    collapse_shares $folder 9.9 9.9 9.9
    lassign [iso_sheet $folder] code output text
    list $code [string match "*\nY went low in the collapse run at every corner.\n*" $text] [string match "*stays high*" $text]
} -result {0 1 0}

test datasheet-iso-6 {a power-sequence figure that a row records but the values lack fails, and no page is written} -body {
    set folder [iso_workspace]
    rewrite [file join $folder values.csv] "iso_sequence_up_y,ss,1.737,%,layout\n" ""
    iso_sheet $folder
} -result {1 {frlevel: frl_case_iso: the values lack sequence_up_y_pct at ss, 125 C} {}}

test datasheet-iso-7 {the collapse share is wanted at every corner, also where no row records it} -body {
    set folder [iso_workspace]
    rewrite [file join $folder signoff case.toml] "figure = \"frl_case_iso.sequence_collapse_y_pct\"\n" \
        "figure = \"frl_case_iso.sequence_collapse_y_pct\"\ncorners = \[\"tt\"\]\n"
    rewrite [file join $folder values.csv] "iso_sequence_collapse_y,ss,97.47,%,layout\n" ""
    iso_sheet $folder
} -result {1 {frlevel: frl_case_iso: the values lack sequence_collapse_y_pct at ss, 125 C} {}}

test datasheet-iso-8 {a garbled power-sequence value fails, naming the values file} -body {
    set folder [iso_workspace]
    rewrite [file join $folder values.csv] "iso_sequence_down_y,tt,0.064," "iso_sequence_down_y,tt,0.06.4,"
    iso_sheet $folder
} -match glob -result {1 {frlevel: */values.csv: line *: '0.06.4' is not a number} {}}

test datasheet-iso-9 {a power-sequence figure in another unit fails} -body {
    set folder [iso_workspace]
    rewrite [file join $folder values.csv] "iso_sequence_down_y_v,tt,0.0021,V," "iso_sequence_down_y_v,tt,2.1,mV,"
    iso_sheet $folder
} -match glob -result {1 {frlevel: */values.csv: frl_case_iso.sequence_down_y_v at tt, 25 C is in 'mV', not V} {}}

test datasheet-iso-10 {a library without the EN arc fails, and no page is written} -body {
    set folder [iso_workspace]
    rewrite [file join $folder lib frlevel_slow_1p08V_3p00V_125C.lib] {related_pin : "EN";} {related_pin : "B";}
    iso_sheet $folder
} -match glob -result {1 {frlevel: */lib/frlevel_slow_1p08V_3p00V_125C.lib: pin Y of frl_case_iso has 0 timing groups from EN} {}}

test datasheet-iso-11 {a garbled EN table fails, naming the arc} -body {
    set folder [iso_workspace]
    rewrite [file join $folder lib frlevel_typ_1p20V_3p30V_25C.lib] {"0.56096, 0.7012,} {"0.56096, 0.70.12,}
    iso_sheet $folder
} -match glob -result {1 {frlevel: */lib/frlevel_typ_1p20V_3p30V_25C.lib: line *: cell_fall of the arc EN to Y of frl_case_iso, values: cannot read the number '0.70.12'} {}}

test datasheet-iso-12 {a Liberty function other than the AND of A and EN fails} -body {
    set folder [iso_workspace]
    rewrite [file join $folder lib frlevel_typ_1p20V_3p30V_25C.lib] {function : "A & EN";} {function : "A";}
    iso_sheet $folder
} -match glob -result {1 {frlevel: */lib/frlevel_typ_1p20V_3p30V_25C.lib: function of pin Y of frl_case_iso is 'A', not 'A & EN'} {}}

test datasheet-unchanged {pages of converters without an enable are those written before the enable was added} -body {
    set folder [sheet_workspace 1 {frl_lsup_dcvs frl_lsdn frl_lsup_idcvs}]
    lassign [sheet $folder values.csv frl_lsup_dcvs] central
    lassign [sheet_with $folder library values_library.csv frl_lsup_idcvs] library
    set pages [file join $::sheet_cases pages]
    set same {}
    foreach cell {frl_lsup_dcvs frl_lsup_idcvs} {
        lappend same [expr {[uncommitted [frlevel::read_file [file join $folder datasheet $cell.md]]]
            eq [uncommitted [frlevel::read_file [file join $pages $cell.md]]]}]
    }
    list $central $library {*}$same
} -result {0 0 1 1}

test datasheet-defaults {by default the configuration of every cell and the values of its run are read} -body {
    set folder [sheet_workspace 0]
    file rename [file join $folder signoff case.toml] [file join $folder signoff cells.toml]
    committed $folder
    lassign [frlevel_run $folder datasheet frl_lsup_dcvs] code output
    file mkdir [file join $folder build sim cells spec]
    file copy [file join $folder values.csv] [file join $folder build sim cells spec values.csv]
    lassign [frlevel_run $folder datasheet frl_lsup_dcvs] again
    set text [frlevel::read_file [file join $folder datasheet frl_lsup_dcvs.md]]
    list $code $output $again [string match "*values in build/sim/cells/spec/values.csv,\
        kept by the rows of signoff/cells.toml, and*" $text]
} -match glob -result {1 {frlevel: */build/sim/cells/spec/values.csv: cannot be read} 0 1}

test datasheet-no-git {a folder that is no git work tree names no run, so no page is written} -body {
    set folder [sheet_workspace 0]
    set ::env(GIT_CEILING_DIRECTORIES) [file dirname $folder]
    lassign [sheet $folder values.csv frl_lsup_dcvs] code output
    unset ::env(GIT_CEILING_DIRECTORIES)
    list $code [string match "*git cannot name the commit*" $output] [file exists [file join $folder datasheet frl_lsup_dcvs.md]]
} -result {1 1 0}


# rising delay at 100 ps and 60 fF, between the case library's 30 and 100 fF at tt:
# 512.3 + (973.37 - 512.3) * 30 / 70 = 709.9 ps
test datasheet-heavy {a bench with a heavier load gives a section of its own, and the Liberty its delays at that load} -body {
    set folder [sheet_workspace]
    lassign [sheet_with $folder heavy values_heavy.csv frl_lsup_dcvs] code output text
    regexp {## Measured at 60 fF\n(.*?)\n## } $text -> section
    list $code [row_of $section tpLH] [row_of $section "mismatch, share of the mean delay"] [lindex [row_of $text "A to Y, Y rising at 60 fF"] 1] \
        [regexp {and 30 and 60 fF load, interpolated between the points of the tables} $text] \
        [row_of [measured_of $text] tpLH]
} -result {0 {ps 611.1 1022.2 433.3} {% 1.935 {not recorded} {not recorded}} 709.9 1 {ps 511.1 922.2 333.3 {not recorded}}}

test datasheet-heavy-missing {a figure of the heavier bench that a row records but the values lack fails, naming the bench} -body {
    set folder [sheet_workspace]
    set lines [lmap line [split [frlevel::read_file [file join $folder values_heavy.csv]] \n] {
        expr {[string match dcvs_60_tphl,ss,* $line] ? [continue] : $line}
    }]
    frlevel::write_file [file join $folder values_heavy.csv] [join $lines \n]
    lrange [sheet_with $folder heavy values_heavy.csv frl_lsup_dcvs] 0 1
} -match glob -result {1 {*the values lack frl_lsup_dcvs_60.tphl_ps at ss, 125 C*}}


test datasheet-slice {a slice without Liberty: its description, supplies and the figures of its bench that rows record} -body {
    set folder [sheet_workspace 1 {frl_lsup_dcvs frl_lsdn frl_slice_fill}]
    lassign [sheet_with $folder fill values_fill.csv frl_slice_fill] code output text
    list $code [lindex [split $text \n] 2] [row_of $text "cap vddh ff"] [row_of $text "static vddl na"] [row_of $text VDDH]
} -result {0 {frl_slice_fill is a slice of the pad ring: decoupling on both supplies, all of it thick-oxide MOS capacitance.} {fF 1187.2 1143.1 {not recorded}} {nA 1.5e-08 {not recorded} {not recorded}} {power {IO supply, on the ring's iovdd tracks}}}

test datasheet-slice-missing {a figure that a row records and the values lack fails} -body {
    set folder [sheet_workspace 1 {frl_lsup_dcvs frl_lsdn frl_slice_fill}]
    frlevel::write_file [file join $folder values_fill.csv] "row,where,value,unit,netlist\nfill_cap_vddh,tt,1187.2,fF,layout\n"
    lrange [sheet_with $folder fill values_fill.csv frl_slice_fill] 0 1
} -match glob -result {1 {*the values lack fill.cap_vddh_ff at ss, 125 C, fill.static_vddl_na at tt, 25 C*}}

test datasheet-slice-undescribed {a cell whose CDL does not begin by describing it fails} -body {
    set folder [sheet_workspace 1 {frl_lsup_dcvs frl_lsdn frl_slice_fill}]
    set cdl [file join $folder cells frl_slice_fill frl_slice_fill.cdl]
    frlevel::write_file $cdl [string map {"* frl_slice_fill: " "* "} [frlevel::read_file $cdl]]
    lrange [sheet_with $folder fill values_fill.csv frl_slice_fill] 0 1
} -match glob -result {1 {*frl_slice_fill.cdl: does not begin with a line that describes frl_slice_fill*}}

cleanupTests

# the range of the mismatch target: summaries of two libraries whose rise and fall tables
# share a 3 by 4 grid (slews 0.02, 0.1, 0.5 ns by loads 0.002, 0.01, 0.03, 0.1 pF); fall
# is 1.0 ns everywhere and rise gives the mismatch: 1.05 ns is 4.88%, 1.06 ns 5.83%
proc matched_summary {name rise_rows} {
    set index [dict create index_1 {0.02 0.1 0.5} index_2 {0.002 0.01 0.03 0.1}]
    set fall [dict merge $index [dict create values [lrepeat 3 [lrepeat 4 1.0]]]]
    set rise [dict merge $index [dict create values $rise_rows]]
    return [dict create file $name tables [dict create A [dict create rise $rise fall $fall]]]
}
set matched_even {{1.0 1.0 1.0 1.0} {1.0 1.0 1.0 1.0} {1.0 1.0 1.0 1.0}}

test datasheet-matched-all {every point within the target: the whole grid both ways} -body {
    frlevel::datasheet::matched_range [list [matched_summary tt $matched_even]] A 0.1 0.03 5.0
} -result {{0.02 0.5} {0.002 0.1}}

test datasheet-matched-just-past {a point at 5.83% ends the run before it, one at 4.88% does not} -body {
    set rows {{1.0 1.0 1.0 1.0} {1.06 1.05 1.0 1.0} {1.0 1.0 1.06 1.0}}
    frlevel::datasheet::matched_range [list [matched_summary tt $rows]] A 0.1 0.03 5.0
} -result {{0.02 0.1} {0.01 0.1}}

test datasheet-matched-either-library {the worse library ends each run, in either order} -body {
    set worse {{1.0 1.0 1.0 1.0} {1.0 1.0 1.0 1.06} {1.0 1.0 1.06 1.0}}
    list [frlevel::datasheet::matched_range [list [matched_summary tt $::matched_even] [matched_summary ss $worse]] A 0.1 0.03 5.0] \
        [frlevel::datasheet::matched_range [list [matched_summary ss $worse] [matched_summary tt $::matched_even]] A 0.1 0.03 5.0]
} -result {{{0.02 0.1} {0.002 0.03}} {{0.02 0.1} {0.002 0.03}}}

test datasheet-matched-point-misses {a point that misses the target itself has no range} -body {
    set rows {{1.0 1.0 1.0 1.0} {1.0 1.0 1.06 1.0} {1.0 1.0 1.0 1.0}}
    frlevel::datasheet::matched_range [list [matched_summary tt $rows]] A 0.1 0.03 5.0
} -result {{} {}}

test datasheet-matched-off-grid {a point that is not on the grid fails} -body {
    frlevel::datasheet::matched_range [list [matched_summary tt $matched_even]] A 0.2 0.03 5.0
} -returnCodes error -result {tt: the arc from A has no point at 0.2 ns and 0.03 pF}

test datasheet-matched-grids-differ {two libraries with different grids fail} -body {
    set other [matched_summary ss $matched_even]
    dict set other tables A rise index_2 {0.002 0.01 0.03 0.2}
    dict set other tables A fall index_2 {0.002 0.01 0.03 0.2}
    frlevel::datasheet::matched_range [list [matched_summary tt $matched_even] $other] A 0.1 0.03 5.0
} -returnCodes error -result {ss: the grid of the arc from A differs between the libraries}

test datasheet-matched-tables-differ {rise and fall tables on different grids fail} -body {
    set summary [matched_summary tt $matched_even]
    dict set summary tables A rise index_1 {0.02 0.1 0.6}
    frlevel::datasheet::mismatch_grid $summary A
} -returnCodes error -result {tt: cell_rise and cell_fall from A have different index_1}

test datasheet-span {a range of grid points in words, and one point alone} -body {
    list [frlevel::datasheet::span loads 0.002 0.1 fF] [frlevel::datasheet::span loads 0.03 0.03 fF] \
        [frlevel::datasheet::span "input slews" 0.02 1.0 ps]
} -result {{loads from 2 to 100 fF} {the load of 30 fF alone} {input slews from 20 to 1000 ps}}
