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

proc flattened {file {origin flattened}} {
    set path [file join $::cases kit $file]
    if {![file exists $path]} {
        set path [file join $::fixtures kit $file]
    }
    frlevel::kit::rename [frlevel::read_file $path] sg13g2_LevelDown \
        [dict get $frlevel::kit::cells sg13g2_LevelDown ports] $origin
}

test kit-flatten {instances open in place: ports as the caller's nets, inner nets and devices after the instance, sub! on VSS} -body {
    lrange [split [flattened two_level.spice] \n] 1 end-1
} -result {{.subckt sg13g2_LevelDown A Y VDDL VDDH VSS IOVSS} {Xn_lvinv Y padres VSS VSS sg13_lv_nmos l=0.13um w=2.75um} {X.Xprot.XR1 A Xprot.mid VSS rppd l=1.0um w=1.0um} {X.Xprot.XR2 Xprot.mid padres VSS rppd l=1.0um w=1.0um} {X.Xprot.Xclamp.XD1 IOVSS Xprot.Xclamp.knee dantenna l=1u w=1u} {X.Xprot.Xclamp.XD2 Xprot.Xclamp.knee Xprot.mid dantenna l=1u w=1u} {Cw0 padres VSS 1e-15} .ends}

test kit-flatten-leveldown {the kit's level-down schematic flattens to the case that the other tests read} -body {
    expr {[flattened leveldown.spi leveldown.spi] eq [frlevel::read_file [file join $::cases kit leveldown_flat.spice]]}
} -result 1

test kit-flatten-undefined {an instance of a subcircuit that the netlist does not define fails and names it} -body {
    flattened undefined.spice
} -returnCodes error -match glob -result {*line 4: Xsecondprot is an instance of sg13g2_SecondaryProtection, which is neither*}

test kit-flatten-garbled {a kit diode with one net fails} -body {
    flattened garbled_diode.spice
} -returnCodes error -match glob -result {case_protection line 3: dantenna takes 2 nets, not 1: 'XDN core*}

test kit-bench-netlist {a netlist with the kit's ports is flattened into the folder, one with the bench's is taken as it is} -body {
    set folder [scratch]
    set copy [frlevel::kit::bench_netlist sg13g2_LevelDown [file join $::fixtures kit leveldown.spi] $folder]
    set flat [file join $::cases kit leveldown_flat.spice]
    list [expr {$copy eq [file join $folder sg13g2_LevelDown.spice]}] \
        [lrange [split [frlevel::read_file $copy] \n] 1 end] \
        [expr {[frlevel::kit::bench_netlist sg13g2_LevelDown $flat $folder] eq $flat}]
} -result [list 1 [list {* left out: X.Xsecondprot.XDN (dantenna), X.Xsecondprot.XDP (dpantenna)} \
    {*}[lrange [split [frlevel::read_file [file join $::cases kit leveldown_flat.spice]] \n] 1 end-4] .ends {}] 1]

test kit-unknown {a cell that is no known kit converter fails} -body {
    frlevel::kit nokit_levelup
} -returnCodes error -match glob -result {*is no kit converter*}

test kit-pins {a kit converter's input is on VDDL and its output on VDDH} -body {
    frlevel::kit::pins sg13g2_LevelUp
} -result {input {name A rail VDDL} output {name Y rail VDDH}}

test kit-pins-down {the level-down's input is on VDDH and its output on VDDL} -body {
    frlevel::kit::pins sg13g2_LevelDown
} -result {input {name A rail VDDH} output {name Y rail VDDL}}

cleanupTests
