# slice template: frame numbers stated by the project, sizes and rails read from the kit LEF

namespace eval frlevel::template {
    namespace path ::frlevel
    variable commands {kit lef gds netlist verilog macro rail layer pin pinshape pinstub keepout edge tap size obstruct}
}

proc frlevel::template::read {file} {
    set text [frlevel::read_file $file]
    set slice [dict create file $file rails {} layers {} pins {} edges {} taps {} sizes {}]

    # the template runs in a safe interpreter that knows only its own commands
    set child [interp create -safe]
    variable commands
    foreach name [$child eval {info commands}] {
        if {$name ni {list lindex llength set expr string}} {
            $child hide $name
        }
    }
    foreach name $commands {
        $child alias $name frlevel::template::statement $name
    }
    variable current $slice
    set failed [catch {$child invokehidden eval $text} message options]
    interp delete $child
    if {$failed} {
        set line [expr {[dict exists $options -errorline] ? [dict get $options -errorline] : "?"}]
        fail $file "line $line: $message"
    }
    set slice $current

    foreach key {kit lef macro keepout pinshape pinstub obstruct} {
        if {![dict exists $slice $key]} {
            fail $file "states no '$key'"
        }
    }
    if {[dict size [dict get $slice rails]] == 0} {
        fail $file "names no rail"
    }

    set kit [dict get $slice kit]
    set lef [file join [frlevel::kit_dir $kit] [dict get $slice lef]]
    dict set slice lef $lef
    foreach key {gds netlist verilog} {
        if {[dict exists $slice $key]} {
            dict set slice $key [file join [frlevel::kit_dir $kit] [dict get $slice $key]]
        }
    }
    set macro [read_macro $lef [dict get $slice macro]]
    dict set slice width [dict get $macro width]
    dict set slice height [dict get $macro height]

    # rails: every shape of the macro's ring pin, on the magic layer of its kit layer
    set shapes {}
    dict for {port pin} [dict get $slice rails] {
        if {![dict exists $macro pins $pin]} {
            fail $lef "macro [dict get $slice macro] has no pin $pin"
        }
        foreach shape [dict get $macro pins $pin] {
            lassign $shape layer x0 y0 x1 y1
            if {![dict exists $slice layers $layer]} {
                fail $file "pin $pin of [dict get $slice macro] is on $layer, which the template does not map to a magic layer"
            }
            dict lappend shapes $port [list [dict get $slice layers $layer] $x0 $y0 $x1 $y1]
        }
    }
    dict set slice rails $shapes

    dict for {name x} [dict get $slice pins] {
        if {$x <= [dict get $slice keepout] || $x >= [dict get $slice width] - [dict get $slice keepout]} {
            fail $file "pin $name at x = $x lies outside the slice's inner width"
        }
    }
    return $slice
}

proc frlevel::template::number {value what} {
    if {![string is double -strict $value]} {
        return -code error "$what must be a number, not '$value'"
    }
    return $value
}

proc frlevel::template::statement {name args} {
    variable current
    switch -- $name {
        kit - lef - gds - netlist - verilog - macro {
            if {[llength $args] != 1} {
                return -code error "$name takes one value"
            }
            dict set current $name [lindex $args 0]
        }
        keepout {
            dict set current keepout [number [lindex $args 0] keepout]
        }
        rail {
            lassign $args port pin
            if {[llength $args] != 2} {
                return -code error "rail takes a port and the macro's pin"
            }
            dict set current rails $port $pin
        }
        layer {
            if {[llength $args] != 2} {
                return -code error "layer takes the kit's name and magic's"
            }
            dict set current layers {*}$args
        }
        pin {
            lassign $args port x
            dict set current pins $port [number $x "pin $port's x"]
        }
        pinshape - pinstub {
            lassign $args layer width bottom
            dict set current $name [dict create layer $layer \
                width [number $width "$name width"] bottom [number $bottom "$name bottom"]]
        }
        edge {
            lassign $args layer y0 y1
            dict lappend current edges [list $layer [number $y0 "edge $layer"] [number $y1 "edge $layer"]]
        }
        tap {
            lassign $args what rule
            dict set current taps $what $rule
        }
        obstruct {
            dict set current obstruct $args
        }
        size {
            lassign $args key value
            dict set current sizes $key [number $value "size $key"]
        }
    }
    return
}

# SIZE and PIN shapes of one macro of a LEF file
proc frlevel::template::read_macro {file name} {
    set text [frlevel::read_file $file]
    set lines [split $text \n]
    set start [lsearch -regexp $lines "^\\s*MACRO\\s+[string map {. \\.} $name]\\s*$"]
    if {$start < 0} {
        fail $file "has no macro $name"
    }
    set macro [dict create]
    set pins [dict create]
    set pin ""
    set layer ""
    set done 0
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        set where "line [expr {$index + 1}]"
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} [string map {; " ; "} $line]]
        switch -- [lindex $words 0] {
            SIZE {
                if {![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width height]
                    || ![string is double -strict $width] || ![string is double -strict $height]
                    || $width <= 0 || $height <= 0} {
                    fail $file "$where: cannot read SIZE of $name: '$line'"
                }
                dict set macro width $width
                dict set macro height $height
            }
            PIN {
                set pin [lindex $words 1]
                set layer ""
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {![regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$} $line -> x0 y0 x1 y1]
                    || ![string is double -strict $x0] || ![string is double -strict $y0]
                    || ![string is double -strict $x1] || ![string is double -strict $y1]} {
                    fail $file "$where: cannot read RECT of $name: '$line'"
                }
                if {$pin ne "" && $layer eq ""} {
                    fail $file "$where: RECT of pin $pin has no LAYER"
                }
                if {$pin ne ""} {
                    dict lappend pins $pin [list $layer $x0 $y0 $x1 $y1]
                }
            }
            OBS {
                set pin ""
            }
            END {
                set what [lindex $words 1]
                if {$what eq $name} {
                    set done 1
                    break
                }
                if {$what eq $pin} {
                    set pin ""
                }
            }
            MACRO {
                fail $file "$where: macro $name has no END before the next MACRO"
            }
        }
    }
    if {!$done} {
        fail $file "macro $name has no END $name"
    }
    if {![dict exists $macro width]} {
        fail $file "macro $name has no SIZE"
    }
    dict set macro pins $pins
    return $macro
}
