# the figures of signoff's spec/values.csv, by cell, figure and condition, with the
# [[spec]] rows of the configurations that name them

namespace eval frlevel::values {
    namespace path ::frlevel
    variable header {row where value unit netlist}
}

# row name -> cell and figure, from every [[spec]] row of the configurations; a row name
# that two configurations both use is one row, and must agree in every field that the
# reports read
proc frlevel::values::rows {configs} {
    set rows [dict create]
    foreach config $configs {
        set settings [corners::read_toml $config]
        set top ""
        if {[dict exists $settings vars top]} {
            set top [dict get $settings vars top]
        }
        foreach row [expr {[dict exists $settings spec] ? [dict get $settings spec] : {}}] {
            set name [dict get $row name]
            if {![regexp {^([$]top|\w+)\.(\w+)$} [dict get $row figure] -> cell figure]} {
                fail $config "row $name: figure [dict get $row figure] is not CELL.NAME"
            }
            if {$cell eq {$top}} {
                if {$top eq ""} {
                    fail $config "row $name names \$top, but \[vars\] has no top"
                }
                set cell $top
            }
            set entry [dict create cell $cell figure $figure config $config fields [fields $row]]
            if {[dict exists $rows $name]} {
                set other [dict get $rows $name]
                set keys [differences [dict get $other fields] [dict get $entry fields]]
                if {[dict get $other cell] ne $cell || [dict get $other figure] ne $figure} {
                    set keys [linsert [lsearch -all -inline -not $keys figure] 0 figure]
                }
                if {[llength $keys]} {
                    fail $config "row $name is also in [shown [dict get $other config]] with another\
                        [join $keys {, }]"
                }
                continue
            }
            dict set rows $name $entry
        }
    }
    return $rows
}

# the fields of a row that the reports read, with a missing stretch as false
proc frlevel::values::fields {row} {
    set fields [dict create stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]]
    foreach key {figure min max unit corners at} {
        dict set fields $key [expr {[dict exists $row $key] ? [dict get $row $key] : ""}]
    }
    return $fields
}

# the keys whose values differ; bounds are compared as numbers (5 and 5.0 agree)
proc frlevel::values::differences {a b} {
    set keys {}
    dict for {key value} $a {
        set other [dict get $b $key]
        if {$key in {min max} && [finite $value] && [finite $other] && [same $value $other]} {
            continue
        }
        if {$value ne $other} {
            lappend keys $key
        }
    }
    return $keys
}

# cell -> figure -> condition -> {value unit netlist row file}; a condition is signoff's
# "where" (tt, ss, ss temp=-20, tt temp=40); two rows that give the same figure at the
# same condition must agree
proc frlevel::values::read {configs files} {
    package require csv
    variable header
    set rows [rows $configs]
    set figures [dict create]
    foreach file $files {
        set lines [split [string trimright [read_file $file] \n] \n]
        if {[csv::split [lindex $lines 0]] ne $header} {
            fail $file "does not begin with the header [join $header ,]"
        }
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set fields [csv::split $line]
            if {[llength $fields] != [llength $header]} {
                fail $file "line $number has [llength $fields] fields, not [llength $header]: $line"
            }
            lassign $fields row where value unit netlist
            if {![dict exists $rows $row]} {
                fail $file "line $number: row $row is in no configuration read"
            }
            if {![finite $value]} {
                fail $file "line $number: '$value' is not a number"
            }
            if {$where eq ""} {
                fail $file "line $number: row $row has no condition"
            }
            set cell [dict get $rows $row cell]
            set figure [dict get $rows $row figure]
            set entry [dict create value $value unit $unit netlist $netlist row $row file $file]
            if {[dict exists $figures $cell $figure $where]} {
                set other [dict get $figures $cell $figure $where]
                if {![same [dict get $other value] $value]} {
                    fail $file "line $number: $cell.$figure at $where is $value in row $row and\
                        [dict get $other value] in row [dict get $other row] of [dict get $other file]"
                }
                continue
            }
            dict set figures $cell $figure $where $entry
        }
    }
    return $figures
}

proc frlevel::values::same {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)}]
}

# one figure's value, or "" where it was not measured
proc frlevel::values::get {figures cell figure where} {
    if {![dict exists $figures $cell $figure $where]} {
        return ""
    }
    return [dict get $figures $cell $figure $where value]
}

# the netlists that the figures of a cell came from (layout, schematic)
proc frlevel::values::netlists {figures cell} {
    set found {}
    if {![dict exists $figures $cell]} {
        return $found
    }
    dict for {figure conditions} [dict get $figures $cell] {
        dict for {where entry} $conditions {
            set netlist [dict get $entry netlist]
            if {$netlist ni $found} {
                lappend found $netlist
            }
        }
    }
    return [lsort $found]
}

# -values, -configs and -out of a command, each file from the working folder
# -values and -configs take files, -out a file, and -sweeps a folder where the command's
# defaults name one
proc frlevel::values::options {command arguments defaults} {
    set options $defaults
    set known {-values -configs -out}
    foreach key {sweeps report} {
        if {[dict exists $defaults $key]} {
            lappend known -$key
        }
    }
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {$word ni $known} {
            fail $word "is no option of frlevel $command"
        }
        if {$index + 1 >= [llength $arguments]} {
            fail $word "takes a value"
        }
        set value [lindex $arguments [incr index]]
        set key [string range $word 1 end]
        if {$key in {out sweeps report}} {
            if {$value eq ""} {
                fail $word "takes a value"
            }
            dict set options $key [file normalize $value]
        } else {
            set files [lmap file [split $value ,] {expr {$file eq "" ? [continue] : [file normalize $file]}}]
            if {![llength $files]} {
                fail $word "takes one file or more, with commas between them"
            }
            dict set options $key $files
        }
    }
    return $options
}

# a file as the page names it: from the project's root where it lies inside it
proc frlevel::values::shown {file} {
    set root [path]/
    if {[string first $root $file] == 0} {
        return [string range $file [string length $root] end]
    }
    return $file
}

# the commit of the project's tree and whether the tree differs from it; the reports'
# own folders are left out, so that writing one report does not mark the next
proc frlevel::values::commit {} {
    set root [path]
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} commit]} {
        fail $root "git cannot name the commit of the reports' run: $commit"
    }
    if {[catch {exec git -C $root status --porcelain -- . :(exclude)datasheet :(exclude)results 2>@1} changes]} {
        fail $root "git cannot tell the state of the work tree: $changes"
    }
    return [dict create commit $commit changed [expr {[string trim $changes] ne ""}]]
}

# the benches that load their cell's output with other than the bench's own load, from
# their commands' -load: bench -> cell and load in fF
proc frlevel::values::loaded {configs} {
    set loaded [dict create]
    foreach config $configs {
        set settings [corners::read_toml $config]
        foreach entry [expr {[dict exists $settings bench] ? [dict get $settings bench] : {}}] {
            if {![dict exists $entry command] || ![dict exists $entry cell]} {
                continue
            }
            if {[regexp {(?:^|\s)-load\s+(\S+)} [dict get $entry command] -> load]} {
                if {![string is double -strict $load] || $load <= 0} {
                    fail $config "bench [dict get $entry name]: -load '$load' is no load in fF"
                }
                dict set loaded [dict get $entry name] [dict create cell [dict get $entry cell] load $load]
            }
        }
    }
    return $loaded
}
