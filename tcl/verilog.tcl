# frlevel verilog CELL: a converter's model from the typical Liberty, or an array's netlist

namespace eval frlevel::verilog {
    namespace path ::frlevel

    # the datasheet point of the specify delays: input slew (ns) and load (pF)
    variable slew 0.1
    variable load 0.03

    # substrate devices of a CDL, which have no Verilog model
    variable substrate {ptap1 ntap1}
}

proc frlevel::verilog::number {file where text} {
    if {[scan $text %g%s value rest] != 1 || ![string is double -strict $text] || !(abs($value) < 1e30)} {
        fail $file "$where: cannot read the number '$text'"
    }
    return $value
}

# the statements of a Liberty file as a tree: each {attribute NAME VALUE LINE},
# {complex NAME ARGUMENTS LINE} or {group NAME ARGUMENTS BODY LINE}
proc frlevel::verilog::read_liberty {file} {
    set text [read_file $file]

    # comments and line continuations become blanks, so that line numbers hold
    set start 0
    while {[set start [string first /* $text $start]] >= 0} {
        set stop [string first */ $text [expr {$start + 2}]]
        if {$stop < 0} {
            fail $file "a comment is not closed"
        }
        set comment [string range $text $start [expr {$stop + 1}]]
        set text [string replace $text $start [expr {$stop + 1}] [regsub -all {[^\n]} $comment " "]]
        set start [expr {$stop + 2}]
    }
    set text [string map [list "\\\r\n" "  \n" "\\\n" " \n"] $text]

    set tokens {}
    set line 1
    set position 0
    foreach pair [regexp -all -indices -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+|"} $text] {
        lassign $pair first last
        incr line [regexp -all \n [string range $text $position [expr {$first - 1}]]]
        set token [string range $text $first $last]
        if {$token eq "\""} {
            fail $file "line $line: a string is not closed"
        }
        lappend tokens [list $token $line]
        incr line [regexp -all \n $token]
        set position [expr {$last + 1}]
    }

    variable tokens_of $tokens
    variable next 0
    set statements [statements $file 0]
    if {[llength $statements] != 1 || [lindex $statements 0 0] ne "group"
            || [lindex $statements 0 1] ne "library"} {
        fail $file "holds no single library group"
    }
    return [lindex $statements 0]
}

proc frlevel::verilog::token {file} {
    variable tokens_of
    variable next
    if {$next >= [llength $tokens_of]} {
        fail $file "ends inside a statement"
    }
    set token [lindex $tokens_of $next]
    incr next
    return $token
}

proc frlevel::verilog::unquote {word} {
    if {[string index $word 0] eq "\"" && [string index $word end] eq "\""} {
        return [string range $word 1 end-1]
    }
    return $word
}

proc frlevel::verilog::statements {file nested} {
    variable tokens_of
    variable next
    set statements {}
    while 1 {
        if {$next >= [llength $tokens_of]} {
            if {$nested} {
                fail $file "ends inside a group"
            }
            return $statements
        }
        lassign [token $file] name line
        if {$name eq "\}"} {
            if {!$nested} {
                fail $file "line $line: a \} closes no group"
            }
            return $statements
        }
        if {[string match {[(){}:;,"]*} $name]} {
            fail $file "line $line: cannot read '$name'"
        }
        lassign [token $file] mark
        switch -- $mark {
            : {
                set words {}
                while {[lindex [set word [token $file]] 0] ne ";"} {
                    if {[lindex $word 0] in {: ( ) \{ \} ,}} {
                        fail $file "line $line: attribute $name has no ;"
                    }
                    lappend words [unquote [lindex $word 0]]
                }
                if {[llength $words] == 0} {
                    fail $file "line $line: attribute $name has no value"
                }
                lappend statements [list attribute $name [join $words] $line]
            }
            ( {
                set arguments {}
                while {[lindex [set word [token $file]] 0] ne ")"} {
                    if {[lindex $word 0] in {: ( \{ \} ;}} {
                        fail $file "line $line: the arguments of $name are not closed"
                    }
                    if {[lindex $word 0] ne ","} {
                        lappend arguments [unquote [lindex $word 0]]
                    }
                }
                lassign [token $file] after
                if {$after eq "\{"} {
                    lappend statements [list group $name $arguments [statements $file 1] $line]
                } elseif {$after eq ";"} {
                    lappend statements [list complex $name $arguments $line]
                } else {
                    fail $file "line $line: $name (...) is followed by '$after'"
                }
            }
            default {
                fail $file "line $line: cannot read '$name $mark'"
            }
        }
    }
}

# groups of a body by kind, and by first argument when a name is given
proc frlevel::verilog::groups {body kind {name ""}} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $kind
                && ($name eq "" || [lindex $statement 2 0] eq $name)} {
            lappend found $statement
        }
    }
    return $found
}

# the one group of a kind, or a failure naming what lacks it
proc frlevel::verilog::group {file body kind name what} {
    set found [groups $body $kind $name]
    set label [expr {$name eq "" ? $kind : "$kind ($name)"}]
    if {[llength $found] == 0} {
        fail $file "$what has no $label"
    }
    if {[llength $found] > 1} {
        fail $file "$what has [llength $found] groups $label"
    }
    return [lindex $found 0]
}

proc frlevel::verilog::attribute {body name {kind attribute}} {
    foreach statement $body {
        if {[lindex $statement 0] eq $kind && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return ""
}

proc frlevel::verilog::numbers {file where text} {
    return [lmap word [regexp -all -inline {[^,\s]+} $text] {number $file $where $word}]
}

proc frlevel::verilog::cell_group {file library cell} {
    set body [lindex $library 3]
    if {[attribute $body time_unit] ne "1ns"} {
        fail $file "time_unit is not 1ns"
    }
    if {[string map {" " ""} [attribute $body capacitive_load_unit complex]] ne "1pf"} {
        fail $file "capacitive_load_unit is not (1, pf)"
    }
    return [group $file $body cell $cell "library [lindex $library 2 0]"]
}

# a two-dimensional table of a timing group: index_1 (slew), index_2 (load), values
proc frlevel::verilog::table {file library group kind what} {
    set table [group $file [lindex $group 3] $kind "" $what]
    set where "line [lindex $table 4]: $kind of $what"
    set template [lindex $table 2 0]
    set found [groups [lindex $library 3] lu_table_template $template]
    if {[llength $found] != 1} {
        fail $file "$where: template '$template' is not defined once"
    }
    set body [lindex $found 0 3]
    if {[attribute $body variable_1] ne "input_net_transition"
            || [attribute $body variable_2] ne "total_output_net_capacitance"} {
        fail $file "$where: template $template is not input_net_transition by total_output_net_capacitance"
    }
    foreach key {index_1 index_2} {
        set text [attribute [lindex $table 3] $key complex]
        if {$text eq ""} {
            set text [attribute $body $key complex]
        }
        if {[llength $text] != 1} {
            fail $file "$where: no $key"
        }
        set index [numbers $file "$where, $key" [lindex $text 0]]
        if {[llength $index] == 0} {
            fail $file "$where: $key is empty"
        }
        foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
            if {$high <= $low} {
                fail $file "$where: $key does not rise"
            }
        }
        dict set result $key $index
    }
    set rows [attribute [lindex $table 3] values complex]
    if {[llength $rows] != [llength [dict get $result index_1]]} {
        fail $file "$where: [llength $rows] rows of values for [llength [dict get $result index_1]] slews"
    }
    set values {}
    foreach row $rows {
        set numbers [numbers $file "$where, values" $row]
        if {[llength $numbers] != [llength [dict get $result index_2]]} {
            fail $file "$where: a row of [llength $numbers] values for [llength [dict get $result index_2]] loads"
        }
        lappend values $numbers
    }
    dict set result values $values
    return $result
}

# bilinear interpolation inside the table
proc frlevel::verilog::interpolate {file what table slew load} {
    set weights {}
    foreach key {index_1 index_2} x [list $slew $load] label {"input slew" "load"} unit {ns pF} {
        set index [dict get $table $key]
        if {$x < [lindex $index 0] - 1e-12 || $x > [lindex $index end] + 1e-12} {
            fail $file "$what: the $label of $x $unit lies outside $key, [lindex $index 0] to [lindex $index end] $unit"
        }
        set low 0
        while {$low < [llength $index] - 2 && $x > [lindex $index [expr {$low + 1}]]} {
            incr low
        }
        if {[llength $index] == 1} {
            lappend weights [list 0 0 0.0]
        } else {
            set share [expr {($x - [lindex $index $low]) / ([lindex $index $low+1] - [lindex $index $low])}]
            lappend weights [list $low [expr {$low + 1}] [expr {max(0.0, min(1.0, $share))}]]
        }
    }
    lassign [lindex $weights 0] i0 i1 t
    lassign [lindex $weights 1] j0 j1 u
    set values [dict get $table values]
    return [expr {(1 - $t) * (1 - $u) * [lindex $values $i0 $j0] + (1 - $t) * $u * [lindex $values $i0 $j1]
        + $t * (1 - $u) * [lindex $values $i1 $j0] + $t * $u * [lindex $values $i1 $j1]}]
}

# one delay of a cell's arc at the datasheet point, rounded to 1 ps, in ns
proc frlevel::verilog::delay {file cell input output kind {library ""}} {
    variable slew
    variable load
    if {$library eq ""} {
        set library [read_liberty $file]
    }
    set cell_group [cell_group $file $library $cell]
    set pin [group $file [lindex $cell_group 3] pin $output "cell $cell"]
    set timing {}
    foreach group [groups [lindex $pin 3] timing] {
        if {[attribute [lindex $group 3] related_pin] eq $input} {
            lappend timing $group
        }
    }
    if {[llength $timing] != 1} {
        fail $file "pin $output of $cell has [llength $timing] timing groups from $input"
    }
    set arc "the arc $input to $output of $cell"
    set table [table $file $library [lindex $timing 0] $kind $arc]
    set value [interpolate $file "$kind of $arc" $table $slew $load]
    set rounded [format %.3f [expr {round($value * 1000) / 1000.0}]]
    if {$rounded <= 0} {
        fail $file "$kind of $arc: $rounded ns at the datasheet point is no delay"
    }
    return $rounded
}

proc frlevel::verilog::name {text} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $text]} {
        return $text
    }
    return "\\$text "
}

# an output's function as its inputs in order, their path arrow and the Verilog expression
proc frlevel::verilog::expression {file cell port function directions} {
    set what "pin $port of $cell: function '$function'"
    if {[regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*('?)\s*$} $function -> bang input prime]
            && ($bang eq "" || $prime eq "")} {
        set inputs [list $input]
        if {$bang ne "" || $prime ne ""} {
            set arrow -=>
            set expression "~[name $input]"
        } else {
            set arrow =>
            set expression [name $input]
        }
    } elseif {[regexp {^\s*(\(?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*&\s*([A-Za-z_][A-Za-z0-9_]*)\s*(\)?)\s*$} \
            $function -> open first second close] && ($open eq "") == ($close eq "")} {
        if {$first eq $second} {
            fail $file "$what names $first twice"
        }
        set inputs [list $first $second]
        set arrow =>
        set expression "[name $first] & [name $second]"
    } else {
        fail $file "$what is not an input pin, its inverse or the AND of two input pins"
    }

    foreach input $inputs {
        if {![dict exists $directions $input] || [dict get $directions $input] ne "input"} {
            fail $file "$what: $input is not an input pin"
        }
    }
    return [list $inputs $arrow $expression]
}

# a converter: ports of the CDL, directions, function and delays of the typical Liberty,
# or of the given file
# a slice with supply ports only, as the kit models its filler
proc frlevel::verilog::supplies {cell circuit} {
    set ports [dict get $circuit ports]
    set lines [list "// written by frlevel: frlevel verilog $cell" "`celldefine" \
        "module $cell ([join $ports {, }]);"]
    foreach port $ports {
        lappend lines "    inout $port;"
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

proc frlevel::verilog::converter {cell circuit {file ""}} {
    if {$file eq ""} {
        set file [liberty::library_file tt]
        if {![file exists $file]} {
            fail $file "is missing: run frlevel liberty tt"
        }
    }
    set library [read_liberty $file]
    set body [lindex [cell_group $file $library $cell] 3]
    set ports [dict get $circuit ports]

    set directions {}
    foreach pin [groups $body pin] {
        set name [lindex $pin 2 0]
        set direction [attribute [lindex $pin 3] direction]
        if {$direction ni {input output}} {
            fail $file "line [lindex $pin 4]: pin $name of $cell is neither input nor output"
        }
        dict set directions $name $direction
    }
    foreach pin [groups $body pg_pin] {
        dict set directions [lindex $pin 2 0] inout
    }
    foreach port $ports {
        if {![dict exists $directions $port]} {
            fail $file "cell $cell has no pin $port of its CDL"
        }
    }
    dict for {name direction} $directions {
        if {$name ni $ports} {
            fail $file "pin $name of $cell is not a port of its CDL"
        }
    }

    set assigns {}
    set paths {}
    foreach port $ports {
        if {[dict get $directions $port] ne "output"} {
            continue
        }
        set pin [lindex [groups $body pin $port] 0]
        set function [attribute [lindex $pin 3] function]
        lassign [expression $file $cell $port $function $directions] inputs arrow expression
        lappend assigns "assign [name $port] = $expression;"
        foreach input $inputs {
            set rise [delay $file $cell $input $port cell_rise $library]
            set fall [delay $file $cell $input $port cell_fall $library]
            lappend paths "([name $input] $arrow [name $port]) = ($rise, $fall);"
        }
    }
    if {[llength $assigns] == 0} {
        fail $file "cell $cell has no output"
    }

    set text "// written by frlevel: frlevel verilog $cell\n"
    append text "`timescale 1ns/1ps\n`celldefine\n"
    append text "module [name $cell] ([join [lmap port $ports {name $port}] {, }]);\n"
    foreach port $ports {
        append text "    [dict get $directions $port] [name $port];\n"
    }
    append text "\n"
    foreach line $assigns {
        append text "    $line\n"
    }
    append text "\n    specify\n"
    foreach line $paths {
        append text "        $line\n"
    }
    append text "    endspecify\nendmodule\n`endcelldefine\n"
    return $text
}

# module name -> ports in order, and port -> direction
proc frlevel::verilog::modules {file} {
    set text [read_file $file]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text "" text
    set modules {}
    foreach {all name list} [regexp -all -inline {\mmodule\s+(\w+)\s*\(([^)]*)\)\s*;} $text] {
        set start [string first $all $text]
        set stop [string first endmodule $text $start]
        if {$stop < 0} {
            fail $file "module $name has no endmodule"
        }
        set body [string range $text $start $stop]
        set ports [regexp -all -inline {[^,\s]+} $list]
        set directions {}
        foreach {match direction names} [regexp -all -inline {\m(input|output|inout)\s+([^;]*);} $body] {
            if {[string first \[ $names] >= 0} {
                fail $file "module $name: the bus '$names' cannot be connected by frlevel"
            }
            foreach port [regexp -all -inline {[^,\s]+} [regsub {^\s*(wire|reg)\s} $names " "]] {
                dict set directions $port $direction
            }
        }
        foreach port $ports {
            if {![dict exists $directions $port]} {
                fail $file "module $name: port $port has no direction"
            }
        }
        dict set modules $name [dict create ports $ports directions $directions]
    }
    return $modules
}

# the netlists that a CDL includes, $PDK_ROOT resolved
proc frlevel::verilog::includes {cdl} {
    set files {}
    foreach entry [cdl::lines $cdl] {
        lassign $entry number line words
        if {[string tolower [lindex $words 0]] eq ".include"} {
            set name [string trim [lindex $words 1] {"'}]
            if {[string first {$PDK_ROOT} $name] >= 0} {
                set name [string map [list {$PDK_ROOT} [pdk_root]] $name]
            }
            lappend files [file join [file dirname $cdl] $name]
        }
    }
    return $files
}

proc frlevel::verilog::subcircuit_ports {files master} {
    foreach file $files {
        foreach entry [cdl::lines $file] {
            set words [lindex $entry 2]
            if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $master} {
                return [lrange $words 2 end]
            }
        }
    }
    return ""
}

# an array: kit cells by the kit's Verilog port names, converters by their own
# port directions that the CDL states in a *.PININFO line of the subcircuit
proc frlevel::verilog::pininfo {cdl cell ports} {
    set directions [dict create]
    set inside 0
    set number 0
    foreach line [split [read_file $cdl] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && $head eq "*.pininfo"} {
            foreach word [lrange $words 1 end] {
                if {![regexp {^([^:]+):([IOB])$} $word -> port letter]} {
                    fail $cdl "line $number: cannot read the pin '$word'"
                }
                if {$port ni $ports} {
                    fail $cdl "line $number: $port is no port of $cell"
                }
                dict set directions $port [dict get {I input O output B inout} $letter]
            }
        }
    }
    return $directions
}

proc frlevel::verilog::structural {cell circuit cdl} {
    variable substrate
    set slice [template::read [path template pad_slice.tcl]]
    if {![dict exists $slice verilog]} {
        fail [path template pad_slice.tcl] "names no kit Verilog"
    }
    set kit_verilog [dict get $slice verilog]
    set kit [modules $kit_verilog]
    set included [includes $cdl]
    set ports [dict get $circuit ports]

    set stated [pininfo $cdl $cell $ports]

    set ties {}
    set lines {}
    set reached {}
    set nets {}
    dict for {instance entry} [dict get $circuit instances] {
        set master [dict get $entry master]
        set connected [dict get $entry nets]
        if {$master in $substrate} {
            lappend ties $instance
            continue
        }
        if {[file exists [path cells $master $master.cdl]] && ![file exists [path cells $master liberty.tcl]]} {
            # a slice of supplies alone
            set order [dict get [cdl::read [path cells $master $master.cdl] $master] ports]
            set verilog_ports $order
            set directions [dict create]
            foreach port $order {
                dict set directions $port inout
            }
        } elseif {[file exists [path cells $master $master.cdl]]} {
            set settings [liberty::cell_settings $master]
            set order [dict get $settings ports]
            set verilog_ports $order
            set directions {}
            foreach port $order {
                dict set directions $port [expr {[dict exists $settings pins $port]
                    ? [dict get $settings pins $port direction] : "inout"}]
            }
        } else {
            set order [subcircuit_ports $included $master]
            if {$order eq ""} {
                fail $cdl "$instance: $master is neither a cell of frlevel nor a subcircuit of the netlists that the CDL includes"
            }
            if {![dict exists $kit $master]} {
                fail $kit_verilog "has no module $master"
            }
            set verilog_ports [dict get $kit $master ports]
            set directions [dict get $kit $master directions]
            if {[lsort $order] ne [lsort $verilog_ports]} {
                fail $kit_verilog "the ports of $master ([join $verilog_ports {, }]) differ from the netlist's ([join $order {, }])"
            }
        }
        if {[llength $connected] != [llength $order]} {
            fail $cdl "$instance connects [llength $connected] nets to the [llength $order] ports of $master"
        }
        set pairs {}
        foreach port $verilog_ports {
            set net [lindex $connected [lsearch -exact $order $port]]
            lappend pairs ".[name $port]([name $net])"
            dict lappend reached $net [dict get $directions $port]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
        lappend lines "[name $master] [name $instance] ([join $pairs {, }]);"
    }

    set text "// written by frlevel: frlevel verilog $cell\n"
    append text "`timescale 1ns/1ps\n"
    append text "module [name $cell] ([join [lmap port $ports {name $port}] {, }]);\n"
    foreach port $ports {
        if {![dict exists $reached $port]} {
            fail $cdl "port $port of $cell reaches no instance with a Verilog model"
        }
        set seen [dict get $reached $port]
        if {"output" in $seen} {
            set direction output
        } elseif {[lsort -unique $seen] eq "input"} {
            set direction input
        } else {
            set direction inout
        }

        # a kit pad's inout may be stated as what the array uses it for
        if {[dict exists $stated $port]} {
            set wanted [dict get $stated $port]
            if {$direction ne "inout" && $wanted ne $direction} {
                fail $cdl "$port is stated as $wanted, but the instances make it an $direction"
            }
            set direction $wanted
        }
        append text "    $direction [name $port];\n"
    }
    foreach net $nets {
        if {$net ni $ports} {
            append text "    wire [name $net];\n"
        }
    }
    append text "\n"
    if {[llength $ties]} {
        append text "    // the substrate ties [join $ties {, }] of the CDL have no Verilog model and are left out\n"
    }
    foreach line $lines {
        append text "    $line\n"
    }
    append text "endmodule\n"
    return $text
}

proc frlevel::verilog {cell} {
    set target [path build verilog $cell.v]
    file delete -force $target
    set cdl [path cells $cell $cell.cdl]
    if {![file exists $cdl]} {
        fail $cdl "is missing: no such cell"
    }
    set circuit [cdl::read $cdl $cell]
    set devices [dict size [dict get $circuit devices]]
    set instances [dict size [dict get $circuit instances]]
    if {$devices && $instances} {
        fail $cdl "$cell holds both transistors and instances"
    }
    # tap ties state connections, not cells
    set instances [dict size [dict filter [dict get $circuit instances] script {name instance} {
        expr {[dict get $instance master] ni {ptap1 ntap1}}
    }]]
    set rails [dict get [template::read [path template pad_slice.tcl]] rails]
    if {$instances} {
        set text [verilog::structural $cell $circuit $cdl]
    } elseif {[llength [lmap port [dict get $circuit ports] {expr {[dict exists $rails $port] ? [continue] : $port}}]] == 0} {
        set text [verilog::supplies $cell $circuit]
    } else {
        set text [verilog::converter $cell $circuit]
    }

    write_file $target $text
    puts "wrote [file join build verilog $cell.v]"
}
