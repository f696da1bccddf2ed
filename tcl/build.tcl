# frlevel build CELL: the cell's layout from its CDL and recipe, drawn in magic

namespace eval frlevel::build {
    namespace path ::frlevel
}

# the converter's box (x0 y0 x1 y1 in um, rings and wells included) is read by the benches
proc frlevel::build::views {cell} {
    return [list [path build mag $cell.mag] [path build gds $cell.gds] [path build lef $cell.lef] \
        [path build area $cell.area]]
}

proc frlevel::magic {kit script log} {
    set rcfile [file join [kit_dir $kit] libs.tech magic $kit.magicrc]
    if {![file readable $rcfile]} {
        fail $rcfile "cannot be read"
    }
    if {[auto_execok magic] eq ""} {
        fail magic "is not on PATH"
    }
    set ::env(PDK) $kit
    set failed [catch {
        exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile $script \
            >& $log </dev/null
    } message options]
    return [expr {!$failed}]
}

proc frlevel::build {cell} {
    set cell_dir [path cells $cell]
    set cdl [file join $cell_dir $cell.cdl]
    set recipe [file join $cell_dir layout.tcl]

    # no view of an earlier build may outlive a failed one
    foreach view [build::views $cell] {
        file delete -force $view
    }

    if {![file isdirectory $cell_dir]} {
        fail $cell_dir "no such cell"
    }
    if {![file exists $cdl]} {
        fail $cdl "the cell has no CDL"
    }
    if {![file exists $recipe]} {
        fail $recipe "the cell has no layout recipe"
    }
    set slice [template::read [path template pad_slice.tcl]]
    set circuit [cdl::read $cdl $cell]

    set folder [path build work build $cell]
    file delete -force $folder
    file mkdir $folder
    # tap ties state a connection, not a cell to place
    set placed [dict filter [dict get $circuit instances] script {name instance} {
        expr {[dict get $instance master] ni {ptap1 ntap1}}
    }]
    if {[dict size $placed] > 0} {
        set plan [build::plan_array $cell $slice $circuit $recipe]
        set views [list [path build gds $cell.gds]]
        set body {
    source [file join $root tcl draw.tcl]
    frl::draw_array $cell $slice $plan $folder
}
    } else {
        set plan {}
        set views [build::views $cell]
        set body {
    source [file join $root tcl draw.tcl]
    frl::draw_cell $cell $slice $circuit $recipe
    frl::write_views $cell $folder
}
    }

    set driver [file join $folder draw.tcl]
    set channel [open $driver w]
    foreach {name value} [list root [path] cell $cell slice $slice circuit $circuit \
            recipe $recipe folder $folder plan $plan] {
        puts $channel [list set $name $value]
    }
    puts $channel "random seed 1"
    puts $channel "if {\[catch {$body} message\]} {"
    puts $channel "    puts stderr \"FRLEVEL-ERROR: \$message\""
    puts $channel "    exit 1"
    puts $channel "}"
    puts $channel "quit -noprompt"
    close $channel

    set log [file join $folder magic.log]
    set finished [magic [dict get $slice kit] $driver $log]
    set text [read_file $log]
    if {[regexp {FRLEVEL-ERROR: ([^\n]*)} $text -> message]} {
        if {[regexp {^(cells/[^:]+): (.*)$} $message -> file problem]} {
            fail $file $problem
        }
        fail $log "drawing stopped: $message"
    }
    if {!$finished} {
        fail $log "magic stopped with an error"
    }
    foreach view $views {
        set made [file join $folder [file tail $view]]
        if {![file exists $made] || [file size $made] == 0} {
            fail $made "magic wrote no [file extension $view] view; see $log"
        }
    }
    if {[file exists [file join $folder $cell.lef]]} {
        build::obstruct [file join $folder $cell.lef] $slice
    }
    foreach view $views {
        file mkdir [file dirname $view]
        file rename -force [file join $folder [file tail $view]] $view
    }
    puts "built [join [lmap view $views {expr {[file extension $view] eq ".area" ? [continue] : $view}}] {, }]"
    set area [path build area $cell.area]
    if {$area in $views} {
        lassign [read_file $area] x0 y0 x1 y1
        puts [format "converter %.2f um by %.2f um, %.1f um2 (rings and wells included)" \
            [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
    }
}

# an array cell: its instances abutted left to right in the recipe's order, and a
# label for each port on the pin of the first instance that it reaches
proc frlevel::build::plan_array {cell slice circuit recipe} {
    set order {}
    set child [interp create -safe]
    foreach name [$child eval {info commands}] {
        $child hide $name
    }
    $child alias place apply {{orderVar name args} {
        upvar #0 $orderVar order
        if {$args ni {{} mirrored}} {
            return -code error "place $name: the only option is 'mirrored'"
        }
        lappend order [list $name [expr {$args eq "mirrored"}]]
    }} ::frlevel::build::placing
    $child alias join apply {{joinsVar net args} {
        upvar #0 $joinsVar joins
        if {[llength $args] || $net in $joins} {
            return -code error "join takes one net, once"
        }
        lappend joins $net
    }} ::frlevel::build::joining
    variable placing {}
    variable joining {}
    set failed [catch {$child invokehidden source $recipe} message]
    interp delete $child
    if {$failed} {
        fail $recipe $message
    }
    variable placing
    variable joining
    set order $placing

    set instances [dict get $circuit instances]
    set placed {}
    set x 0.0
    set masters {}
    foreach entry $order {
        lassign $entry name mirrored
        if {![dict exists $instances $name]} {
            fail $recipe "the CDL has no instance $name"
        }
        set master [dict get $instances $name master]
        if {![dict exists $masters $master]} {
            dict set masters $master [master $master $slice]
        }
        set width [dict get $masters $master width]
        lappend placed [dict create name $name master $master mirrored $mirrored x $x width $width]
        set x [expr {$x + $width}]
    }
    dict for {name instance} $instances {
        if {[dict get $instance master] ni {ptap1 ntap1} && [lsearch -index 0 $order $name] < 0} {
            fail $recipe "instance $name of the CDL is not placed"
        }
    }

    # a label patch on a pin of the first placed instance that each port reaches
    set labels {}
    set index 0
    foreach port [dict get $circuit ports] {
        incr index
        set patch ""
        foreach instance $placed {
            set nets [dict get $instances [dict get $instance name] nets]
            set position [lsearch $nets $port]
            if {$position < 0} {
                continue
            }
            set info [dict get $masters [dict get $instance master]]
            set pin [lindex [dict get $info ports] $position]
            if {![dict exists $info pins $pin]} {
                continue
            }
            lassign [lindex [dict get $info pins $pin] 0] layer x0 y0 x1 y1
            if {[dict get $instance mirrored]} {
                set width [dict get $instance width]
                lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
            }
            set offset [dict get $instance x]
            set middle_x [expr {$offset + ($x0 + $x1) / 2.0}]
            set middle_y [expr {($y0 + $y1) / 2.0}]
            set half_x [expr {min(0.25, ($x1 - $x0) / 2.0)}]
            set half_y [expr {min(0.25, ($y1 - $y0) / 2.0)}]
            set patch [list $port [dict get $slice layers $layer] \
                [expr {$middle_x - $half_x}] [expr {$middle_y - $half_y}] \
                [expr {$middle_x + $half_x}] [expr {$middle_y + $half_y}] $index]
            break
        }
        if {$patch eq ""} {
            fail $recipe "port $port reaches no pin of a placed instance"
        }
        lappend labels $patch
    }

    # a joined net runs from the top-edge stub of each of its pins up a Metal3 column to a
    # Metal4 track of its own above the cells
    set routes {}
    set track_index 0
    foreach net $joining {
        incr track_index
        set track [expr {[dict get $slice height] + [dict get $slice sizes join_pitch] * $track_index}]
        set stubs {}
        foreach instance $placed {
            set nets [dict get $instances [dict get $instance name] nets]
            set info [dict get $masters [dict get $instance master]]
            foreach position [lsearch -all -exact $nets $net] {
                set pin [lindex [dict get $info ports] $position]
                if {![dict exists $info pins $pin]} {
                    continue
                }
                set stub ""
                foreach shape [dict get $info pins $pin] {
                    lassign $shape layer x0 y0 x1 y1
                    if {$layer eq "Metal3" && abs($y1 - [dict get $slice height]) < 1e-6} {
                        set stub [list $x0 $x1]
                    }
                }
                if {$stub eq ""} {
                    fail $recipe "join $net: pin $pin of [dict get $instance name] has no Metal3 stub at the top edge"
                }
                lassign $stub x0 x1
                if {[dict get $instance mirrored]} {
                    set width [dict get $instance width]
                    lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
                }
                lappend stubs [expr {[dict get $instance x] + ($x0 + $x1) / 2.0}]
            }
        }
        if {[llength $stubs] < 2} {
            fail $recipe "join $net: the net reaches [llength $stubs] pin of a placed instance, and a join needs two"
        }
        lappend routes [dict create net $net y $track stubs [lsort -real $stubs]]
    }
    return [dict create instances $placed labels $labels width $x \
        height [dict get $slice height] masters [dict keys $masters] routes $routes]
}

# size, port order and pin shapes of a kit pad cell or of a built slice
proc frlevel::build::master {name slice} {
    set own [path cells $name $name.cdl]
    if {[file exists $own]} {
        set lef [path build lef $name.lef]
        if {![file exists $lef]} {
            fail $lef "is missing: build $name before the array"
        }
        set ports [dict get [cdl::read $own $name] ports]
        set kind own
    } else {
        set lef [dict get $slice lef]
        set ports [cdl::ports [dict get $slice netlist] $name]
        set kind kit
    }
    set macro [template::read_macro $lef $name]
    return [dict create kind $kind width [dict get $macro width] ports $ports \
        pins [dict get $macro pins]]
}

# a pad's LEF obstructs its lower layers over the whole cell, so that the router
# takes no track through the slice; magic's own obstructions are replaced
proc frlevel::build::obstruct {lef slice} {
    set text [read_file $lef]
    set start [string first "\n  OBS\n" $text]
    set macro_end [string first "\nEND [file rootname [file tail $lef]]\n" $text]
    if {$macro_end < 0} {
        fail $lef "magic wrote no END of the macro"
    }
    if {$start < 0} {
        set start $macro_end
        set stop $macro_end
    } else {
        set stop [string first "\n  END\n" $text $start]
        if {$stop < 0 || $stop > $macro_end} {
            fail $lef "cannot find the end of the OBS section"
        }
        set stop [expr {$stop + 6}]
    }
    set width [format %.3f [dict get $slice width]]
    set height [format %.3f [dict get $slice height]]
    set block "\n  OBS\n"
    foreach layer [dict get $slice obstruct] {
        append block "    LAYER $layer ;\n      RECT 0.000 0.000 $width $height ;\n"
    }
    append block "  END"
    set text [string replace $text $start [expr {$stop - 1}] $block]
    set channel [open $lef w]
    puts -nonewline $channel $text
    close $channel
}
