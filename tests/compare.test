package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set compare_dir [file join $::cases compare]
set compare_configs [list [file join $compare_dir central.toml] [file join $compare_dir kit.toml]]
set compare_kit [file join $compare_dir pdk ihp-sg13g2]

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
    lassign [compared {*}$args] setup figures
    return [frlevel::compare::recommend $setup $figures]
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

proc recommended_with {order {central {}} {library {}}} {
    lassign [with_library $order $central $library] setup figures
    return [frlevel::compare::recommend $setup $figures]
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
    string match {*Every cell meets y_low_share at most 0.1, mismatch_vddl_low_pct at most 5 % and slowest_edge_ns at most 10 ns.*} [targets_text]
} -result 1

# recommendation

test compare-recommend-least {of two qualifying up-converters the lesser jitter wins} -body {
    set answer [recommended]
    list [dict get $answer cell] [string match {*frl_up_b also meets them, with a larger jitter of 80 ps.*} [dict get $answer text]] \
        [string match "*frl_up_a is the top of tests/cases/compare/top.toml.\n*" [dict get $answer text]]
} -result {frl_up_a 1 1}

test compare-recommend-other-order {with the jitters the other way the other cell wins} -body {
    set answer [recommended b_jitter_ps tt 30 b_jitter_ps ss 25]
    list [dict get $answer cell] [string match "*The top of tests/cases/compare/top.toml is frl_up_a, not frl_up_b.\n*" [dict get $answer text]]
} -result {frl_up_b 1}

test compare-recommend-mismatch {less jitter does not win when the mismatch target is missed} -body {
    set answer [recommended b_jitter_ps tt 30 b_jitter_ps ss 25 b_mismatch_tt tt 5.01]
    list [dict get $answer cell] [string match {*frl_up_b, with a jitter of 30 ps, misses mismatch_pct at tt (5.01 %, at most 5 %).*} [dict get $answer text]]
} -result {frl_up_a 1}

test compare-recommend-kit {an up-converter worse than the kit's level-up in energy does not qualify} -body {
    set answer [recommended a_energy ss 421]
    list [dict get $answer cell] [string match {*frl_up_a, with a jitter of 50 ps, misses energy_fj at ss (421 against sg13g2_LevelUp's 420).*} [dict get $answer text]]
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
    lmap order {{central library} {library central}} {
        set answer [recommended_with $order {} {c_jitter_ps tt 45 c_jitter_ps ss 35}]
        list [dict get $answer cell] \
            [string match "*frl_up_a also meets them, with a larger jitter of 50 ps.*The top of tests/cases/compare/top.toml is frl_up_a, not frl_up_c.\n*" [dict get $answer text]]
    }
} -result {{frl_up_c 1} {frl_up_c 1}}

test compare-library-loses {the second configuration's up-converter with more jitter loses, whichever configuration comes first} -body {
    lmap order {{central library} {library central}} {
        set answer [recommended_with $order]
        list [dict get $answer cell] \
            [string match {*frl_up_c also meets them, with a larger jitter of 70 ps.*frl_up_b also meets them, with a larger jitter of 80 ps.*} [dict get $answer text]] \
            [llength [rows_of [dict get $answer text] frl_up_c]] [llength [rows_of [dict get $answer text] frl_up_b]]
    }
} -result {{frl_up_a 1 5 5} {frl_up_a 1 5 5}}

test compare-library-tie {with equal jitter the lower energy wins, either way} -body {
    set first [recommended_with {central library} {} {c_jitter_ps tt 50 c_jitter_ps ss 40}]
    set second [recommended_with {library central} {} {c_jitter_ps tt 50 c_jitter_ps ss 40 c_energy tt 390}]
    list [dict get $first cell] \
        [string match {*frl_up_c also meets them, with the same jitter and a larger energy of 420 fJ at tt.*} [dict get $first text]] \
        [dict get $second cell] \
        [string match {*frl_up_a also meets them, with the same jitter and a larger energy of 400 fJ at tt.*} [dict get $second text]]
} -result {frl_up_a 1 frl_up_c 1}

test compare-library-missing-file {a second values file that is not there fails} -body {
    frlevel::compare::figures [list [file join $compare_dir central.toml] [file join $compare_dir library.toml] \
        [file join $compare_dir kit.toml]] [list [file join $compare_dir central.csv] \
        [file join $compare_dir library_absent.csv] [file join $compare_dir kit.csv]]
} -returnCodes error -match glob -result {*library_absent.csv: cannot be read}

# what a losing up-converter loses by

test compare-loses-by {a losing up-converter is set beside the recommended one, better on some figures and worse on others} -body {
    set text [dict get [recommended b_energy tt 380] text]
    set swapped [dict get [recommended b_energy tt 380 b_jitter_ps tt 30 b_jitter_ps ss 25] text]
    list [string match "*\n| cell | figure | cell's value | frl_up_a's value | difference | worse |\n*" $text] \
        [rows_of $text frl_up_b] [rows_of $swapped frl_up_a]
} -result [list 1 \
    [list {{jitter at tt (ps)} 80 50 +30 frl_up_b} {{jitter at ss (ps)} 60 40 +20 frl_up_b} \
        {{worst mismatch (%)} {3 (tt, VDDL low)} {2.5 (tt, VDDL low)} +0.5 frl_up_b} \
        {{energy at tt (fJ)} 380 400 -20 frl_up_a} {{area (um2)} 200 190 +10 frl_up_b}] \
    [list {{jitter at tt (ps)} 50 30 +20 frl_up_a} {{jitter at ss (ps)} 40 25 +15 frl_up_a} \
        {{worst mismatch (%)} {2.5 (tt, VDDL low)} {3 (tt, VDDL low)} -0.5 frl_up_b} \
        {{energy at tt (fJ)} 400 380 +20 frl_up_a} {{area (um2)} 190 200 -10 frl_up_b}]]

test compare-loses-by-missing {a losing up-converter without a figure of the table leaves it missing and is noted} -body {
    lassign [compared b_area tt ""] setup figures
    set frlevel::compare::missing {}
    set text [dict get [frlevel::compare::recommend $setup $figures] text]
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

test compare-top-file {the file named as setting top is the one whose own vars set it} -body {
    list [frlevel::compare::top_file [file join $::cases config including.toml]] \
        [frlevel::compare::top_file [file join $::cases values config.toml]] \
        [frlevel::compare::top_file [file join $compare_dir library.toml]]
} -result {tests/cases/config/top.toml tests/cases/values/config.toml tests/cases/compare/top.toml}

test compare-top-file-missing {an included file that is not there fails} -body {
    frlevel::compare::top_file [file join $::cases config missing.toml]
} -returnCodes error -match glob -result {*missing.toml: cannot tell which file sets top: *absent.toml*}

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
        -configs [join $compare_configs ,] -out $out]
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
            -configs [join $compare_configs ,] -out $out] code output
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
            -configs [join $configs ,] -out $out] code output
    }
    list $code [string match "*not written: the comparison needs *frl_up_c.tplh_ps at tt*" $output] [file exists $out]
} -result {1 1 0}

# a workspace whose signoff folder holds the case configurations under the project's
# names, with the second configuration's values only when asked for
proc default_workspace {library} {
    set folder [workspace]
    file mkdir [file join $folder signoff]
    file copy [file join $::root signoff frlevel.limits.toml] [file join $folder signoff]
    file copy [file join $::compare_dir top.toml] [file join $folder signoff]
    file copy [file join $::compare_dir kit.toml] [file join $folder signoff]
    foreach name {central library} {
        set text [frlevel::read_file [file join $::compare_dir $name.toml]]
        frlevel::write_file [file join $folder signoff $name.toml] [string map {tests/cases/compare/ signoff/} $text]
    }
    foreach name [expr {$library ? {central library kit} : {central kit}}] {
        set target [file join $folder build sim $name spec values.csv]
        file mkdir [file dirname $target]
        file copy [file join $::compare_dir $name.csv] $target
    }
    return [committed $folder]
}

test compare-defaults {by default the three configurations and their values are read, and the file that sets top is named} -body {
    set pdk [kit_copy]
    with_pdk_root $pdk {
        set folder [default_workspace 0]
        lassign [run_frlevel $folder compare] code output
        set written [file exists [file join $folder results comparison.md]]
        set folder [default_workspace 1]
        lassign [run_frlevel $folder compare] again summary
    }
    set text [expr {[file exists [file join $folder results comparison.md]] ? [frlevel::read_file [file join $folder results comparison.md]] : ""}]
    list $code $written [string match "*build/sim/library/spec/values.csv: cannot be read*" $output] $again $summary \
        [string match "*from the bench figures in build/sim/central/spec/values.csv, build/sim/library/spec/values.csv and\
            build/sim/kit/spec/values.csv, judged by the rows of signoff/central.toml, signoff/library.toml and\
            signoff/kit.toml.*" $text] \
        [string match "*frl_up_a is the top of signoff/top.toml.*" $text]
} -match glob -result {1 0 1 0 {*comparison.md: 6 cells, 8 values over a bound, recommended frl_up_a} 1 1}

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
