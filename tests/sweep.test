package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require csv
package require sha256


proc sweep_rows {file} {
    set lines [lmap line [split [frlevel::read_file $file] \n] {
        expr {$line eq "" || [string index $line 0] eq "#" ? [continue] : $line}
    }]
    set header [csv::split [lindex $lines 0]]
    return [lmap line [lrange $lines 1 end] {
        set row {}
        foreach column $header value [csv::split $line] {
            dict set row $column $value
        }
        set row
    }]
}

test sweep-grid {a grid gives every combination, joined devices taking one width, named by variant and number} -body {
    set sweep [frlevel::sweep::load frl_lsup_dcvs [file join $::cases sweep joined.tcl]]
    lmap entry [dict get $sweep sets] {list [dict get $entry name] [dict get $entry widths]}
} -result {{base-01 {MN3 2.1 MP1 0.3 MP2 0.3}} {base-02 {MN3 2.1 MP1 0.45 MP2 0.45}}}

test sweep-committed {the set with the committed widths is found} -body {
    frlevel::sweep::committed [frlevel::sweep::load frl_lsup_dcvs [file join $::cases sweep two_sets.tcl]]
} -result base-01

test sweep-no-committed {a list without the committed widths fails} -body {
    frlevel::sweep::committed [frlevel::sweep::load frl_lsup_dcvs [file join $::cases sweep no_committed.tcl]]
} -returnCodes error -match glob -result {*has no set with the committed sizes*}

test sweep-unknown-device {a grid on a device the CDL does not have fails} -body {
    frlevel::sweep::load frl_lsup_dcvs [file join $::cases sweep unknown_device.tcl]
} -returnCodes error -match glob -result {*no device MP9*}

test sweep-script-config {a set is extracted through the configuration that lists its cell} -body {
    set entry [dict create name base-01 variant base widths {}]
    lmap cell {frl_lsup_dcvs frl_lsup_idcvs} {
        regexp -line {signoff extract (\S+) } [frlevel::sweep::script $cell $entry [scratch] {tt} ""] -> config
        set config
    }
} -result {signoff/cells.toml signoff/cells.toml}

test sweep-load {every bench of a set takes the list's load on Y, and the kit's bench its own} -body {
    set sweep [frlevel::sweep::load frl_lsup_dcvs [file join $::cases sweep load.tcl]]
    set set_script [frlevel::sweep::script frl_lsup_dcvs [lindex [dict get $sweep sets] 0] [scratch] {tt ss} "" [dict get $sweep load]]
    set kit_script [frlevel::sweep::script frl_lsup_dcvs [dict create name kit variant kit widths {}] [scratch] {tt ss} "" [dict get $sweep load]]
    list [dict get $sweep load] [regexp -all -line {^step (tt|ss) .* -load 120 } $set_script] \
        [regexp -- {-load} $kit_script]
} -result {120 2 0}

test sweep-load-none {without a load the benches take their own} -body {
    set sweep [frlevel::sweep::load frl_lsup_dcvs [file join $::cases sweep two_sets.tcl]]
    list [dict get $sweep load] [regexp -- {-load} [frlevel::sweep::script frl_lsup_dcvs [lindex [dict get $sweep sets] 0] [scratch] {tt} ""]]
} -result {{} 0}

test sweep-load-bad {a load given twice, of 0, past 1000 fF or garbled fails} -body {
    lmap name {load_twice load_zero load_past load_garbled} {
        catch {frlevel::sweep::load frl_lsup_dcvs [file join $::cases sweep $name.tcl]} message
        regsub {^.*\.tcl: } $message {}
    }
} -result {{load is given twice} {load takes the load on Y in fF, above 0 and at most 1000, not '0'} {load takes the load on Y in fF, above 0 and at most 1000, not '1000.5'} {load takes the load on Y in fF, above 0 and at most 1000, not 'heavy'}}

test sweep-sized-cdl {a set's CDL changes the widths it names and nothing else} -body {
    set cdl [frlevel::path cells frl_lsup_dcvs frl_lsup_dcvs.cdl]
    set sized [frlevel::sweep::sized_cdl $cdl {MP2 0.45 MN0 1.5}]
    set original [split [frlevel::read_file $cdl] \n]
    set changed {}
    foreach old $original new [split $sized \n] {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    set changed
} -result {{MN0 A_N A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1} {MP2 H H_N VDDH VDDH sg13_hv_pmos w=0.45u l=0.5u ng=1 m=1}}

# two sets of one cell at once: each row's checksum is that of its own tree's netlist,
# which has the set's width of MP2; a set too narrow to draw fails alone
test sweep-parallel {two sets of one cell benched in parallel keep their own netlists} -body {
    set folder [scratch]
    set out [file join $folder two.csv]
    set status [frlevel::sweep frl_lsup_dcvs -file [file join $::cases sweep two_sets.tcl] -kit 0 \
        -benches tt -only states,pair_low -j 2 -dir $folder -out $out]
    set result [list $status]
    foreach row [sweep_rows $out] width {0.22 0.45} {
        set netlist [file join $folder [dict get $row set] tree build extracted frl_lsup_dcvs.spice]
        set text [frlevel::read_file $netlist]
        lappend result [dict get $row status] \
            [expr {[dict get $row checksum] eq [sha2::sha256 -hex -filename $netlist]}] \
            [regexp " w=${width}u l=0.5u" $text] [expr {[dict get $row tt_static_vddl_na] > 0}]
    }
    set rows [sweep_rows $out]
    lappend result [expr {[dict get [lindex $rows 0] checksum] ne [dict get [lindex $rows 1] checksum]}]
} -result {0 ok 1 1 1 ok 1 1 1 1}

test sweep-failed-set {a set whose build or extraction fails stays in the table with its message, and the sweep fails} -body {
    set folder [scratch]
    set out [file join $folder failing.csv]
    set status [frlevel::sweep frl_lsup_dcvs -file [file join $::cases sweep failing_set.tcl] -kit 0 \
        -benches tt -only states,pair_low -j 2 -dir $folder -out $out]
    set rows [sweep_rows $out]
    list $status [lmap row $rows {dict get $row status}] \
        [string match {*failed: ?*} [dict get [lindex $rows 1] message]]
} -result {1 {ok failed} 1}

# a set run again replaces its row; the other row is kept as it was written, unless the
# sweep file now gives its set other widths
test sweep-keep {-keep carries the rows of sets not run again, where their widths are unchanged} -body {
    set folder [scratch]
    set out [file join $folder keep.csv]
    set list [file join $::cases sweep two_sets.tcl]
    frlevel::sweep frl_lsup_dcvs -file $list -kit 0 -benches tt -only states,pair_low -j 2 -dir $folder -out $out
    set first [split [frlevel::read_file $out] \n]
    frlevel::sweep frl_lsup_dcvs -file $list -kit 0 -benches tt -only states,pair_low -sets base-02 -keep 1 \
        -dir $folder -out $out
    set second [split [frlevel::read_file $out] \n]
    set changed [file join $::cases sweep two_sets_changed.tcl]
    frlevel::sweep frl_lsup_dcvs -file $changed -kit 0 -benches tt -only states,pair_low -sets base-02 -keep 1 \
        -dir $folder -out $out
    set third [lmap row [sweep_rows $out] {dict get $row set}]
    list [expr {[lindex $first 2] eq [lindex $second 2]}] [llength [sweep_rows $out]] \
        [string match {*1 rows kept from 2 sets at *} [lindex $second 0]] $third
} -result {1 1 1 base-02}

# a table of no rows, written with or without a load on Y
proc empty_table {load} {
    set note "2 sets at 0000000 on 2 workers in 9 s[expr {$load eq "" ? "" : "; Y loaded by $load fF"}]"
    set header [list set variant status committed checksum w_MP2 {*}[frlevel::sweep::columns] message]
    set file [file join [scratch] table.csv]
    frlevel::write_file $file "# written by frlevel sweep frl_lsup_dcvs from sweep.tcl: $note; not edited by hand\n[join $header ,]\n"
    return $file
}

test sweep-keep-load {rows are kept only from a table benched with the same load on Y, either way round} -body {
    set plain [frlevel::sweep::load frl_lsup_dcvs [file join $::cases sweep two_sets.tcl]]
    set loaded [frlevel::sweep::load frl_lsup_dcvs [file join $::cases sweep load.tcl]]
    set results {}
    foreach {table sweep} [list [empty_table 120] $loaded [empty_table ""] $plain [empty_table 120] $plain \
            [empty_table ""] $loaded [empty_table 30] $loaded] {
        if {[catch {frlevel::sweep::earlier $table $sweep base-01} message]} {
            lappend results [regsub {^.*table.csv: } $message {}]
        } else {
            lappend results kept
        }
    }
    set results
} -result {kept kept {was benched with 120 fF on Y, and this sweep with the bench's own, so no row can be kept} {was benched with the bench's own load on Y, and this sweep with 120 fF, so no row can be kept} {was benched with 30 fF on Y, and this sweep with 120 fF, so no row can be kept}}

test sweep-keep-needs-sets {-keep without -sets fails} -body {
    frlevel::sweep frl_lsup_dcvs -file [file join $::cases sweep two_sets.tcl] -keep 1 -dir [scratch] \
        -out [file join [scratch] none.csv]
} -returnCodes error -match glob -result {*needs -sets*}

# the kit's level-up, run again, replaces its kept row rather than adding a second one
test sweep-keep-kit {-keep with the kit benched again leaves one kit row} -body {
    set folder [scratch]
    set out [file join $folder kit.csv]
    set list [file join $::cases sweep two_sets.tcl]
    frlevel::sweep frl_lsup_dcvs -file $list -sets base-01 -benches tt -only states,pair_low -j 2 -dir $folder -out $out
    frlevel::sweep frl_lsup_dcvs -file $list -sets base-02 -keep 1 -benches tt -only states,pair_low -j 2 \
        -dir $folder -out $out
    lmap row [sweep_rows $out] {dict get $row set}
} -result {base-01 base-02 kit}

test sweep-kit-not-boolean {-kit with a word that is no boolean fails} -body {
    frlevel::sweep frl_lsup_dcvs -file [file join $::cases sweep two_sets.tcl] -kit maybe -dir [scratch] \
        -out [file join [scratch] none.csv]
} -returnCodes error -match glob -result {*-kit: takes a boolean, not 'maybe'}

cleanupTests
