# hand-written CDL of a cell: its ports, transistors and subcircuit instances

namespace eval frlevel::cdl {
    namespace path ::frlevel
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

proc frlevel::cdl::value {text file where} {
    if {![regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $text -> number suffix]
        || ![string is double -strict $number]} {
        fail $file "$where: cannot read the value '$text'"
    }
    set scale [dict create "" 1 u 1e-6 n 1e-9 p 1e-12 f 1e-15 m 1e-3 k 1e3]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        fail $file "$where: unknown unit in '$text'"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# the statements of a netlist, continuations joined, blanks and comments left out: each
# as the number of its first line, its text and its words
proc frlevel::cdl::lines {file} {
    return [statements [frlevel::read_file $file] $file]
}

# the same for a netlist given as text; file names it in a message
proc frlevel::cdl::statements {text {file netlist}} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index [string trimleft $line] 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail $file "line $number: continuation with nothing before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    set statements {}
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend statements [list $number $line [regexp -all -inline {\S+} $line]]
        }
    }
    return $statements
}

# returns a dict: name, ports, devices (name -> model d g s b w l nf, lengths in um), instances
proc frlevel::cdl::read {file cell} {
    set lines [lines $file]

    variable models
    set circuit ""
    set found {}
    foreach entry $lines {
        lassign $entry number line words
        set where "line $number"
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$circuit ne ""} {
                fail $file "$where: .SUBCKT inside [dict get $circuit name]"
            }
            set circuit [dict create name [lindex $words 1] ports [lrange $words 2 end] devices {} instances {}]
            continue
        }
        if {$head eq ".include"} {
            continue
        }
        if {$head eq ".ends"} {
            if {$circuit eq ""} {
                fail $file "$where: .ENDS without .SUBCKT"
            }
            if {[dict get $circuit name] eq $cell} {
                set found $circuit
            }
            set circuit ""
            continue
        }
        if {$circuit eq ""} {
            fail $file "$where: '$line' lies outside a subcircuit"
        }
        switch -glob -- $head {
            m* {
                lassign $words name d g s b model
                if {$model ni $models} {
                    fail $file "$where: $name uses model '$model', which frlevel does not draw"
                }
                set device [dict create model $model d $d g $g s $s b $b nf 1 m 1]
                foreach parameter [lrange $words 6 end] {
                    if {![regexp {^(\w+)=(\S+)$} $parameter -> key text]} {
                        fail $file "$where: cannot read parameter '$parameter' of $name"
                    }
                    set key [string tolower $key]
                    switch -- $key {
                        w - l { dict set device $key [expr {[value $text $file $where] * 1e6}] }
                        ng - nf { dict set device nf [expr {int([value $text $file $where])}] }
                        m { dict set device m [expr {int([value $text $file $where])}] }
                        default { fail $file "$where: unknown parameter '$key' of $name" }
                    }
                }
                foreach key {w l} {
                    if {![dict exists $device $key]} {
                        fail $file "$where: $name has no $key"
                    }
                }
                if {[dict get $device m] != 1} {
                    fail $file "$where: $name has m other than 1; draw fingers with ng"
                }
                if {[dict exists $circuit devices $name]} {
                    fail $file "$where: $name appears twice"
                }
                dict set circuit devices $name $device
            }
            x* {
                set words [lsearch -all -inline -not [lsearch -all -inline -not $words *=*] /]
                set nets [lrange $words 1 end-1]
                set master [lindex $words end]
                dict set circuit instances [lindex $words 0] [dict create master $master nets $nets]
            }
            default {
                fail $file "$where: cannot read '$line'"
            }
        }
    }
    if {$circuit ne ""} {
        fail $file "subcircuit [dict get $circuit name] has no .ENDS"
    }
    if {$found eq ""} {
        fail $file "has no subcircuit $cell"
    }
    return $found
}

# ports of a subcircuit in a netlist that holds many
proc frlevel::cdl::ports {file cell} {
    set text [frlevel::read_file $file]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    fail $file "has no subcircuit $cell"
}
