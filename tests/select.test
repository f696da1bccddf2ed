package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require csv

# a set that meets every binding row of frl_lsup_dcvs and beats the kit: 1% mismatch,
# 20 ps ripple jitter at every frequency, no history spread, 300 fJ
proc good_set {name args} {
    set row [dict create set $name variant base status ok committed 0 checksum 0]
    foreach column [frlevel::sweep::columns] {
        dict set row $column 0
    }
    foreach bench {tt ss ssm20} {
        dict set row ${bench}_tplh_ps 500
        dict set row ${bench}_tphl_ps 505
        dict set row ${bench}_mismatch_pct 1
        dict set row ${bench}_mismatch_history_pct 1
        dict set row ${bench}_slowest_edge_ns 0.6
        dict set row ${bench}_lv_transient_max_v 1.3
        dict set row ${bench}_lv_dc_max_v 1.2
        dict set row ${bench}_meas_numpy_excess 0.01
    }
    foreach bench {tt ss} {
        foreach ripple {jitter jitter_n6 jitter_n24} {
            dict set row ${bench}_${ripple}_rise_ps 20
            dict set row ${bench}_${ripple}_fall_ps 5
        }
        dict set row ${bench}_jitter_floor_ps 0.1
        dict set row ${bench}_energy_fj 300
        dict set row ${bench}_static_vddl_na 0.1
        dict set row ${bench}_static_vddh_na 0.01
        dict set row ${bench}_powerseq_vddl_off_ua 0.001
        dict set row ${bench}_powerseq_vddh_off_ua 0.1
    }
    dict set row tt_mismatch_vddl_low_pct 1
    foreach {column value} $args {
        dict set row $column $value
    }
    return $row
}

# the kit's level-up: 12% mismatch, 50 ps jitter, 400 fJ
proc kit_set {} {
    set row [good_set kit]
    dict set row variant kit
    foreach bench {tt ss} {
        dict set row ${bench}_mismatch_pct 12
        foreach ripple {jitter jitter_n6 jitter_n24} {
            dict set row ${bench}_${ripple}_rise_ps 50
        }
        dict set row ${bench}_energy_fj 400
    }
    return $row
}

proc write_table {rows {file ""}} {
    if {$file eq ""} {
        set file [makeFile {} sweep.csv]
    }
    set header [dict keys [lindex $rows 0]]
    set lines [list "# test table" [csv::join $header]]
    foreach row $rows {
        lappend lines [csv::join [lmap column $header {dict get $row $column}]]
    }
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}

proc ranking {rows} {
    set table [frlevel::select::table [write_table [concat $rows [list [kit_set]]]]]
    set gates [dict get [frlevel::select::gates [frlevel::path signoff cells.toml] frl_lsup_dcvs] gates]
    return [frlevel::select::rank $table $gates]
}

proc order {rows} {
    return [dict get [ranking $rows] order]
}

# every rising-edge jitter column of a set
proc jitter {value} {
    set pairs {}
    foreach bench {tt ss} {
        foreach ripple {jitter jitter_n6 jitter_n24} {
            lappend pairs ${bench}_${ripple}_rise_ps $value
        }
    }
    return $pairs
}

test select-gates {binding rows of the configuration reach the sweep's benches; ff is left out} -body {
    set found [frlevel::select::gates [frlevel::path signoff cells.toml] frl_lsup_dcvs]
    set columns [lsort -unique [lmap gate [dict get $found gates] {dict get $gate column}]]
    list [expr {"ssm20_slowest_edge_ns" in $columns}] [expr {"tt_static_vddh_na" in $columns}] \
        [expr {"ss_jitter_floor_ps" in $columns}] [llength [lsearch -all -glob $columns *mismatch*]] \
        [expr {[llength [lsearch -all -glob [dict get $found left] {* at ff}]] > 0}]
} -result {1 1 1 0 1}

test select-gates-later {a later up-converter takes the binding rows of cells.toml that judge it, none of its stretch rows, and no mismatch row, which the rule's own step takes} -body {
    set config [frlevel::size::config frl_lsup_idcvs]
    set found [frlevel::select::gates $config frl_lsup_idcvs]
    set names [lsort -unique [lmap gate [dict get $found gates] {dict get $gate name}]]
    list [file tail $config] [file tail [frlevel::size::config frl_lsup_dcvs]] $names
} -result {cells.toml cells.toml {idcvs_function_ss idcvs_jitter_floor idcvs_meas_numpy idcvs_powerseq_vddh_off idcvs_powerseq_vddl_off idcvs_static_ss idcvs_static_tt idcvs_static_vddh_ss idcvs_static_vddh_tt idcvs_stress_dc idcvs_stress_transient}}

test select-jitter-first-lower {the lower jitter wins, first in the table} -body {
    order [list [good_set a {*}[jitter 10]] [good_set b {*}[jitter 30]]]
} -result {a b}

test select-jitter-second-lower {the lower jitter wins, second in the table} -body {
    order [list [good_set a {*}[jitter 30]] [good_set b {*}[jitter 10]]]
} -result {b a}

test select-jitter-worst-frequency {a set's jitter is its worst frequency: 615.5 MHz at ss decides} -body {
    order [list [good_set a ss_jitter_n24_rise_ps 45] [good_set b {*}[jitter 30]]]
} -result {b a}

test select-history-counts {the history spread of ss at -20 C adds to the ss jitter} -body {
    set ranked [ranking [list [good_set a ssm20_history_lh_ps 15] [good_set b {*}[jitter 30]]]]
    list [dict get $ranked order] [expr {[dict get [lindex [dict get $ranked sets] 0] jitter_ss_ps] == 35}]
} -result {{b a} 1}

test select-mismatch-at-target {a set at 5.00% worst mismatch is kept, one at 5.01% is not} -body {
    order [list [good_set a {*}[jitter 10] ss_mismatch_history_pct 5.01] \
        [good_set b {*}[jitter 12] ssm20_mismatch_history_pct 5.00] [good_set c {*}[jitter 14]]]
} -result {b c}

test select-mismatch-vddl-low {mismatch with VDDL low counts in the worst mismatch} -body {
    order [list [good_set a {*}[jitter 10] tt_mismatch_vddl_low_pct 5.01] [good_set b {*}[jitter 12]]]
} -result {b}

test select-tie-first-cheaper {jitters inside the bound tie, and the lower energy, first, wins} -body {
    order [list [good_set a {*}[jitter 20.4] tt_energy_fj 290] [good_set b {*}[jitter 20] tt_energy_fj 300]]
} -result {a b}

test select-tie-second-cheaper {jitters inside the bound tie, and the lower energy, second, wins} -body {
    order [list [good_set a {*}[jitter 20] tt_energy_fj 300] [good_set b {*}[jitter 20.4] tt_energy_fj 290]]
} -result {b a}

test select-tie-just-outside {jitters 0.51 ps apart do not tie: the lower jitter wins over the lower energy} -body {
    order [list [good_set a {*}[jitter 20.51] tt_energy_fj 290] [good_set b {*}[jitter 20] tt_energy_fj 300]]
} -result {b a}

test select-no-set-at-target {with no set at 5%, the sets within 2 points of the least worst mismatch compete, and the miss is reported} -body {
    set ranked [ranking [list [good_set a {*}[jitter 10] tt_mismatch_vddl_low_pct 9.01] \
        [good_set b {*}[jitter 20] tt_mismatch_vddl_low_pct 7] [good_set c {*}[jitter 30] tt_mismatch_vddl_low_pct 8.9]]]
    list [dict get $ranked order] [dict get $ranked met] [dict get $ranked limit]
} -result {{b c} 0 9.0}

test select-binding-row {a set that misses one binding row (static VDDH current at tt, 1 nA) is out} -body {
    order [list [good_set a {*}[jitter 10] tt_static_vddh_na 1.01] [good_set b {*}[jitter 20] tt_static_vddh_na 1.0]]
} -result {b}

test select-versus-kit {a set whose energy at ss exceeds the kit's is out while another meets every row} -body {
    order [list [good_set a {*}[jitter 10] ss_energy_fj 400.1] [good_set b {*}[jitter 20]]]
} -result {b}

# the kit's jitter is 50 ps at the bench's own ripple frequency and 100 ps at the next:
# set a is lower in the study's figure (the worst over the frequencies), but over the kit
# at the bench's frequency, so b wins
proc kit_ranking {rows} {
    set kit [kit_set]
    foreach bench {tt ss} {
        dict set kit ${bench}_jitter_n6_rise_ps 100
    }
    set table [frlevel::select::table [write_table [concat $rows [list $kit]]]]
    set gates [dict get [frlevel::select::gates [frlevel::path signoff cells.toml] frl_lsup_dcvs] gates]
    return [dict get [frlevel::select::rank $table $gates] order]
}

test select-versus-kit-bench-jitter {a set whose jitter at the bench's frequency exceeds the kit's at tt is out} -body {
    set a [good_set a {*}[jitter 50.1]]
    set b [good_set b {*}[jitter 50] tt_jitter_n6_rise_ps 70 ss_jitter_n6_rise_ps 70]
    list [kit_ranking [list $a $b]] [kit_ranking [list $b $a]] [kit_ranking [list [dict replace $a tt_jitter_rise_ps 50 ss_jitter_rise_ps 50] $b]]
} -result {b b {a b}}

test select-versus-kit-bench-history {the history spread counts in the jitter at the bench's frequency, at ss} -body {
    set a [good_set a {*}[jitter 45] ss_history_hl_ps 5.1 ss_jitter_fall_ps 45]
    set b [good_set b {*}[jitter 50] tt_jitter_n6_rise_ps 70 ss_jitter_n6_rise_ps 70]
    list [kit_ranking [list $a $b]] [kit_ranking [list [dict replace $a ss_history_hl_ps 5.0] $b]]
} -result {b {a b}}

test select-own-rows-only {when no set meets the rows of the chosen topology, those that meet the cell's own rows compete, and the tier says so} -body {
    set ranked [ranking [list [good_set a {*}[jitter 60]] [good_set b {*}[jitter 70] tt_static_vddl_na 2]]]
    list [dict get $ranked tier] [dict get $ranked order]
} -result {own a}

test select-failed-set {a set that failed is listed, not ranked} -body {
    set bad [good_set b {*}[jitter 5]]
    dict set bad status failed
    dict set bad tt_tplh_ps ""
    set ranked [ranking [list [good_set a] $bad]]
    list [dict get $ranked order] [dict get $ranked failed]
} -result {a b}

test select-garbled-field {an ok row with a field that is no number fails} -body {
    ranking [list [good_set a tt_jitter_n6_fall_ps 12,5x]]
} -returnCodes error -match glob -result {*tt_jitter_n6_fall_ps is '12,5x', not a number}

test select-missing-field {an ok row with an empty field fails} -body {
    ranking [list [good_set a ss_energy_fj ""]]
} -returnCodes error -match glob -result {*ss_energy_fj is '', not a number}

test select-missing-column {a table without a column that the rule reads fails} -body {
    set row [good_set a]
    dict unset row ssm20_history_hl_ps
    set kit [kit_set]
    dict unset kit ssm20_history_hl_ps
    frlevel::select::rank [frlevel::select::table [write_table [list $row $kit]]] {}
} -returnCodes error -match glob -result {*has no column ssm20_history_hl_ps}

test select-short-row {a row with fewer fields than the header fails} -body {
    set file [write_table [list [good_set a] [kit_set]]]
    set channel [open $file a]
    puts $channel "c,base,ok"
    close $channel
    frlevel::select::table $file
} -returnCodes error -match glob -result {*line 5 has 3 fields*}

test select-no-kit {a table without the kit's level-up fails} -body {
    frlevel::select::rank [frlevel::select::table [write_table [list [good_set a]]]] {}
} -returnCodes error -match glob -result {*0 rows of the kit's level-up*}

test select-missing-table {a table that is not there fails} -body {
    frlevel::select::table [file join [temporaryDirectory] none.csv]
} -returnCodes error -match glob -result {*cannot be read}

test select-drc-no-layout {signoff's drc on a tree without the cell's layout is no pass} -body {
    set tree [scratch]
    file mkdir [file join $tree signoff]
    file copy [frlevel::path signoff frlevel.limits.toml] [file join $tree signoff]
    expr {[frlevel::select::drc $tree frl_lsup_dcvs] ne ""}
} -result 1

cleanupTests
