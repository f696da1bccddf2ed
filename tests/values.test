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

proc repeated {args} {
    return [frlevel::values::rows [lmap name $args {file join $::values_dir $name.toml}]]
}

test values-9 {a row that a second configuration repeats with the same figure is one row, its bound written either way} -body {
    set rows [repeated config repeat_same]
    set figures [frlevel::values::read [list $values_config [file join $values_dir repeat_same.toml]] \
        [list [file join $values_dir values.csv] [file join $values_dir repeat.csv]]]
    list [dict keys $rows] [dict get $rows top_mismatch_tt cell] [frlevel::values::get $figures frl_a mismatch_pct tt] \
        [frlevel::values::get $figures frl_a tplh_ps tt] [frlevel::values::get $figures frl_c tplh_ps tt]
} -result {{top_mismatch_tt a_mismatch_tt a_tplh b_tplh c_tplh} frl_a 1.5 500.25 720}

test values-10 {a row repeated with another figure fails, in either order} -body {
    list [catch {repeated config repeat_figure} first] $first [catch {repeated repeat_figure config} second] $second
} -match glob -result {1 {*repeat_figure.toml: row a_tplh is also in tests/cases/values/config.toml with another figure} 1 {*config.toml: row a_tplh is also in tests/cases/values/repeat_figure.toml with another figure}}

test values-11 {a row repeated with a bound just past the first fails, one just inside it is the same bound} -body {
    set inside [file join [scratch] repeat_inside.toml]
    frlevel::write_file $inside [string map {{max = 5.0} {max = 5.000000001}} \
        [frlevel::read_file [file join $values_dir repeat_same.toml]]]
    list [catch {repeated config repeat_bound} past] $past \
        [dict size [frlevel::values::rows [list $values_config $inside]]]
} -match glob -result {1 {*repeat_bound.toml: row top_mismatch_tt is also in tests/cases/values/config.toml with another max} 5}

test values-12 {a $top row of a configuration whose top is another cell is another figure} -body {
    repeated config repeat_top
} -returnCodes error -match glob -result {*repeat_top.toml: row top_mismatch_tt is also in tests/cases/values/config.toml with another figure}

test values-13 {a repeated row whose values disagree fails} -body {
    set file [file join [scratch] repeat.csv]
    frlevel::write_file $file [string map {500.25 500.5} [frlevel::read_file [file join $values_dir repeat.csv]]]
    frlevel::values::read [list $values_config [file join $values_dir repeat_same.toml]] \
        [list [file join $values_dir values.csv] $file]
} -returnCodes error -match glob -result {*repeat.csv: line 3: frl_a.tplh_ps at tt is 500.5 in row a_tplh and 500.25 in row a_tplh of *values.csv}

test values-options-sweeps {-sweeps is an option only where the command's defaults name a folder} -body {
    set tables [file join [scratch] tables]
    set defaults [dict create values {} configs {} out [file join [scratch] unused.md]]
    list [expr {[dict get [frlevel::values::options compare [list -sweeps $tables] \
        [dict merge $defaults [list sweeps [scratch]]]] sweeps] eq $tables}] \
        [catch {frlevel::values::options datasheet [list -sweeps $tables] $defaults} message] $message
} -result {1 1 {-sweeps: is no option of frlevel datasheet}}

test values-options-sweeps-empty {-sweeps with an empty folder name fails} -body {
    frlevel::values::options compare {-sweeps {}} [dict create values {} configs {} out [file join [scratch] unused.md] \
        sweeps [scratch]]
} -returnCodes error -result {-sweeps: takes a value}

cleanupTests
