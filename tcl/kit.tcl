# frlevel kit CELL: a kit converter as the bench drives it, its ports renamed to the
# bench's, from signoff's extraction of the kit's layout, or from the kit's schematic
# where that extraction fails

namespace eval frlevel::kit {
    namespace path ::frlevel

    # kit port and bench port; the kit cells have no IOVSS, which the bench adds unused
    variable cells {
        sg13g2_LevelUp {ports {i A o Y vdd VDDL iovdd VDDH vss VSS} input VDDL output VDDH}
    }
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
        set reason [lindex [split $extracted \n] 0]
        set text [kit::schematic [file join [kit_dir [dict get $slice kit]] [dict get $slice netlist]] $cell]
    } else {
        set text [read_file $extracted]
    }
    set netlist [path build kit $cell.spice]
    write_file $netlist [kit::rename $text $cell $ports $source]

    set gds [file join [kit_dir [dict get $slice kit]] [dict get $slice gds]]
    if {[catch {exec python3 [path python bbox.py] $gds $cell 2>@1} box]} {
        fail $gds "gives no bounding box of $cell: $box"
    }
    write_file [path build area $cell.area] "$box\n"

    puts "$cell: $netlist from the kit's [expr {$source eq "extracted" ? "layout, extracted by signoff" : "schematic ($reason)"}]"
    puts "$cell: bounding box $box um"
    return 0
}

# the cell's subcircuit of the kit's netlist, its devices as X lines
proc frlevel::kit::schematic {file cell} {
    set lines {}
    set inside 0
    foreach line [split [read_file $file] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
        }
        if {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
            return [join $lines \n]\n
        }
    }
    fail $file "has no subcircuit $cell"
}

# the subcircuit with the bench's ports, every other line as it was
proc frlevel::kit::rename {text cell ports source} {
    set out [list "* $cell with the bench's ports, written by frlevel kit from the kit's $source"]
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] ne $cell} {
                fail $cell "the netlist holds another subcircuit, [lindex $words 1]"
            }
            set theirs [lrange $words 2 end]
            if {[lsort $theirs] ne [lsort [dict keys $ports]]} {
                fail $cell "has ports [join $theirs], not [join [dict keys $ports]]"
            }
            lappend out ".subckt $cell A Y VDDL VDDH VSS IOVSS"
            set found 1
            continue
        }
        if {$head eq "" || [string index $head 0] in {* .}} {
            if {$head ne "" && [string index $head 0] ne "*"} {
                lappend out $line
            }
            continue
        }
        set renamed [lmap word $words {expr {[dict exists $ports $word] ? [dict get $ports $word] : $word}}]
        lappend out [join $renamed]
    }
    if {!$found} {
        fail $cell "the netlist has no subcircuit line"
    }
    return [join $out \n]\n
}
