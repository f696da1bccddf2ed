# frlevel levels CELL: the signal levels across an array's netlist, at every corner; a
# driver whose output rail exceeds the input range of a pin it drives fails

namespace eval frlevel::levels {
    namespace path ::frlevel

    # the kit's IO library of each corner, whose core supply is the corner's VDDL
    variable kit_libraries {
        tt sg13g2_io_typ_1p2V_3p3V_25C
        ss sg13g2_io_slow_1p08V_3p0V_125C
        ff sg13g2_io_fast_1p32V_3p6V_m40C
    }

    # the kit's libraries state the core rail to the mV
    variable tolerance 1e-6
}

proc frlevel::levels {cell} {
    set cdl [path cells $cell $cell.cdl]
    set misses 0
    dict for {corner values} [dict get [corners::read] corners] {
        set own [path lib [dict get $values library].lib]
        set kit [levels::kit_library $corner]
        set rows [levels::check $cdl $cell [list $own $kit]]
        foreach row $rows {
            lassign $row net driver rail sink low high verdict
            puts [format "%-3s %-8s %-24s %6.3f V -> %-26s %6.3f to %6.3f V  %s" $corner $net $driver $rail \
                $sink $low $high $verdict]
            if {$verdict ne "pass"} {
                incr misses
            }
        }
    }
    puts "levels of $cell: $misses [expr {$misses == 1 ? "miss" : "misses"}] over every corner"
    return [expr {$misses ? 1 : 0}]
}

proc frlevel::levels::kit_library {corner} {
    variable kit_libraries
    if {![dict exists $kit_libraries $corner]} {
        fail [path tcl levels.tcl] "names no kit IO library for corner $corner"
    }
    set slice [template::read [path template pad_slice.tcl]]
    set folder [file dirname [file dirname [file join [kit_dir [dict get $slice kit]] [dict get $slice lef]]]]
    return [file join $folder lib [dict get $kit_libraries $corner].lib]
}

# every pin of every cell of the libraries: direction and, for an input, its range, and
# for an output, its rail; a cell of our own states its input range for the whole cell,
# and a kit pin's range is 0 to the rail of its related_power_pin, because the kit's
# input_voltage and output_voltage groups state 1.2 and 3.3 V at every corner
proc frlevel::levels::pins {files} {
    set pins [dict create]
    foreach file $files {
        if {![file readable $file]} {
            fail $file "cannot be read"
        }
        set parsed [verilog::read_liberty $file]
        set body [lindex $parsed 3]
        set rails [dict create]
        foreach statement $body {
            if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq "voltage_map"} {
                lassign [regexp -all -inline {[^,\s]+} [lindex $statement 2]] name value
                dict set rails $name [verilog::number $file "voltage_map $name" $value]
            }
        }
        set kit_levels [dict create]
        foreach kind {input_voltage output_voltage} {
            foreach group [verilog::groups $body $kind] {
                set name [lindex $group 2 0]
                set group_body [lindex $group 3]
                foreach key {vimin vimax vomin vomax} {
                    set text [verilog::attribute $group_body $key]
                    if {$text ne ""} {
                        dict set kit_levels $kind $name $key [verilog::number $file "$kind $name $key" $text]
                    }
                }
            }
        }
        foreach cell [verilog::groups $body cell] {
            set name [lindex $cell 2 0]
            set cell_body [lindex $cell 3]
            set ranges [dict create]
            foreach key {input_voltage_range output_voltage_range} {
                set text [verilog::attribute $cell_body $key complex]
                if {$text ne ""} {
                    dict set ranges $key [verilog::numbers $file "$key of $name" $text]
                }
            }
            foreach pin [verilog::groups $cell_body pin] {
                set pin_name [lindex $pin 2 0]
                set pin_body [lindex $pin 3]
                set direction [verilog::attribute $pin_body direction]
                set entry [dict create direction $direction file $file]
                set power [verilog::attribute $pin_body related_power_pin]
                set rail [expr {$power ne "" && [dict exists $rails $power] ? [dict get $rails $power] : ""}]
                if {$direction eq "input"} {
                    set level [verilog::attribute $pin_body input_voltage]
                    if {[dict exists $ranges input_voltage_range]} {
                        lassign [dict get $ranges input_voltage_range] low high
                    } elseif {$rail ne ""} {
                        lassign [list 0.0 $rail] low high
                    } elseif {$level ne "" && [dict exists $kit_levels input_voltage $level vimax]} {
                        set low [dict get $kit_levels input_voltage $level vimin]
                        set high [dict get $kit_levels input_voltage $level vimax]
                    } else {
                        set low ""
                    }
                    if {$low ne ""} {
                        dict set entry low $low
                        dict set entry high $high
                    }
                } elseif {$direction eq "output"} {
                    set level [verilog::attribute $pin_body output_voltage]
                    if {$rail ne ""} {
                        dict set entry rail $rail
                    } elseif {$level ne "" && [dict exists $kit_levels output_voltage $level vomax]} {
                        dict set entry rail [dict get $kit_levels output_voltage $level vomax]
                    }
                }
                dict set pins $name $pin_name $entry
            }
        }
    }
    return $pins
}

# the nets of the array's instances that join an output to inputs: each pair of driver and
# sink at its levels, and the verdict
proc frlevel::levels::check {cdl cell files} {
    variable tolerance
    set pins [pins $files]
    set circuit [cdl::read $cdl $cell]
    set slice [template::read [path template pad_slice.tcl]]
    set drivers [dict create]
    set sinks [dict create]
    dict for {instance entry} [dict get $circuit instances] {
        set master [dict get $entry master]
        if {$master in {ptap1 ntap1}} {
            continue
        }
        set own [path cells $master $master.cdl]
        if {[file exists $own]} {
            set order [dict get [cdl::read $own $master] ports]
        } else {
            set order [cdl::ports [file join [kit_dir [dict get $slice kit]] [dict get $slice netlist]] $master]
        }
        if {![llength $order]} {
            fail $cdl "$instance: $master is neither a cell of frlevel nor a kit cell of the IO netlist"
        }
        foreach port $order net [dict get $entry nets] {
            if {[dict exists [dict get $slice rails] $port] || [string tolower $port] in {vdd vss iovdd iovss}} {
                continue
            }
            if {![dict exists $pins $master]} {
                fail $cdl "$instance: $master has no cell in [join $files {, }]"
            }
            if {![dict exists $pins $master $port]} {
                fail $cdl "$instance: $master has no pin $port in [join $files {, }]"
            }
            set pin [dict get $pins $master $port]
            switch -- [dict get $pin direction] {
                output {
                    if {![dict exists $pin rail]} {
                        fail [dict get $pin file] "output $port of $master has neither a related_power_pin on a voltage_map nor an output_voltage"
                    }
                    dict lappend drivers $net [list "$instance.$port" [dict get $pin rail]]
                }
                input {
                    if {![dict exists $pin high]} {
                        fail [dict get $pin file] "input $port of $master has no input_voltage_range, no related_power_pin on a voltage_map and no input_voltage"
                    }
                    dict lappend sinks $net [list "$instance.$port" [dict get $pin low] [dict get $pin high]]
                }
            }
        }
    }
    set rows {}
    dict for {net list} $drivers {
        if {![dict exists $sinks $net]} {
            continue
        }
        foreach driver $list {
            lassign $driver driver_name rail
            foreach sink [dict get $sinks $net] {
                lassign $sink sink_name low high
                set verdict [expr {$rail > $high + $tolerance ? "fail" : "pass"}]
                lappend rows [list $net $driver_name $rail $sink_name $low $high $verdict]
            }
        }
    }
    if {![llength $rows]} {
        fail $cdl "$cell has no net from an output to an input"
    }
    return $rows
}
