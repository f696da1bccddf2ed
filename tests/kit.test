package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc renamed {file} {
    frlevel::kit::rename [frlevel::read_file [file join $::cases kit $file]] sg13g2_LevelUp \
        [dict get $frlevel::kit::cells sg13g2_LevelUp ports] extracted
}

test kit-rename {the kit's ports become the bench's, inner nets and values stay} -body {
    lrange [split [renamed levelup.spice] \n] 1 4
} -result {{.subckt sg13g2_LevelUp A Y VDDL VDDH VSS IOVSS} {X0 VDDH lvld_n lvld VDDH sg13_hv_pmos w=0.3u l=0.45u} {X1 VSS A i_n VSS sg13_lv_nmos w=2.75u l=0.13u} {Cw0 A i_n 1.0564e-15}}

test kit-rename-reads-back {the renamed netlist reads as a cell with the bench's ports} -body {
    set file [makeFile [renamed levelup.spice] levelup.spice]
    dict get [frlevel::extracted::read $file sg13g2_LevelUp] ports
} -result {A Y VDDL VDDH VSS IOVSS}

test kit-wrong-ports {a kit cell with a port the bench has no place for fails} -body {
    renamed wrong_ports.spice
} -returnCodes error -match glob -result {*has ports vdd iovdd vss i o en*}

test kit-no-subcircuit {a netlist without the cell fails} -body {
    frlevel::kit::rename "* nothing\n" sg13g2_LevelUp [dict get $frlevel::kit::cells sg13g2_LevelUp ports] extracted
} -returnCodes error -match glob -result {*no subcircuit line*}

test kit-unknown {a cell that is no known kit converter fails} -body {
    frlevel::kit nokit_levelup
} -returnCodes error -match glob -result {*is no kit converter*}

test kit-pins {a kit converter's input is on VDDL and its output on VDDH} -body {
    frlevel::kit::pins sg13g2_LevelUp
} -result {input {name A rail VDDL} output {name Y rail VDDH}}

cleanupTests
