package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set values_dir [file join $::cases values]
set values_config [file join $values_dir config.toml]

proc values_of {name} {
    return [frlevel::values::read [list $::values_config] [list [file join $::values_dir $name]]]
}

test values-1 {each row's figure by cell and condition, $top resolved} -body {
    set figures [values_of values.csv]
    list [frlevel::values::get $figures frl_a mismatch_pct tt] \
        [frlevel::values::get $figures frl_a tplh_ps {ss temp=-20}] \
        [frlevel::values::get $figures frl_b tplh_ps tt] \
        [frlevel::values::get $figures frl_b tplh_ps ss] \
        [frlevel::values::netlists $figures frl_b]
} -result {1.5 650 610 {} schematic}

test values-2 {two rows that disagree on one figure fail} -body {
    values_of disagree.csv
} -returnCodes error -match glob -result {*frl_a.mismatch_pct at tt is 1.6 in row a_mismatch_tt and 1.5 in row top_mismatch_tt*}

test values-3 {a value that is no number fails} -body {
    values_of garbled_value.csv
} -returnCodes error -match glob -result {*'7O0.5' is not a number}

test values-4 {a short line fails} -body {
    values_of short_line.csv
} -returnCodes error -match glob -result {*line 7 has 4 fields, not 5*}

test values-5 {another header fails} -body {
    values_of wrong_header.csv
} -returnCodes error -match glob -result {*does not begin with the header*}

test values-6 {a row of no configuration fails} -body {
    values_of unknown_row.csv
} -returnCodes error -match glob -result {*row c_tplh is in no configuration read}

test values-7 {a missing file fails} -body {
    values_of missing.csv
} -returnCodes error -match glob -result {*missing.csv: cannot be read}

test values-8 {$top without [vars] top fails} -body {
    set config [file join [scratch] notop.toml]
    set channel [open $config w]
    puts $channel "\[\[spec\]\]\nname = \"x\"\nfigure = \"\$top.tplh_ps\"\nstretch = true"
    close $channel
    frlevel::values::rows [list $config]
} -returnCodes error -match glob -result {*row x names $top, but ?vars? has no top}

cleanupTests
