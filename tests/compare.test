package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require csv

set compare_dir [file join $::cases compare]
set compare_configs [list [file join $compare_dir central.toml] [file join $compare_dir kit.toml]]
set compare_kit [file join $compare_dir pdk ihp-sg13g2]
set compare_sweeps [file join $compare_dir sweep]
set compare_report [file join $compare_dir report.json]

# a values file of the cases with some lines changed: each edit is row, condition and
# value, and an empty value drops the line
proc edited {name args} {
    set lines {}
    foreach line [split [string trimright [frlevel::read_file [file join $::compare_dir $name]] \n] \n] {
        lassign [split $line ,] row where value unit netlist
        foreach {edit_row edit_where edit_value} $args {
            if {$row eq $edit_row && $where eq $edit_where} {
                set value $edit_value
            }
        }
        if {$value ne ""} {
            lappend lines [join [list $row $where $value $unit $netlist] ,]
        }
    }
    set file [file join [scratch] $name]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}

proc values_with {args} {
    return [edited central.csv {*}$args]
}

proc compared {args} {
    set values [list [values_with {*}$args] [file join $::compare_dir kit.csv]]
    set setup [frlevel::compare::setup $::compare_configs]
    return [list $setup [frlevel::compare::figures $::compare_configs $values]]
}

proc targets_text {args} {
    lassign [compared {*}$args] setup figures
    return [dict get [frlevel::compare::targets $setup $figures] text]
}

proc recommended {args} {
    return [recommended_from $::compare_sweeps {*}$args]
}

proc recommended_from {sweeps args} {
    lassign [compared {*}$args] setup figures
    return [frlevel::compare::recommend $setup $figures $sweeps]
}

# central.toml and library.toml in the given order, then kit.toml, each values file with
# its own edits
proc with_library {order {central {}} {library {}}} {
    set files [dict create central [values_with {*}$central] library [edited library.csv {*}$library]]
    set configs [lmap name $order {file join $::compare_dir $name.toml}]
    set values [lmap name $order {dict get $files $name}]
    lappend configs [file join $::compare_dir kit.toml]
    lappend values [file join $::compare_dir kit.csv]
    set setup [frlevel::compare::setup $configs]
    return [list $setup [frlevel::compare::figures $configs $values]]
}

proc recommended_with {order {central {}} {library {}} {sweeps ""}} {
    lassign [with_library $order $central $library] setup figures
    if {$sweeps eq ""} {
        set sweeps $::compare_sweeps
    }
    return [frlevel::compare::recommend $setup $figures $sweeps]
}

# a copy of the case sweeps with some values changed: each edit is cell, set, column and
# value
proc sweeps_with {args} {
    set folder [file join [scratch] sweep]
    file copy $::compare_sweeps $folder
    foreach {cell name column value} $args {
        set file [file join $folder $cell.csv]
        set lines [split [string trimright [frlevel::read_file $file] \n] \n]
        set index [lsearch -exact [csv::split [lindex $lines 1]] $column]
        if {$index < 0} {
            error "$file has no column $column"
        }
        set found 0
        set lines [lmap line $lines {
            set fields [csv::split $line]
            if {[string index $line 0] eq "#" || [lindex $fields 0] ne $name} {
                set line
            } else {
                incr found
                csv::join [lreplace $fields $index $index $value]
            }
        }]
        if {!$found} {
            error "$file has no set $name"
        }
        frlevel::write_file $file [join $lines \n]\n
    }
    return $folder
}

# the edit that gives a cell's selected set the study jitter given; the column is the one
# that sets the jitter of that set in the cases
proc study_jitter {cell value} {
    return [list {*}[dict get {
        frl_up_a {frl_up_a base-02 ss_jitter_n24_rise_ps}
        frl_up_b {frl_up_b base-01 tt_jitter_n6_rise_ps}
        frl_up_c {frl_up_c keeper-04 ss_jitter_rise_ps}
    } $cell] $value]
}

proc study_energy {cell value} {
    return [list $cell [dict get {frl_up_a base-02 frl_up_b base-01 frl_up_c keeper-04} $cell] tt_energy_fj $value]
}

# the cells of the ranking table, in rank order
proc ranked {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\| ([0-9]+) \| (\w+) \|} $line -> rank cell]} {
            lappend found $cell
        }
    }
    return $found
}

# the cells of the rows of a table whose first cells are those given
proc rows_of {text args} {
    set found {}
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lrange $cells 0 [llength $args]-1] eq $args} {
            lappend found [lrange $cells [llength $args] end]
        }
    }
    return $found
}

# the rows of the losses table of a cell: five cells after its name
proc loss_rows {text cell} {
    lmap row [rows_of $text $cell] {expr {[llength $row] == 5 ? $row : [continue]}}
}

# the rows of the selected-sets table of a cell: eight cells after its name
proc set_rows {text cell} {
    lmap row [rows_of $text $cell] {expr {[llength $row] == 8 ? $row : [continue]}}
}

# a copy of the case kit with a GDS of some of its cells, under a folder to use as PDK_ROOT
proc kit_copy {} {
    set pdk [scratch]
    file copy [file join $::compare_dir pdk ihp-sg13g2] $pdk
    set gds [file join $pdk ihp-sg13g2 libs.ref sg13g2_io gds sg13g2_io.gds]
    file mkdir [file dirname $gds]
    exec python3 -c {
import sys
import klayout.db as db
layout = db.Layout()
for name in sys.argv[2:]:
    layout.create_cell(name)
layout.write(sys.argv[1])
} $gds case_updcvs case_down case_pad
    return $pdk
}

proc cell_of {search name} {
    foreach library [dict get $search libraries] {
        foreach cell [dict get $library cells] {
            if {[dict get $cell name] eq $name} {
                return $cell
            }
        }
    }
    return ""
}

proc io_spice {pdk} {
    return [file join $pdk ihp-sg13g2 libs.ref sg13g2_io spice sg13g2_io.spi]
}

# targets

test compare-bound-max {a value just over a maximum is a miss, one just under is not} -body {
    set text [targets_text]
    list [string match {*| jitter_total_pct | at most 5 % | frl_up_a | ss | 5.001 | a_jitter (stretch) |*} $text] \
        [string match {*| frl_up_b | ss | 4.999 |*} $text]
} -result {1 0}

test compare-bound-min {a value just under a minimum is a miss, one just over is not} -body {
    set text [targets_text]
    list [string match {*| y_high_share | at least 0.9 | frl_dn | tt | 0.899 | dn_high (binding) |*} $text] \
        [string match {*| frl_dn | ss | 0.901 |*} $text]
} -result {1 0}

test compare-bound-converters {a row of a bench that is no converter of the table is no target of the comparison} -body {
    string match {*abut_pad*} [targets_text]
} -result 0

test compare-bound-rows {a miss names every row that judges it, binding and stretch} -body {
    set text [targets_text a_mismatch_tt tt 5.2 top_mismatch_tt tt 5.2]
    string match {*| mismatch_pct | at most 5 % | frl_up_a | tt | 5.2 | top_mismatch_tt (binding), a_mismatch_tt (stretch) |*} $text
} -result 1

test compare-bound-met {a target that every cell meets is named as met} -body {
    string match {*Every cell meets y_low_share at most 0.1, mismatch_vddl_low_pct at most 5 %, powerseq_vddl_off_ua at most 1 uA and slowest_edge_ns at most 10 ns.*} [targets_text]
} -result 1

# recommendation

test compare-recommend-least {of two qualifying up-converters the lesser study jitter wins} -body {
    set answer [recommended]
    list [dict get $answer cell] [string match {*frl_up_b also meets them, with a larger study jitter of 150.000 ps (80 ps on the bench at 15.5 MHz).*} [dict get $answer text]] \
        [string match "*frl_up_a is the top of tests/cases/compare/top.toml.\n*" [dict get $answer text]]
} -result {frl_up_a 1 1}

test compare-recommend-other-order {with the jitters the other way the other cell wins} -body {
    set answer [recommended_from [sweeps_with {*}[study_jitter frl_up_b 110]] b_jitter_ps tt 30 b_jitter_ps ss 25]
    list [dict get $answer cell] [string match "*The top of tests/cases/compare/top.toml is frl_up_a, not frl_up_b.\n*" [dict get $answer text]]
} -result {frl_up_b 1}

test compare-recommend-mismatch {less jitter does not win when the mismatch target is missed} -body {
    set answer [recommended_from [sweeps_with {*}[study_jitter frl_up_b 110]] b_jitter_ps tt 30 b_jitter_ps ss 25 b_mismatch_tt tt 5.01]
    list [dict get $answer cell] [string match {*frl_up_b, with a study jitter of 110.000 ps (30 ps on the bench at 15.5 MHz), misses mismatch_pct at tt (5.01 %, at most 5 %).*} [dict get $answer text]]
} -result {frl_up_a 1}

test compare-recommend-kit {an up-converter worse than the kit's level-up in energy does not qualify} -body {
    set answer [recommended a_energy ss 421]
    list [dict get $answer cell] [string match {*frl_up_a, with a study jitter of 120.000 ps (50 ps on the bench at 15.5 MHz), misses energy_fj at ss (421 against sg13g2_LevelUp's 420).*} [dict get $answer text]]
} -result {frl_up_b 1}

test compare-recommend-none {with no qualifying up-converter the nearest is named} -body {
    set answer [recommended a_mismatch_vddl_low tt 5.5 top_mismatch_vddl_low tt 5.5 b_mismatch_vddl_low tt 6]
    list [dict get $answer cell] [string match {No up-converter meets every binding target of the chosen topology. The nearest is frl_up_a,*} [dict get $answer text]]
} -result {none 1}

# a second configuration

test compare-library-cells {the second configuration's up-converter joins the table, and a row that both configurations hold is one row} -body {
    lassign [with_library {central library}] setup figures
    set names [lmap spec [dict get $setup specs] {dict get $spec name}]
    list [dict get $setup cells] [dict get $setup kit] [expr {[llength $names] - [llength [lsort -unique $names]]}] \
        [llength [lsearch -all $names kitup_mismatch_tt]] [dict get $setup top_config]
} -result {{frl_up_a frl_up_b frl_dn frl_up_c sg13g2_LevelUp sg13g2_LevelDown} {sg13g2_LevelUp sg13g2_LevelDown} 0 1 tests/cases/compare/top.toml}

test compare-library-once {a miss of a row that both configurations hold is listed and counted once} -body {
    lassign [compared] setup figures
    set alone [frlevel::compare::targets $setup $figures]
    lassign [with_library {central library}] setup figures
    set both [frlevel::compare::targets $setup $figures]
    lassign [with_library {library central} {} {c_jitter tt 5.001}] setup figures
    set more [frlevel::compare::targets $setup $figures]
    list [dict get $alone count] [dict get $both count] [dict get $more count] \
        [rows_of [dict get $both text] mismatch_pct {at most 5 %} sg13g2_LevelUp tt] \
        [rows_of [dict get $more text] jitter_total_pct {at most 5 %} frl_up_c tt]
} -result {8 8 9 {{5.505 {kitup_mismatch_tt (stretch)}}} {{5.001 {c_jitter (stretch)}}}}

test compare-library-clash {a row that another configuration repeats with another figure fails, in either order} -body {
    set central [file join $compare_dir central.toml]
    set clash [file join $compare_dir library_clash.toml]
    list [catch {frlevel::compare::setup [list $central $clash]} first] $first \
        [catch {frlevel::compare::setup [list $clash $central]} second] $second
} -match glob -result {1 {*library_clash.toml: row kitup_energy is also in tests/cases/compare/central.toml with another figure} 1 {*central.toml: row kitup_energy is also in tests/cases/compare/library_clash.toml with another figure}}

test compare-library-wins {the second configuration's up-converter with the least jitter wins, whichever configuration comes first} -body {
    set sweeps [sweeps_with {*}[study_jitter frl_up_c 110]]
    lmap order {{central library} {library central}} {
        set answer [recommended_with $order {} {c_jitter_ps tt 45 c_jitter_ps ss 35} $sweeps]
        list [dict get $answer cell] \
            [string match "*frl_up_a also meets them, with a larger study jitter of 120.000 ps (50 ps on the bench at 15.5 MHz).*The top of tests/cases/compare/top.toml is frl_up_a, not frl_up_c.\n*" [dict get $answer text]]
    }
} -result {{frl_up_c 1} {frl_up_c 1}}

test compare-library-loses {the second configuration's up-converter with more jitter loses, whichever configuration comes first} -body {
    lmap order {{central library} {library central}} {
        set answer [recommended_with $order]
        list [dict get $answer cell] \
            [string match {*frl_up_c also meets them, with a larger study jitter of 130.000 ps (70 ps on the bench at 15.5 MHz).*frl_up_b also meets them, with a larger study jitter of 150.000 ps (80 ps on the bench at 15.5 MHz).*} [dict get $answer text]] \
            [llength [loss_rows [dict get $answer text] frl_up_c]] [llength [loss_rows [dict get $answer text] frl_up_b]]
    }
} -result {{frl_up_a 1 6 6} {frl_up_a 1 6 6}}

test compare-library-tie {with equal jitter the lower energy wins, either way} -body {
    set first [recommended_with {central library} {} {c_jitter_ps tt 50 c_jitter_ps ss 40} \
        [sweeps_with {*}[study_jitter frl_up_c 120]]]
    set second [recommended_with {library central} {} {c_jitter_ps tt 50 c_jitter_ps ss 40 c_energy tt 390} \
        [sweeps_with {*}[study_jitter frl_up_c 120] {*}[study_energy frl_up_c 390]]]
    list [dict get $first cell] \
        [string match {*frl_up_c also meets them, with a study jitter of 120.000 ps (50 ps on the bench at 15.5 MHz). Its study jitter is within 0.5 ps of frl_up_a's, so the two are tied, and the tie goes to the lower energy at tt in the sweep, frl_up_a's 400 fJ against 420 fJ.*} [dict get $first text]] \
        [dict get $second cell] \
        [string match {*frl_up_a also meets them, with a study jitter of 120.000 ps (50 ps on the bench at 15.5 MHz). Its study jitter is within 0.5 ps of frl_up_c's, so the two are tied, and the tie goes to the lower energy at tt in the sweep, frl_up_c's 390 fJ against 400 fJ.*} [dict get $second text]]
} -result {frl_up_a 1 frl_up_c 1}

test compare-library-missing-file {a second values file that is not there fails} -body {
    frlevel::compare::figures [list [file join $compare_dir central.toml] [file join $compare_dir library.toml] \
        [file join $compare_dir kit.toml]] [list [file join $compare_dir central.csv] \
        [file join $compare_dir library_absent.csv] [file join $compare_dir kit.csv]]
} -returnCodes error -match glob -result {*library_absent.csv: cannot be read}

# the study's rule

test compare-study-lower-wins {a lower study jitter wins although its bench jitter is higher, either way round and whichever configuration comes first} -body {
    set sweeps [sweeps_with {*}[study_jitter frl_up_c 110]]
    set second_lower [lmap order {{central library} {library central}} {
        dict get [recommended_with $order {} {} $sweeps] cell
    }]
    set first_lower [lmap order {{central library} {library central}} {
        dict get [recommended_with $order {a_jitter_ps tt 75 a_jitter_ps ss 60}] cell
    }]
    list $second_lower $first_lower
} -result {{frl_up_c frl_up_c} {frl_up_a frl_up_a}}

test compare-study-tie {study jitters 0.4 ps apart tie and the lower energy wins, either way round and whichever configuration comes first} -body {
    set higher [sweeps_with {*}[study_jitter frl_up_c 120.4] {*}[study_energy frl_up_c 390]]
    set lower [sweeps_with {*}[study_jitter frl_up_c 119.6] {*}[study_energy frl_up_c 410]]
    lmap order {{central library} {library central}} {
        set first [recommended_with $order {} {} $higher]
        set second [recommended_with $order {} {} $lower]
        list [dict get $first cell] \
            [string match {*frl_up_a also meets them, with a study jitter of 120.000 ps (50 ps on the bench at 15.5 MHz). Its study jitter is within 0.5 ps of frl_up_c's, so the two are tied, and the tie goes to the lower energy at tt in the sweep, frl_up_c's 390 fJ against 400 fJ.*} [dict get $first text]] \
            [dict get $second cell] \
            [string match {*frl_up_c also meets them, with a study jitter of 119.600 ps (70 ps on the bench at 15.5 MHz). Its study jitter is within 0.5 ps of frl_up_a's, so the two are tied, and the tie goes to the lower energy at tt in the sweep, frl_up_a's 400 fJ against 410 fJ.*} [dict get $second text]]
    }
} -result {{frl_up_c 1 frl_up_a 1} {frl_up_c 1 frl_up_a 1}}

test compare-study-no-tie {study jitters 0.6 ps apart do not tie, so the lower jitter wins against a lower energy, either way round and whichever configuration comes first} -body {
    set higher [sweeps_with {*}[study_jitter frl_up_c 120.6] {*}[study_energy frl_up_c 390]]
    set lower [sweeps_with {*}[study_jitter frl_up_c 119.4] {*}[study_energy frl_up_c 410]]
    lmap order {{central library} {library central}} {
        set first [recommended_with $order {} {} $higher]
        set second [recommended_with $order {} {} $lower]
        list [dict get $first cell] \
            [string match {*frl_up_c also meets them, with a larger study jitter of 120.600 ps (70 ps on the bench at 15.5 MHz).*} [dict get $first text]] \
            [dict get $second cell] \
            [string match {*frl_up_a also meets them, with a larger study jitter of 120.000 ps (50 ps on the bench at 15.5 MHz).*} [dict get $second text]] \
            [string match "*so the two are tied*" [dict get $first text]$[dict get $second text]]
    }
} -result {{frl_up_a 1 frl_up_c 1 0} {frl_up_a 1 frl_up_c 1 0}}

test compare-study-tie-chain {a cell within the bound of the winner but more than the bound above the least jitter ranks below both, whatever its energy} -body {
    set sweeps [sweeps_with {*}[study_jitter frl_up_a 120.4] {*}[study_jitter frl_up_b 120] \
        {*}[study_jitter frl_up_c 120.8] {*}[study_energy frl_up_c 350]]
    set text [dict get [recommended_with {central library} {} {} $sweeps] text]
    list [ranked $text] \
        [string match {*frl_up_b also meets them, with a study jitter of 120.000 ps (80 ps on the bench at 15.5 MHz). Its study jitter is within 0.5 ps of frl_up_a's, so the two are tied, and the tie goes to the lower energy at tt in the sweep, frl_up_a's 400 fJ against 450 fJ.*} $text] \
        [string match {*frl_up_c also meets them, with a study jitter of 120.800 ps (70 ps on the bench at 15.5 MHz). Its study jitter is within 0.5 ps of frl_up_a's but more than 0.5 ps above the least, 120.000 ps of frl_up_b, so its lower energy at tt in the sweep, 350 fJ, does not decide.*} $text]
} -result {{frl_up_a frl_up_b frl_up_c} 1 1}

test compare-study-table {the ranking gives each up-converter's selected set, study jitter and where it lies, beside the bench's jitter} -body {
    set text [dict get [recommended_with {central library}] text]
    list [rows_of $text 1] [rows_of $text 2] [rows_of $text 3] \
        [string match {*frl_up_a is recommended for the pad-ring slices. It meets every binding target of the chosen topology, with a study jitter of 120.000 ps (set base-02, ss, 615.5 MHz),*} $text] \
        [string match {*over tt and ss and over the ripple at 15.5, 165.5 and 615.5 MHz. Jitters within 0.5 ps are tied,*} $text]
} -result {{{frl_up_a 0 0 base-02 120.000 {ss, 615.5 MHz} {50 / 40} 400}} {{frl_up_c 0 0 keeper-04 130.000 {ss, 15.5 MHz} {70 / 55} 420}} {{frl_up_b 0 0 base-01 150.000 {tt, 165.5 MHz} {80 / 60} 450}} 1 1}

test compare-rank-own {a cell that misses one of its own binding rows ranks below those that miss two targets of the chosen topology or none, either way round} -body {
    set own_a [recommended_with {central library} {a_powerseq_vddl_off tt 1.01 b_mismatch_tt tt 5.01 b_mismatch_ss {ss temp=-20} 5.01}]
    set tops {top_mismatch_tt tt 5.01 top_mismatch_ss {ss temp=-20} 5.01}
    set own_b [recommended_with {central library} \
        [list b_powerseq_vddl_off tt 1.01 a_mismatch_tt tt 5.01 a_mismatch_ss {ss temp=-20} 5.01 {*}$tops] $tops]
    list [ranked [dict get $own_a text]] [rows_of [dict get $own_a text] 3] [ranked [dict get $own_b text]] [rows_of [dict get $own_b text] 3]
} -result {{frl_up_c frl_up_b frl_up_a} {{frl_up_a 1 1 base-02 120.000 {ss, 615.5 MHz} {50 / 40} 400}} {frl_up_c frl_up_a frl_up_b} {{frl_up_b 1 1 base-01 150.000 {tt, 165.5 MHz} {80 / 60} 450}}}

test compare-study-no-table {an up-converter without a sweep table fails, naming the file} -body {
    set sweeps [sweeps_with]
    file delete [file join $sweeps frl_up_b.csv]
    recommended_from $sweeps
} -returnCodes error -match glob -result {*/frl_up_b.csv: is missing, so frl_up_b cannot be ranked by the study's jitter}

test compare-study-no-selection {an up-converter without a selection fails, naming the file} -body {
    set sweeps [sweeps_with]
    file delete [file join $sweeps frl_up_c.selection.txt]
    recommended_with {central library} {} {} $sweeps
} -returnCodes error -match glob -result {*/frl_up_c.selection.txt: is missing, so frl_up_c cannot be ranked by the study's jitter}

test compare-study-unknown-set {a selection naming a set that the table lacks fails} -body {
    set sweeps [sweeps_with]
    rewrite [file join $sweeps frl_up_a.selection.txt] "selected: base-02," "selected: base-09,"
    recommended_from $sweeps
} -returnCodes error -match glob -result {*/frl_up_a.csv: has 0 rows of set base-09, which frl_up_a.selection.txt selects, not one}

test compare-study-selected-none {a selection that names no set fails, and so does one without a selected line or with two} -body {
    set none [sweeps_with]
    rewrite [file join $none frl_up_a.selection.txt] "selected: base-02, if signoff drc passes on it" "selected: none"
    set without [sweeps_with]
    rewrite [file join $without frl_up_b.selection.txt] "selected: base-01, if signoff drc passes on it\n" ""
    set twice [sweeps_with]
    rewrite [file join $twice frl_up_b.selection.txt] "selected: base-01," "selected: base-02,\nselected: base-01,"
    lmap sweeps [list $none $without $twice] {
        list [catch {recommended_from $sweeps} answer] [lindex [split $answer /] end]
    }
} -result {{1 {frl_up_a.selection.txt: names no selected set: 'selected: none'}} {1 {frl_up_b.selection.txt: has 0 lines 'selected: SET', not one}} {1 {frl_up_b.selection.txt: has 2 lines 'selected: SET', not one}}}

test compare-study-failed-set {a selected set that did not run fails} -body {
    set sweeps [sweeps_with]
    rewrite [file join $sweeps frl_up_a.selection.txt] "selected: base-02," "selected: base-03,"
    recommended_from $sweeps
} -returnCodes error -match glob -result {*/frl_up_a.csv: set base-03, which frl_up_a.selection.txt selects, did not run (status failed)}

test compare-study-delay {a selected set whose tpLH or tpHL at tt lies 0.6 ps from the bench's fails, either way, and one 0.4 ps away passes} -body {
    lmap {column value} {tt_tplh_ps 500.6 tt_tplh_ps 499.4 tt_tphl_ps 490.6 tt_tplh_ps 500.4 tt_tplh_ps 499.6 tt_tphl_ps 489.6} {
        set failed [catch {recommended_from [sweeps_with frl_up_a base-02 $column $value]} answer]
        expr {$failed ? [lindex [split $answer /] end] : [dict get $answer cell]}
    }
} -result [list \
    "frl_up_a.csv: set base-02 has tt_tplh_ps 500.6 and the bench frl_up_a.tplh_ps 500 at tt, more than 0.5 ps apart, so the sweep did not bench the committed cell" \
    "frl_up_a.csv: set base-02 has tt_tplh_ps 499.4 and the bench frl_up_a.tplh_ps 500 at tt, more than 0.5 ps apart, so the sweep did not bench the committed cell" \
    "frl_up_a.csv: set base-02 has tt_tphl_ps 490.6 and the bench frl_up_a.tphl_ps 490 at tt, more than 0.5 ps apart, so the sweep did not bench the committed cell" \
    frl_up_a frl_up_a frl_up_a]

test compare-study-garbled {a selected set with a figure that is no number fails, naming the table} -body {
    recommended_from [sweeps_with frl_up_a base-02 ss_jitter_n6_rise_ps 5O]
} -returnCodes error -match glob -result {*/frl_up_a.csv: set base-02: ss_jitter_n6_rise_ps is '5O', not a number}

# the selected sets side by side

test compare-sets-table {the selected sets follow the ranking, each at tt and ss, with the kit's level-up from the first cell's table last} -body {
    set text [dict get [recommended_with {central library}] text]
    set cells {}
    foreach line [split $text \n] {
        if {[regexp {^\| (\w+) \| ([^|]+) \| (tt|ss) \|} $line -> cell set corner]} {
            lappend cells [list $cell [string trim $set] $corner]
        }
    }
    list $cells [set_rows $text frl_up_a] \
        [string match {*| cell | set | corner | tpLH / tpHL (ps) | mismatch (%) | jitter at 15.5 / 165.5 / 615.5 MHz (ps) | static VDDL / VDDH (nA) | energy (fJ) | area (um2) |*} $text]
} -result [list \
    {{frl_up_a base-02 tt} {frl_up_a base-02 ss} {frl_up_c keeper-04 tt} {frl_up_c keeper-04 ss} {frl_up_b base-01 tt} {frl_up_b base-01 ss} {sg13g2_LevelUp {kit, from frl_up_a.csv} tt} {sg13g2_LevelUp {kit, from frl_up_a.csv} ss}} \
    {{base-02 tt {500 / 490} 2 {40 / 45 / 60} {0.1 / 0.001} 400 190} {base-02 ss {1000 / 980} 1.8 {30 / 55 / 120} {1.1 / 0.07} 350 190}} 1]

test compare-sets-worse {the jitter at each frequency is the worse edge plus its history spread, and the mismatch at ss the worse temperature, either way round} -body {
    set rise [sweeps_with frl_up_a base-02 tt_history_lh_ps 3 frl_up_a base-02 tt_history_hl_ps 1 \
        frl_up_a base-02 ss_mismatch_history_pct 2.2 frl_up_a base-02 ss_jitter_n6_fall_ps 70]
    set fall [sweeps_with frl_up_a base-02 tt_history_lh_ps 1 frl_up_a base-02 tt_history_hl_ps 50 \
        frl_up_a base-02 ssm20_mismatch_history_pct 2.6]
    lmap sweeps [list $rise $fall] {
        set_rows [dict get [recommended_from $sweeps] text] frl_up_a
    }
} -result [list \
    {{base-02 tt {500 / 490} 2 {43 / 48 / 63} {0.1 / 0.001} 400 190} {base-02 ss {1000 / 980} 2.2 {30 / 70 / 120} {1.1 / 0.07} 350 190}} \
    {{base-02 tt {500 / 490} 2 {55 / 62 / 90} {0.1 / 0.001} 400 190} {base-02 ss {1000 / 980} 2.6 {30 / 55 / 120} {1.1 / 0.07} 350 190}}]

test compare-sets-kit {the kit's level-up takes its worse edge too: at ss and 615.5 MHz its falling edge} -body {
    set_rows [dict get [recommended_with {central library}] text] sg13g2_LevelUp
} -result {{{kit, from frl_up_a.csv} tt {608 / 690} 12.7 {50 / 50 / 50} {0.16 / 0.0007} 471 95} {{kit, from frl_up_a.csv} ss {1470 / 1390} 18.3 {50 / 50 / 230} {1.76 / 0.09} 437 95}}

test compare-sets-no-kit {a first cell's table without the kit's level-up, or with it twice, fails} -body {
    set without [sweeps_with]
    set file [file join $without frl_up_a.csv]
    frlevel::write_file $file [join [lmap line [split [frlevel::read_file $file] \n] {expr {[string match kit,* $line] ? [continue] : $line}}] \n]
    set twice [sweeps_with]
    set file [file join $twice frl_up_a.csv]
    set kit [lsearch -inline [split [frlevel::read_file $file] \n] kit,*]
    frlevel::write_file $file "[string trimright [frlevel::read_file $file] \n]\n$kit\n"
    lmap sweeps [list $without $twice] {
        list [catch {recommended_from $sweeps} answer] [lindex [split $answer /] end]
    }
} -result {{1 {frl_up_a.csv: has 0 benched rows of the kit's level-up, not one}} {1 {frl_up_a.csv: has 2 benched rows of the kit's level-up, not one}}}

test compare-sets-garbled {a selected set with a static current that is no number, or without the area column, fails, naming its table} -body {
    set garbled [sweeps_with frl_up_b base-01 ss_static_vddh_na 0.O7]
    set without [sweeps_with]
    set file [file join $without frl_up_c.csv]
    frlevel::write_file $file [string map {,tt_converter_area_um2 ,tt_area_um2} [frlevel::read_file $file]]
    lmap sweeps [list $garbled $without] {
        list [catch {recommended_with {central library} {} {} $sweeps} answer] [lindex [split $answer /] end]
    }
} -result {{1 {frl_up_b.csv: set base-01: ss_static_vddh_na is '0.O7', not a number}} {1 {frl_up_c.csv: set keeper-04: the table has no column tt_converter_area_um2}}}

# what a losing up-converter loses by

test compare-loses-by {a losing up-converter is set beside the recommended one, better on some figures and worse on others} -body {
    set text [dict get [recommended b_energy tt 380] text]
    set swapped [dict get [recommended_from [sweeps_with {*}[study_jitter frl_up_b 110]] \
        b_energy tt 380 b_jitter_ps tt 30 b_jitter_ps ss 25] text]
    list [string match "*\n| cell | figure | cell's value | frl_up_a's value | difference | worse |\n*" $text] \
        [loss_rows $text frl_up_b] [loss_rows $swapped frl_up_a]
} -result [list 1 \
    [list {{study jitter (ps)} 150.000 120.000 +30 frl_up_b} \
        {{jitter at tt (ps)} 80 50 +30 frl_up_b} {{jitter at ss (ps)} 60 40 +20 frl_up_b} \
        {{worst mismatch (%)} {3 (tt, VDDL low)} {2.5 (tt, VDDL low)} +0.5 frl_up_b} \
        {{energy at tt (fJ)} 380 400 -20 frl_up_a} {{area (um2)} 200 190 +10 frl_up_b}] \
    [list {{study jitter (ps)} 120.000 110.000 +10 frl_up_a} \
        {{jitter at tt (ps)} 50 30 +20 frl_up_a} {{jitter at ss (ps)} 40 25 +15 frl_up_a} \
        {{worst mismatch (%)} {2.5 (tt, VDDL low)} {3 (tt, VDDL low)} -0.5 frl_up_b} \
        {{energy at tt (fJ)} 400 380 +20 frl_up_a} {{area (um2)} 190 200 -10 frl_up_b}]]

test compare-loses-by-missing {a losing up-converter without a figure of the table leaves it missing and is noted} -body {
    lassign [compared b_area tt ""] setup figures
    set frlevel::compare::missing {}
    set text [dict get [frlevel::compare::recommend $setup $figures $compare_sweeps] text]
    list [lindex [rows_of $text frl_up_b {area (um2)}] 0] [lsort -unique $frlevel::compare::missing]
} -result {{missing 190 missing missing} {{frl_up_b.converter_area_um2 at tt}}}

test compare-worst-mismatch {the worst mismatch is the largest of the four conditions, wherever it lies} -body {
    lmap edits {
        {}
        {a_mismatch_ss {ss temp=-20} 2.6 top_mismatch_ss {ss temp=-20} 2.6}
        {a_mismatch_ss {ss temp=125} 2.7 top_mismatch_ss {ss temp=125} 2.7}
        {a_mismatch_tt tt 2.9 top_mismatch_tt tt 2.9}
        {a_mismatch_tt tt 2.5 top_mismatch_tt tt 2.5}
    } {
        lassign [compared {*}$edits] setup figures
        frlevel::compare::worst_mismatch $figures frl_up_a
    }
} -result {{2.5 {tt, VDDL low}} {2.6 {ss at -20 C}} {2.7 ss} {2.9 tt} {2.5 tt}}

test compare-crossing {the load from which the stronger drive is faster: inside a segment, at every load, never, and after a second crossing} -body {
    set file [file join $::compare_dir crossing.lib]
    set rows {}
    foreach cell {frl_case_top_x4 frl_case_top_x2} {
        dict for {kind entry} [frlevel::compare::crossing $file frl_case_top $cell] {
            set from [dict get $entry from]
            lappend rows [list $cell $kind [expr {$from eq "" ? "none" : [format %.4f $from]}] [dict get $entry high]]
        }
    }
    set rows
} -result {{frl_case_top_x4 cell_rise 0.016 0.1} {frl_case_top_x4 cell_fall 0.002 0.1} {frl_case_top_x2 cell_rise none 0.1} {frl_case_top_x2 cell_fall 0.045 0.1}}

test compare-crossing-text {each edge in a sentence, with the library, its corner and the slew} -body {
    frlevel::compare::crossing_text [file join $::compare_dir crossing.lib] frl_case_top frl_case_top_x4 tt
} -match glob -result {*crossing.lib (tt, 100 ps input slew, loads from 2 to 100 fF, the range of both grids), frl_case_top_x4 is faster than frl_case_top on Y rising from 16.0 fF and on Y falling at every load from 2 fF.}

test compare-crossing-text-never {an edge that is never faster is named with the end of the range} -body {
    frlevel::compare::crossing_text [file join $::compare_dir crossing.lib] frl_case_top frl_case_top_x2 ss
} -match glob -result {*crossing.lib (ss, 100 ps input slew, loads from 2 to 100 fF, the range of both grids), frl_case_top_x2 is faster than frl_case_top on Y rising at no load up to 100 fF and on Y falling from 45.0 fF.}

test compare-crossing-bad {a garbled table, a cell that the library lacks and a missing library fail} -body {
    set file [file join $::compare_dir crossing.lib]
    lmap arguments [list [list $file frl_case_top frl_case_top_x3] [list $file frl_case_top frl_case_none] \
            [list [file join [scratch] none.lib] frl_case_top frl_case_top_x4]] {
        expr {[catch {frlevel::compare::crossing {*}$arguments} message] ? [regsub {^.*/} $message {}] : "passed"}
    }
} -match glob -result {{crossing.lib: *0.2x*} {crossing.lib: library frl_case_crossing has no cell (frl_case_none)} {none.lib: *}}

test compare-drive-kind {a cell named after the chosen topology with _x and a number is a stronger drive, with the load of each bench that gives one} -body {
    set setup [frlevel::compare::setup [list [file join $::compare_dir drive.toml]]]
    list [dict get $setup kinds] [dict get $setup loaded]
} -result {{frl_up_a up frl_up_a_x4 drive} {frl_up_a_x4_120 {cell frl_up_a_x4 load 120}}}

test compare-drive-table {the stronger drive at each load beside the chosen topology at the bench's load, with the ratios of delay and energy} -body {
    set configs [list [file join $::compare_dir drive.toml]]
    set setup [frlevel::compare::setup $configs]
    set figures [frlevel::compare::figures $configs [list [file join $::compare_dir drive.csv]]]
    set frlevel::compare::missing {}
    set text [frlevel::compare::drives $setup $figures {}]
    list [regexp -all -line -inline {^\| (tpLH|tpHL|energy|area).*$} $text] $frlevel::compare::missing
} -result {{{| tpLH (ps) | tt | 500 | 300 | 520 | 1.040 |} tpLH {| tpLH (ps) | ss | 1000 | 600 | 1100 | 1.100 |} tpLH {| tpHL (ps) | tt | 510 | 310 | 505 | 0.990 |} tpHL {| tpHL (ps) | ss | 990 | 590 | 1000 | 1.010 |} tpHL {| energy (fJ) | tt | 400 | 900 | 1600 | 4.000 |} energy {| energy (fJ) | ss | 350 | 800 | 1400 | 4.000 |} energy {| area (um2) | tt | 194.2 | 277.5 |  |  |} area} {}}

test compare-drive-missing {a figure that the heavier bench lacks shows as missing and is noted} -body {
    set configs [list [file join $::compare_dir drive.toml]]
    set setup [frlevel::compare::setup $configs]
    set figures [frlevel::compare::figures $configs [list [edited drive.csv x4_120_tplh_ps_ss ss ""]]]
    set frlevel::compare::missing {}
    set text [frlevel::compare::drives $setup $figures {}]
    list [regexp -line -inline {^\| tpLH \(ps\) \| ss .*$} $text] $frlevel::compare::missing
} -result {{{| tpLH (ps) | ss | 1000 | 600 | missing |  |}} {{frl_up_a_x4_120.tplh_ps at ss}}}

test compare-drive-bad-load {a bench whose -load is no number fails} -body {
    frlevel::compare::setup [list [file join $::compare_dir drive_bad_load.toml]]
} -returnCodes error -match glob -result {*drive_bad_load.toml: bench frl_up_a_x4_120: -load 'heavy' is no load in fF}

test compare-strip {the strip's drc and lvs items with each check's time, a bar in a text kept out of the table} -body {
    split [frlevel::compare::strip_text $compare_report {}] \n
} -match glob -result {{The strip's drc and lvs, from *report.json:} {} {| check | item | status | text | check's time (s) |} |---|---|---|---|---| {| drc | frl_strip | pass | no violation | 95.0 |} {| lvs | frl_strip | fail | Xout/Xnclamp/XDGATE is dantenna area=0.3072 in the schematic / area=0.6084 in the layout | 32.5 |}}

test compare-strip-bad {a missing or garbled report, one without lvs and one with the strip twice fail} -body {
    set garbled [file join [scratch] garbled.json]
    frlevel::write_file $garbled "\{\"checks\": \[\n"
    set no_lvs [file join [scratch] no_lvs.json]
    frlevel::write_file $no_lvs [string map {"\"lvs\"" "\"pex\""} [frlevel::read_file $compare_report]]
    set twice [file join [scratch] twice.json]
    frlevel::write_file $twice [string map {frl_abut frl_strip} [frlevel::read_file $compare_report]]
    lmap file [list [file join [scratch] none.json] $garbled $no_lvs $twice] {
        catch {frlevel::compare::strip_text $file {}} message
        regsub {^.*/([^/]+\.json: )} $message {\1}
    }
} -result {{none.json: cannot be read: run signoff run signoff/cells.toml --only drc,lvs} {garbled.json: is no signoff report} {no_lvs.json: has no lvs check} {twice.json: has 2 drc items of frl_strip, not one}}

test compare-top-file {the file named as setting top is the one whose own vars set it} -body {
    list [frlevel::compare::top_file [file join $::cases config including.toml]] \
        [frlevel::compare::top_file [file join $::cases values config.toml]] \
        [frlevel::compare::top_file [file join $compare_dir library.toml]]
} -result {tests/cases/config/top.toml tests/cases/values/config.toml tests/cases/compare/top.toml}

test compare-top-file-missing {an included file that is not there fails} -body {
    frlevel::compare::top_file [file join $::cases config missing.toml]
} -returnCodes error -match glob -result {*missing.toml: cannot be read as TOML: *absent.toml cannot be read*}

# against the kit

test compare-versus {each converter against the kit's, the worse named either way} -body {
    lassign [compared] setup figures
    set text [dict get [frlevel::compare::versus $setup $figures] text]
    lassign [compared dn_energy tt 70] setup figures
    set swapped [dict get [frlevel::compare::versus $setup $figures] text]
    list [string match {*| frl_dn | sg13g2_LevelDown | mismatch_pct | tt | 3.593 | 3.279 | frl_dn | stretch |*} $text] \
        [string match {*| frl_dn | sg13g2_LevelDown | energy_fj | tt | 48 | 60 | sg13g2_LevelDown | stretch |*} $text] \
        [string match {*| frl_dn | sg13g2_LevelDown | energy_fj | tt | 70 | 60 | frl_dn | stretch |*} $swapped] \
        [string match {*| frl_up_a | sg13g2_LevelUp | mismatch_pct | ss | 1.5 | 3 | sg13g2_LevelUp | binding |*} $text]
} -result {1 1 1 1}

# the command

test compare-command {the document is written from the values, the same text each time} -body {
    set pdk [kit_copy]
    set out [file join [scratch] comparison.md]
    set arguments [list compare -values [join [list [file join $compare_dir central.csv] [file join $compare_dir kit.csv]] ,] \
        -configs [join $compare_configs ,] -out $out -sweeps $compare_sweeps -report $compare_report]
    with_pdk_root $pdk {
        lassign [run_frlevel $::root {*}$arguments] code output
        set first [expr {[file exists $out] ? [frlevel::read_file $out] : ""}]
        lassign [run_frlevel $::root {*}$arguments] again
    }
    list $code $again $output [lindex [split $first \n] 0] \
        [expr {[file exists $out] && $first eq [frlevel::read_file $out]}] \
        [regexp {\| frl_up_a \| tt, VDDL low \| 600 \| 615 \| -15 \| 2.5 \| not run \| not run \| not run \| not run \| not run \| 190 \| extracted layout \|} $first] \
        [regexp {case_pad \| sg13g2_io \| holds case_updcvs \| yes \| yes \| yes \| yes \| 2 of 2 \| yes \| yes \|} $first]
} -match glob -result [list 0 0 "*comparison.md: 5 cells, 8 values over a bound, recommended frl_up_a" "# Converter comparison" 1 1 1]

test compare-missing-figure {a missing figure shows as missing and fails, and nothing is written} -body {
    set pdk [kit_copy]
    set out [file join [scratch] comparison.md]
    set values [values_with b_tplh tt ""]
    with_pdk_root $pdk {
        lassign [run_frlevel $::root compare -values $values,[file join $compare_dir kit.csv] \
            -configs [join $compare_configs ,] -sweeps $compare_sweeps -report $compare_report -out $out] code output
    }
    list $code [string match {*| frl_up_b | tt | missing | 690 | missing |*} $output] \
        [string match "*not written: the comparison needs frl_up_b.tplh_ps at tt\n*" $output] [file exists $out]
} -result {1 1 1 0}

test compare-library-not-given {with the second configuration read and its values left out, the comparison fails and nothing is written} -body {
    set pdk [kit_copy]
    set out [file join [scratch] comparison.md]
    set configs [lmap name {central library kit} {file join $compare_dir $name.toml}]
    with_pdk_root $pdk {
        lassign [run_frlevel $::root compare -values [file join $compare_dir central.csv],[file join $compare_dir kit.csv] \
            -configs [join $configs ,] -out $out -sweeps $compare_sweeps -report $compare_report] code output
    }
    list $code [string match "*not written: the comparison needs *frl_up_c.tplh_ps at tt*" $output] [file exists $out]
} -result {1 1 0}

# a workspace whose signoff folder holds the case configurations under the project's
# names, with the values of the kit's run, those of the cells' run only when asked for, and
# the case sweeps in results/sweep
proc default_workspace {cells} {
    set folder [workspace]
    file mkdir [file join $folder results]
    file copy $::compare_sweeps [file join $folder results sweep]
    file mkdir [file join $folder signoff]
    file copy [file join $::root signoff frlevel.limits.toml] [file join $folder signoff]
    foreach name {cells kit} {
        file copy [file join $::compare_dir $name.toml] [file join $folder signoff]
    }
    foreach name [expr {$cells ? {cells kit} : {kit}}] {
        set target [file join $folder build sim $name spec values.csv]
        file mkdir [file dirname $target]
        file copy [file join $::compare_dir $name.csv] $target
    }
    file mkdir [file join $folder build signoff cells]
    file copy $::compare_report [file join $folder build signoff cells report.json]
    return [committed $folder]
}

test compare-defaults {by default the configurations of the cells and of the kit and their values are read, and the file that sets top is named} -body {
    set pdk [kit_copy]
    with_pdk_root $pdk {
        set folder [default_workspace 0]
        lassign [run_frlevel $folder compare] code output
        set written [file exists [file join $folder results comparison.md]]
        set folder [default_workspace 1]
        lassign [run_frlevel $folder compare] again summary
    }
    set text [expr {[file exists [file join $folder results comparison.md]] ? [frlevel::read_file [file join $folder results comparison.md]] : ""}]
    list $code $written [string match "*build/sim/cells/spec/values.csv: cannot be read*" $output] $again $summary \
        [string match "*from the bench figures in build/sim/cells/spec/values.csv and build/sim/kit/spec/values.csv,\
            judged by the rows of signoff/cells.toml and signoff/kit.toml.*" $text] \
        [string match "*frl_up_a is the top of signoff/cells.toml.*" $text] \
        [string match "*chose from the cell's sweep in results/sweep.*" $text]
} -match glob -result {1 0 1 0 {*comparison.md: 6 cells, 8 values over a bound, recommended frl_up_a} 1 1 1}

test compare-sweeps-option {-sweeps without a folder fails, and a folder without the tables fails naming the first one missing, with nothing written} -body {
    set pdk [kit_copy]
    set out [file join [scratch] comparison.md]
    set arguments [list compare -values [join [list [file join $compare_dir central.csv] [file join $compare_dir kit.csv]] ,] \
        -configs [join $compare_configs ,] -out $out -report $compare_report]
    with_pdk_root $pdk {
        lassign [run_frlevel $::root {*}$arguments -sweeps] bare bare_output
        lassign [run_frlevel $::root {*}$arguments -sweeps [scratch]] empty empty_output
    }
    list $bare [string match "*-sweeps: takes a value*" $bare_output] $empty \
        [string match "*/frl_up_a.csv: is missing, so frl_up_a cannot be ranked by the study's jitter*" $empty_output] \
        [file exists $out]
} -result {1 1 1 1 0}

test compare-garbled {a values file with a value that is no number fails} -body {
    set values [values_with a_tplh tt 5O0]
    frlevel::compare::figures $compare_configs [list $values [file join $compare_dir kit.csv]]
} -returnCodes error -match glob -result {*'5O0' is not a number}

test compare-missing-file {a values file that is not there fails} -body {
    frlevel::compare::figures $compare_configs [list [file join $compare_dir missing.csv] [file join $compare_dir kit.csv]]
} -returnCodes error -match glob -result {*missing.csv: cannot be read}

test compare-same-condition {a condition at its corner's temperature is the corner itself} -body {
    lassign [compared] setup figures
    list [frlevel::values::get $figures frl_up_a mismatch_pct ss] [frlevel::values::get $figures frl_up_a mismatch_pct {ss temp=-20}] \
        [frlevel::values::get $figures frl_up_a mismatch_pct {ss temp=125}]
} -result {1.105 1.5 {}}

# the kit search

test compare-search-up {a DCVS up-shifter is found by its structure} -body {
    set cell [cell_of [frlevel::compare::search $compare_kit] case_updcvs]
    list [dict get $cell kinds] [dict get $cell named] [dict get $cell holds]
} -result {up 0 {}}

test compare-search-latch {a latch is no level shifter, so the standard cells have none} -body {
    set search [frlevel::compare::search $compare_kit]
    list [dict get [lindex [dict get $search libraries] 0] library] [dict get [lindex [dict get $search libraries] 0] cells] \
        [cell_of $search case_latch]
} -result {sg13g2_stdcell {} {}}

test compare-search-down {a thick-oxide input stage on the thin-oxide supply is a down-shifter, a clamp inverter is not} -body {
    set search [frlevel::compare::search $compare_kit]
    list [dict get [cell_of $search case_down] kinds] [cell_of $search case_clamp]
} -result {down {}}

test compare-search-holds {a cell that holds a level shifter is listed as holding it} -body {
    set cell [cell_of [frlevel::compare::search $compare_kit] case_pad]
    list [dict get $cell kinds] [dict get $cell holds]
} -result {{} case_updcvs}

test compare-search-name {a cell named as a level shifter is found by name} -body {
    set cell [cell_of [frlevel::compare::search $compare_kit] case_LevelBuffer]
    list [dict get $cell named] [dict get $cell kinds]
} -result {1 {}}

test compare-search-undefined {an instance of a subcircuit that no netlist defines fails} -body {
    set pdk [kit_copy]
    rewrite [io_spice $pdk] "Xdrive iovss gate" "Xbuffer gate buffered case_missing\nXdrive iovss gate"
    frlevel::compare::search [file join $pdk ihp-sg13g2]
} -returnCodes error -match glob -result {*case_pad line * Xbuffer is an instance of 'case_missing', which is neither a subcircuit of the library nor a kit device}

test compare-search-garbled {a device line with too few nets fails} -body {
    set pdk [kit_copy]
    rewrite [io_spice $pdk] "Xn_hv vss padres padres_n vss sg13_hv_nmos" "Xn_hv vss padres padres_n sg13_hv_nmos"
    frlevel::compare::search [file join $pdk ihp-sg13g2]
} -returnCodes error -match glob -result {*case_down line *: sg13_hv_nmos takes 4 nets, not 3*}

test compare-search-no-kit {a kit folder that is not there fails} -body {
    frlevel::compare::search [file join $compare_dir pdk nokit]
} -returnCodes error -match glob -result {*nokit/libs.ref/sg13g2_stdcell: library folder is missing}

test compare-search-no-library {a missing library folder fails} -body {
    set pdk [kit_copy]
    file delete -force [file join $pdk ihp-sg13g2 libs.ref sg13g2_io]
    frlevel::compare::search [file join $pdk ihp-sg13g2]
} -returnCodes error -match glob -result {*sg13g2_io: library folder is missing}

test compare-search-no-netlist {a library without a netlist fails} -body {
    set pdk [kit_copy]
    file delete [io_spice $pdk]
    frlevel::compare::search [file join $pdk ihp-sg13g2]
} -returnCodes error -match glob -result {*sg13g2_io/spice: holds no .spi or .spice netlist}

test compare-views {each view that names a cell found} -body {
    set kit [file join [kit_copy] ihp-sg13g2]
    set search [frlevel::compare::views [frlevel::compare::search $kit]]
    lmap name {case_updcvs case_down case_pad case_LevelBuffer} {
        dict values [dict get [cell_of $search $name] views]
    }
} -result {{yes yes yes no {0 of 2} no yes} {yes yes yes no {1 of 2} no yes} {yes yes yes yes {2 of 2} yes yes} {yes no no no {0 of 2} no no}}

test compare-views-missing {a view folder without its files fails} -body {
    set kit [file join [kit_copy] ihp-sg13g2]
    file delete -force [file join $kit libs.ref sg13g2_io lef]
    frlevel::compare::views [frlevel::compare::search $kit]
} -returnCodes error -match glob -result {*sg13g2_io/lef: holds no .lef file, so the lef view cannot be checked}

cleanupTests

test compare-kinds-isolation {the project's configuration: the isolation cell, whose settings name an enable, is
    compared with the kit's level-up but kept out of the study; the other up-converters are ranked} -body {
    set setup [frlevel::compare::setup [list [file join $::root signoff cells.toml]]]
    list [dict get $setup kinds frl_lsup_slc_iso] [dict get $setup kinds frl_lsup_dlim] [dict get $setup kinds frl_lsdn] \
        [frlevel::compare::reference $setup frl_lsup_slc_iso]
} -result {isolation up down sg13g2_LevelUp}
