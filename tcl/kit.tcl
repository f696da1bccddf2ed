# frlevel kit CELL: a kit converter as the bench drives it, its ports renamed to the
# bench's, from signoff's extraction of the kit's layout, or from the kit's schematic
# where that extraction fails

namespace eval frlevel::kit {
    namespace path ::frlevel

    # kit port and bench port; sg13g2_LevelUp has no IOVSS, which the bench adds unused.
    # the antenna diodes of sg13g2_LevelDown's input protection are left out: with the
    # kit's dantenna model every transient at tt and ss stops with "timestep too small"
    # in the diode, and both diodes are reverse biased while the pad stays in its rails
    variable cells {
        sg13g2_LevelUp {ports {i A o Y vdd VDDL iovdd VDDH vss VSS} input VDDL output VDDH drop {}}
        sg13g2_LevelDown {ports {pad A core Y vdd VDDL iovdd VDDH vss VSS iovss IOVSS} input VDDH output VDDL
            drop {dantenna dpantenna}}
    }

    variable bench_ports {A Y VDDL VDDH VSS IOVSS}
}

proc frlevel::kit::known {cell} {
    variable cells
    return [dict exists $cells $cell]
}

# the input and output pin of a cell and their rails, as char::pins gives them
proc frlevel::kit::pins {cell} {
    variable cells
    if {![known $cell]} {
        return [char::pins $cell]
    }
    return [dict create \
        input [dict create name A rail [dict get $cells $cell input]] \
        output [dict create name Y rail [dict get $cells $cell output]]]
}

proc frlevel::kit {cell} {
    variable kit::cells
    if {![kit::known $cell]} {
        fail $cell "is no kit converter that frlevel knows; there are [join [dict keys $cells] {, }]"
    }
    set ports [dict get $cells $cell ports]
    set slice [template::read [path template pad_slice.tcl]]

    set source extracted
    set config [size::kit_config $cell $slice]
    if {[catch {size::extract $config $cell} extracted]} {
        set source schematic
        set reason [string trim [lindex [split [string trim $extracted] \n] end]]
        set text [read_file [file join [kit_dir [dict get $slice kit]] [dict get $slice netlist]]]
        set origin "the kit's schematic"
    } else {
        set text [read_file $extracted]
        set origin "the kit's layout, extracted by signoff"
    }
    set netlist [path build kit $cell.spice]
    write_file $netlist [kit::rename $text $cell $ports $origin [dict get $cells $cell drop]]

    set gds [file join [kit_dir [dict get $slice kit]] [dict get $slice gds]]
    if {[catch {exec python3 [path python bbox.py] $gds $cell 2>@1} box]} {
        fail $gds "gives no bounding box of $cell: $box"
    }
    write_file [path build area $cell.area] "$box\n"

    puts "$cell: $netlist from the kit's [expr {$source eq "extracted" ? "layout, extracted by signoff" : "schematic ($reason)"}]"
    puts "$cell: bounding box $box um"
    return 0
}

# the subcircuits of a netlist text, by lower-case name: name, ports and statements
proc frlevel::kit::subcircuits {text} {
    set circuits [dict create]
    set name ""
    foreach entry [cdl::statements $text] {
        lassign $entry number line words
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$name ne ""} {
                fail $name "line $number: a subcircuit starts inside it"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            if {[lsearch -glob $ports *=*] >= 0 || [lsearch -nocase $ports params:] >= 0} {
                fail $name "takes parameters, which frlevel does not flatten"
            }
            set statements {}
        } elseif {$head eq ".ends" && $name ne ""} {
            dict set circuits [string tolower $name] [dict create name $name ports $ports statements $statements]
            set name ""
        } elseif {$name ne ""} {
            lappend statements $entry
        }
    }
    if {$name ne ""} {
        fail $name "the netlist has no .ends for it"
    }
    return $circuits
}

# the ports of the cell as the netlist text gives them
proc frlevel::kit::ports {text cell} {
    set circuits [subcircuits $text]
    if {![dict exists $circuits [string tolower $cell]]} {
        fail $cell "the netlist has no subcircuit line"
    }
    return [dict get $circuits [string tolower $cell] ports]
}

# the subcircuit flat, with the bench's ports, the devices of the models in drop left out
proc frlevel::kit::rename {text cell ports origin {drop {}}} {
    variable bench_ports
    set circuits [subcircuits $text]
    if {![dict exists $circuits [string tolower $cell]]} {
        fail $cell "the netlist has no subcircuit line"
    }
    set theirs [dict get $circuits [string tolower $cell] ports]
    if {[lsort $theirs] ne [lsort [dict keys $ports]]} {
        fail $cell "has ports [join $theirs], not [join [dict keys $ports]]"
    }
    set lines [flatten $circuits $cell $ports ""]
    set left {}
    set lines [lmap line $lines {
        set model [dict get [extracted::instance [lrange $line 1 end]] model]
        if {[string index [lindex $line 0] 0] in {x X} && [string tolower $model] in $drop} {
            lappend left "[lindex $line 0] ($model)"
            continue
        }
        set line
    }]

    set names {}
    foreach line $lines {
        set name [string tolower [lindex $line 0]]
        if {$name in $names} {
            fail $cell "device [lindex $line 0] appears twice once flattened"
        }
        lappend names $name
    }
    set note [expr {[llength $left] ? [list "* left out: [join $left {, }]"] : {}}]
    return [join [list "* $cell with the bench's ports, flattened from $origin" {*}$note \
        ".subckt $cell $bench_ports" {*}[lmap line $lines {join $line}] .ends] \n]\n
}

# the device lines of a subcircuit as word lists: its ports as map gives them, its inner
# nets and device names after prefix, and every instance of a subcircuit of the netlist
# opened in place
proc frlevel::kit::flatten {circuits name map prefix {open {}}} {
    variable bench_ports
    set circuit [dict get $circuits [string tolower $name]]
    set name [dict get $circuit name]
    lappend open [string tolower $name]

    # each statement as device, nets, and the words after the nets
    set parts {}
    set own {}
    foreach entry [dict get $circuit statements] {
        lassign $entry number line words
        set device [lindex $words 0]
        set where "$name line $number"
        switch -glob -- [string tolower $device] {
            x* {
                set fields [extracted::instance [lrange $words 1 end]]
                set model [dict get $fields model]
                set nets [dict get $fields nets]
                set parameters [dict get $fields parameters]
                if {[dict exists $circuits [string tolower $model]]} {
                    set child [dict get $circuits [string tolower $model]]
                    if {[string tolower $model] in $open} {
                        fail $where "$device opens $model inside itself"
                    }
                    if {[llength $parameters]} {
                        fail $where "$device passes parameters to $model, which frlevel does not flatten"
                    }
                    if {[llength $nets] != [llength [dict get $child ports]]} {
                        fail $where "$device gives [llength $nets] nets to $model, which has [llength [dict get $child ports]] ports"
                    }
                    lappend parts [list instance $device $nets $model]
                } else {
                    if {$model ne "" && ![dict exists $::frlevel::extracted::models [string tolower $model]]} {
                        fail $where "$device is an instance of $model, which is neither a subcircuit of the netlist nor a kit device"
                    }
                    if {[catch {extracted::device [lrange $words 1 end]} problem]} {
                        fail $where "$problem: '$line'"
                    }
                    lappend parts [list device $device $nets [concat $model $parameters]]
                }
            }
            c* - r* {
                if {[llength $words] < 4} {
                    fail $where "cannot read '$line'"
                }
                set nets [lrange $words 1 2]
                lappend parts [list device $device $nets [lrange $words 3 end]]
            }
            default {
                fail $where "cannot flatten '$line'"
            }
        }
        foreach net $nets {
            if {![dict exists $map $net] && [string tolower $net] ni {0 sub!} && $net ni $own} {
                lappend own $net
            }
        }
    }

    # a net of the cell that ngspice would take for a bench port or a net inside an instance
    foreach net $own {
        if {$prefix eq "" && [lsearch -nocase $bench_ports $net] >= 0} {
            fail $name "inner net $net would be joined to the bench's port"
        }
        foreach part $parts {
            lassign $part kind device
            if {$kind eq "instance" && [string match -nocase $device.* $net]} {
                fail $name "inner net $net could be taken for a net inside $device"
            }
        }
    }

    set lines {}
    foreach part $parts {
        lassign $part kind device nets rest
        set nets [lmap net $nets {net_name $map $prefix $net}]
        if {$kind eq "device"} {
            set device [expr {$prefix eq "" ? $device : "[string index $device 0].$prefix.$device"}]
            lappend lines [list $device {*}$nets {*}$rest]
            continue
        }
        set child [dict get $circuits [string tolower $rest]]
        set inner [expr {$prefix eq "" ? $device : "$prefix.$device"}]
        lappend lines {*}[flatten $circuits $rest [concat {*}[lmap port [dict get $child ports] net $nets {list $port $net}]] $inner $open]
    }
    return $lines
}

# a net as the flat netlist names it: a port as the caller's net, an inner net after its
# instance; the substrate is at 0 V, so the kit resistor's sub! goes to VSS
proc frlevel::kit::net_name {map prefix net} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    switch -- [string tolower $net] {
        0 { return 0 }
        sub! { return VSS }
    }
    return [expr {$prefix eq "" ? $net : "$prefix.$net"}]
}

# the netlist that the bench drives: a file with the bench's ports as it is, one with the
# kit's ports renamed and flattened into folder
proc frlevel::kit::bench_netlist {cell file folder} {
    variable cells
    variable bench_ports
    set text [read_file $file]
    set theirs [ports $text $cell]
    if {[lsort $theirs] eq [lsort $bench_ports]} {
        return $file
    }
    set ports [dict get $cells $cell ports]
    if {[lsort $theirs] ne [lsort [dict keys $ports]]} {
        fail $file "ports of $cell are neither the kit's [join [dict keys $ports]] nor the bench's [join $bench_ports]"
    }
    set copy [file join $folder $cell.spice]
    write_file $copy [rename $text $cell $ports "[file tail $file], $cell as signoff gives it" \
        [dict get $cells $cell drop]]
    return $copy
}
