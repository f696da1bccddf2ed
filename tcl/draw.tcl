# drawing procedures, sourced inside magic by the build driver (doc/layout.rst)

namespace eval frl {
    variable slice {}
    variable circuit {}
    variable cell ""
    variable columns {}
    variable groups {}
    variable bridges {}
    variable links {}
    variable bands {}
    variable rails {}
}

# um to magic's internal units (0.005 um)
proc frl::i {um} {
    return [expr {int(round($um * 200.0))}]
}

proc frl::size {key} {
    variable slice
    return [dict get $slice sizes $key]
}

proc frl::paint_box {layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    paint $layer
}

proc frl::stop {message} {
    variable cell
    return -code error "cells/$cell/layout.tcl: $message"
}

# recipe commands

proc frl::column {net args} {
    variable columns
    foreach x $args {
        if {![string is double -strict $x]} {
            stop "column $net: '$x' is not a number"
        }
        # another net may take the same x, and the drawing then keeps their Metal2 apart
        # in y (draw_columns); any other place keeps the Metal2 space
        dict for {other places} $columns {
            foreach place $places {
                if {$other eq $net && abs($place - $x) < 1e-6} {
                    stop "column $net at $x is given twice"
                }
                if {$other ne $net && abs($place - $x) < 1e-6} {
                    continue
                }
                if {abs($place - $x) < [size column] + 0.21 - 1e-6} {
                    stop "column $net at $x is too close to column $other at $place"
                }
            }
        }
        dict lappend columns $net $x
    }
}

proc frl::group {name kind devices args} {
    variable groups
    variable circuit
    if {$kind ni {nmos pmos}} {
        stop "group $name: kind must be nmos or pmos"
    }
    set group [dict create name $name kind $kind devices $devices top ""]
    foreach {option value} $args {
        switch -- $option {
            -top { dict set group top $value }
            default { stop "group $name: unknown option $option" }
        }
    }
    set oxide ""
    foreach device $devices {
        if {![dict exists $circuit devices $device]} {
            stop "group $name: the CDL has no transistor $device"
        }
        foreach other $groups {
            if {$device in [dict get $other devices]} {
                stop "group $name: $device is already in group [dict get $other name]"
            }
        }
        # a finger off the drawing grid gives pieces that extraction cannot join
        set finger [expr {[dict get $circuit devices $device w] / [dict get $circuit devices $device nf]}]
        if {abs($finger * 200.0 - round($finger * 200.0)) > 1e-6} {
            stop [format "group %s: %s has fingers of %.4f um, off the 0.005 um grid; choose w and ng so that w/ng is a multiple of 0.005 um" $name $device $finger]
        }
        set model [dict get $circuit devices $device model]
        regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model -> thickness type
        if {$type ne $kind} {
            stop "group $name holds $kind, but $device is $model"
        }
        if {$oxide ne "" && $oxide ne $thickness} {
            stop "group $name mixes thin and thick oxide"
        }
        set oxide $thickness
    }
    dict set group oxide $oxide
    lappend groups $group
}

# band NET KIND Y0 Y1 X ...: a tap band across the whole slice width, ntap in NWell or
# ptap, under Metal1, joined to the nearest Metal3 rail of NET by a Metal2 column at
# each X
proc frl::band {net kind y0 y1 args} {
    variable bands
    variable slice
    if {$kind ni {ntap ptap}} {
        stop "band $net: kind must be ntap or ptap"
    }
    if {![dict exists $slice rails $net]} {
        stop "band $net: $net is no rail of the slice"
    }
    if {!($y0 < $y1)} {
        stop "band $net: $y0 is not below $y1"
    }
    if {![llength $args]} {
        stop "band $net: give the x of at least one column to its rail"
    }
    lappend bands [dict create net $net kind $kind y0 $y0 y1 $y1 columns $args]
}

# rail NET: every column of NET reaches the nearest Metal3 rail of NET, for a net that
# no ring carries there, such as the gates of a MOS capacitor
proc frl::rail {net} {
    variable rails
    variable slice
    if {![dict exists $slice rails $net]} {
        stop "rail $net: $net is no rail of the slice"
    }
    lappend rails $net
}

proc frl::bridge {net below} {
    variable bridges
    lappend bridges [list $net $below]
}

# geometry of one transistor row, with the transistor turned so that w runs along x

proc frl::row_length {device} {
    set nf [dict get $device nf]
    set l [dict get $device l]
    return [expr {$nf * $l + ($nf - 1) * 0.38 + 0.68}]
}

# the column of a net that a terminal takes: the leftmost one at or right of limit
proc frl::column_of {net {limit -1e9} {upto 1e9}} {
    variable columns
    if {![dict exists $columns $net]} {
        stop "net $net has no column"
    }
    foreach x [lsort -real [dict get $columns $net]] {
        if {$x >= $limit - 1e-6 && $x <= $upto + 1e-6} {
            return $x
        }
    }
    return ""
}

# connectivity of the drawn wiring, to stop on a net left in pieces
proc frl::link {a b} {
    variable links
    lappend links [list $a $b]
}

proc frl::find {parentVar node} {
    upvar 1 $parentVar parent
    while {[dict exists $parent $node] && [dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

proc frl::check_nets {} {
    variable links
    variable circuit
    set parent {}
    foreach pair $links {
        lassign $pair a b
        foreach node [list $a $b] {
            if {![dict exists $parent $node]} {
                dict set parent $node $node
            }
        }
        set root_a [find parent $a]
        set root_b [find parent $b]
        if {$root_a ne $root_b} {
            dict set parent $root_a $root_b
        }
    }
    set terminals {}
    dict for {name device} [dict get $circuit devices] {
        foreach terminal {d g s} {
            dict lappend terminals [dict get $device $terminal] "$name.$terminal"
        }
    }
    dict for {net list} $terminals {
        set roots {}
        foreach terminal $list {
            if {![dict exists $parent $terminal]} {
                stop "terminal $terminal of net $net is not wired"
            }
            set root [find parent $terminal]
            if {$root ni $roots} {
                lappend roots $root
            }
        }
        if {[llength $roots] > 1} {
            stop "net $net is drawn in [llength $roots] pieces; give it a bridge"
        }
    }
}

# layout of every group: rings, rows and the places of vias

proc frl::margin {group} {
    return [size margin_[dict get $group kind]_[dict get $group oxide]]
}

proc frl::ring_net {group} {
    variable slice
    variable circuit
    if {[dict get $group kind] eq "nmos"} {
        set net [dict get $slice taps substrate]
    } else {
        set net ""
    }
    foreach name [dict get $group devices] {
        set device [dict get $circuit devices $name]
        set bulk [dict get $device b]
        if {$net eq ""} {
            set net $bulk
        }
        if {$bulk ne $net} {
            stop "group [dict get $group name]: $name has its bulk on $bulk, the ring is on $net"
        }

        # a well sits on the supply of the sources it holds; a PMOS between two inner
        # nets (a diode above a pull-down) takes the well of the group it is placed in
        if {[dict get $group kind] eq "pmos" && [dict get $slice taps well] eq "source"
            && $bulk ni [list [dict get $device s] [dict get $device d]]} {
            if {[dict get $device s] in [dict get $circuit ports] || [dict get $device d] in [dict get $circuit ports]} {
                stop "group [dict get $group name]: the well of $name is on $bulk, which is not its source"
            }
            lappend inner $name
        } elseif {[dict get $group kind] eq "pmos"} {
            set sourced 1
        }
    }

    # so the well must also be the source of a device of its own group
    if {[info exists inner] && ![info exists sourced]} {
        stop "group [dict get $group name]: the well of [join $inner {, }] is on $net, which no PMOS of the group takes as its source"
    }
    return $net
}

proc frl::place_groups {} {
    variable groups
    variable slice
    variable circuit
    set width [dict get $slice width]
    set keepout [dict get $slice keepout]
    set ring [size ring]
    set clear [size clear]
    set previous ""
    set placed {}
    foreach group $groups {
        set margin [margin $group]
        set net [ring_net $group]
        dict set group net $net

        # outer edge: well for p groups, implant or thick oxide for n groups
        if {$previous ne ""} {
            set gap [size group_gap]
            if {[dict get $group kind] eq "pmos" && [dict get $previous kind] eq "pmos"
                && [dict get $group net] ne [dict get $previous net]} {
                set gap [size well_gap]
            }
            set lowest [expr {[dict get $previous bottom] - $gap}]
        }
        if {[dict get $group top] ne ""} {
            set top [dict get $group top]
            if {$previous ne "" && $top > $lowest + 1e-6} {
                stop [format "group %s: its top at %.2f is above %.2f, where group %s leaves room" \
                    [dict get $group name] $top $lowest [dict get $previous name]]
            }
        } elseif {$previous eq ""} {
            set top [size top]
        } else {
            set top $lowest
        }

        # a well keeps clear of the pads' wells that cross the side edges, which reach
        # into the slice; as a different net, vertically only
        if {[dict get $group kind] eq "pmos"} {
            set height [expr {2 * ($margin + $ring + $clear) - [size row_gap]}]
            foreach name [dict get $group devices] {
                set height [expr {$height + [row_length [dict get $circuit devices $name]] + [size row_gap]}]
            }
            set moved 1
            while {$moved} {
                set moved 0
                foreach edge [dict get $slice edges] {
                    lassign $edge layer low high
                    if {$layer ne "nwell"} {
                        continue
                    }
                    set low [expr {$low - [size edge_well_clear]}]
                    set high [expr {$high + [size edge_well_clear]}]
                    if {$top > $low && $top - $height < $high} {
                        set top $low
                        set moved 1
                    }
                }
            }
        }
        set ring_x0 [expr {$keepout + $margin}]
        set ring_x1 [expr {$width - $keepout - $margin}]
        set ring_top [expr {$top - $margin}]
        set inner_x0 [expr {$ring_x0 + $ring}]
        set inner_x1 [expr {$ring_x1 - $ring}]

        set y [expr {$ring_top - $ring - $clear}]
        set rows {}
        foreach name [dict get $group devices] {
            set device [dict get $circuit devices $name]
            set length [row_length $device]
            set finger [expr {[dict get $device w] / [dict get $device nf]}]

            # gate column, then the diffusion right of it
            set gate_x [column_of [dict get $device g]]
            set pad [expr {[size gate_pad] / 2.0}]
            if {$gate_x - $pad - 0.18 < $inner_x0 - 1e-6} {
                stop "$name: gate column [dict get $device g] at $gate_x is too close to the ring"
            }
            set left [expr {$gate_x + [size gate_to_diff]}]
            set right [expr {$left + $finger}]
            if {$right > $inner_x1 - $clear + 1e-6} {
                stop "$name: [format %.2f $finger] um of finger does not fit right of its gate column; use more fingers"
            }
            lappend rows [dict create name $name top $y bottom [expr {$y - $length}] \
                left $left right $right length $length finger $finger]
            set y [expr {$y - $length - [size row_gap]}]
        }
        set ring_bottom [expr {$y + [size row_gap] - $clear - $ring}]
        dict set group rows $rows
        dict set group ring [list $ring_x0 $ring_bottom $ring_x1 $ring_top]
        dict set group outer [list [expr {$ring_x0 - $margin}] [expr {$ring_bottom - $margin}] \
            [expr {$ring_x1 + $margin}] $top]
        dict set group bottom [expr {$ring_bottom - $margin}]
        lappend placed $group
        set previous $group
    }
    set groups $placed
}

# drawing

proc frl::draw_ring {group} {
    lassign [dict get $group ring] x0 y0 x1 y1
    set ring [size ring]
    set cut [size cut]
    set inset [expr {($ring - $cut) / 2.0}]
    set hv [expr {[dict get $group oxide] eq "hv" ? "hv" : ""}]
    if {[dict get $group kind] eq "nmos"} {
        set diffusion ${hv}psd
        set contact ${hv}psc
    } else {
        set diffusion ${hv}nsd
        set contact ${hv}nsc
    }
    foreach side [list \
            [list $x0 $y0 $x1 [expr {$y0 + $ring}]] \
            [list $x0 [expr {$y1 - $ring}] $x1 $y1] \
            [list $x0 $y0 [expr {$x0 + $ring}] $y1] \
            [list [expr {$x1 - $ring}] $y0 $x1 $y1]] {
        lassign $side a b c d
        paint_box $diffusion $a $b $c $d
        paint_box metal1 $a $b $c $d
    }
    foreach side [list \
            [list [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y0 + $inset + $cut}]] \
            [list [expr {$x0 + $inset}] [expr {$y1 - $inset - $cut}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]] \
            [list [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + $inset + $cut}] [expr {$y1 - $inset}]] \
            [list [expr {$x1 - $inset - $cut}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]]] {
        paint_box $contact {*}$side
    }
    if {[dict get $group kind] eq "pmos"} {
        paint_box nwell {*}[dict get $group outer]
    }
}

proc frl::via1 {x y} {
    set half [expr {[size column] / 2.0}]
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc frl::via2 {x y} {
    set half [expr {[size column] / 2.0}]
    paint_box via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# remember a via on a column, so that the column spans it
proc frl::on_column {net x y} {
    variable spans
    set key [list $net $x]
    if {![dict exists $spans $key]} {
        dict set spans $key [list $y $y]
    }
    lassign [dict get $spans $key] low high
    dict set spans $key [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

proc frl::draw_device {name device x y} {
    set model [dict get $device model]
    set nf [dict get $device nf]
    set finger [expr {[dict get $device w] / $nf}]
    box values [i $x] [i $y] [i $x] [i $y]
    magic::gencell sg13g2::$model $name w [format %.3f $finger] l [format %.3f [dict get $device l]] \
        nf $nf m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    clockwise 90
    lassign [box values] a b c d
    move to [expr {[i $x] - ($c - $a) / 2}] [expr {[i $y] - ($d - $b) / 2}]
    select clear
}

proc frl::draw_rows {group} {
    variable circuit
    set net [dict get $group net]
    lassign [dict get $group ring] ring_x0 ring_y0 ring_x1 ring_y1
    set ring_inner [expr {$ring_x1 - [size ring]}]
    set pad [expr {[size gate_pad] / 2.0}]
    foreach row [dict get $group rows] {
        set name [dict get $row name]
        set device [dict get $circuit devices $name]
        set l [dict get $device l]
        set nf [dict get $device nf]
        set left [dict get $row left]
        set right [dict get $row right]
        set bottom [dict get $row bottom]
        draw_device $name $device [expr {($left + $right) / 2.0}] [expr {$bottom + [dict get $row length] / 2.0}]

        # gates: poly to the left, contact under the gate column
        set gate [dict get $device g]
        set gate_x [column_of $gate]
        for {set finger 0} {$finger < $nf} {incr finger} {
            set gy [expr {$bottom + 0.34 + $l / 2.0 + $finger * ($l + 0.38)}]
            set half_l [expr {$l / 2.0}]
            paint_box poly [expr {$gate_x - 0.15}] [expr {$gy - $half_l}] [expr {$left - 0.1}] [expr {$gy + $half_l}]
            paint_box poly [expr {$gate_x - 0.15}] [expr {$gy - 0.15}] [expr {$gate_x + 0.15}] [expr {$gy + 0.15}]
            paint_box pc [expr {$gate_x - 0.08}] [expr {$gy - 0.08}] [expr {$gate_x + 0.08}] [expr {$gy + 0.08}]
            paint_box metal1 [expr {$gate_x - $pad}] [expr {$gy - $pad}] [expr {$gate_x + $pad}] [expr {$gy + $pad}]
            via1 $gate_x $gy
            on_column $gate $gate_x $gy
            link "$name.g" [list $gate $gate_x]
        }

        # source and drain strips: even strips are the source, odd ones the drain
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set terminal [expr {$strip % 2 ? "d" : "s"}]
            set strip_net [dict get $device $terminal]
            set sy [expr {$bottom + 0.15 + $strip * ($l + 0.38)}]
            set y0 [expr {$sy - 0.13}]
            set y1 [expr {$sy + 0.13}]
            if {$strip_net eq $net} {
                paint_box metal1 [expr {$right - 0.07}] $y0 $ring_inner $y1
                link "$name.$terminal" [list ring [dict get $group name]]
                continue
            }
            set x [column_of $strip_net [expr {$left + 0.22}] [expr {$ring_inner - 0.33}]]
            if {$x eq ""} {
                stop "$name: net $strip_net has no column between [format %.2f [expr {$left + 0.22}]] and [format %.2f [expr {$ring_inner - 0.33}]]"
            }
            if {$x + 0.15 > $right - 0.07} {
                paint_box metal1 [expr {$right - 0.07}] $y0 [expr {$x + 0.15}] $y1
            }
            via1 $x $sy
            on_column $strip_net $x $sy
            link "$name.$terminal" [list $strip_net $x]
        }
    }
}

proc frl::draw_bridges {} {
    variable bridges
    variable groups
    set used {}
    foreach bridge $bridges {
        lassign $bridge net below
        set found 0
        foreach group $groups {
            set rows [dict get $group rows]
            for {set index 0} {$index < [llength $rows]} {incr index} {
                if {[dict get [lindex $rows $index] name] eq $below} {
                    set found 1
                    if {$index == [llength $rows] - 1} {
                        stop "bridge $net: $below is the last row of its group, with no gap below it"
                    }
                    set y [expr {[dict get [lindex $rows $index] bottom] - [size row_gap] / 2.0}]
                }
            }
        }
        if {!$found} {
            stop "bridge $net: no row $below"
        }
        variable columns
        set places [lsort -real [dict get $columns $net]]
        if {[llength $places] < 2} {
            stop "bridge $net: the net has one column"
        }
        set x0 [lindex $places 0]
        set x1 [lindex $places end]
        if {![dict exists $used $y]} {
            dict set used $y {}
        }
        foreach other [dict get $used $y] {
            lassign $other a b
            if {$x0 < $b + 0.5 && $x1 > $a - 0.5} {
                stop "bridge $net below $below crosses another bridge in the same gap"
            }
        }
        dict lappend used $y [list $x0 $x1]
        paint_box metal1 [expr {$x0 - 0.15}] [expr {$y - 0.13}] [expr {$x1 + 0.15}] [expr {$y + 0.13}]
        foreach x $places {
            via1 $x $y
            on_column $net $x $y
            link [list $net $x0] [list $net $x]
        }
    }
}

# each ring reaches the nearest Metal3 shape of its net's rail through its net's column
# the y range of the Metal3 rail of a net nearest to a span in y
proc frl::nearest_rail {net low high} {
    variable slice
    set best ""
    foreach shape [dict get $slice rails $net] {
        lassign $shape layer a b c d
        if {$layer ne "metal3"} {
            continue
        }
        set distance [expr {$b > $high ? $b - $high : ($d < $low ? $low - $d : 0)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $b $d]
        }
    }
    if {$best eq ""} {
        stop "net $net has no Metal3 rail"
    }
    return [lrange $best 1 2]
}

proc frl::draw_supplies {} {
    variable groups
    variable slice
    foreach group $groups {
        set net [dict get $group net]
        lassign [dict get $group ring] x0 y0 x1 y1
        set x [column_of $net [expr {$x0 + 0.4}] [expr {$x1 - 0.4}]]
        if {$x eq ""} {
            stop "group [dict get $group name]: net $net has no column over its ring"
        }
        lassign [nearest_rail $net $y0 $y1] rail_y0 rail_y1
        set inset [size rail_via_inset]
        set half [expr {[size ring] / 2.0}]
        if {$rail_y0 >= $y1 - $half} {
            set ring_y [expr {$y1 - $half}]
        } elseif {$rail_y1 <= $y0 + $half} {
            set ring_y [expr {$y0 + $half}]
        } else {
            set ring_y [expr {$y1 - $half}]
        }
        set rail_y [expr {min(max($ring_y, $rail_y0 + $inset), $rail_y1 - $inset)}]
        if {abs($rail_y - $ring_y) < 0.5} {
            set rail_y [expr {$ring_y - 0.5 >= $rail_y0 + $inset ? $ring_y - 0.5 : $ring_y + 0.5}]
        }
        via1 $x $ring_y
        via2 $x $rail_y
        on_column $net $x $ring_y
        on_column $net $x $rail_y
        link [list ring [dict get $group name]] [list $net $x]
    }
}

# each column from its lowest to its highest via; columns of two nets at one x must
# keep the Metal2 space apart in y
proc frl::draw_columns {} {
    variable spans
    set half [expr {[size column] / 2.0}]
    set drawn {}
    dict for {key span} $spans {
        lassign $key net x
        lassign $span low high
        set low [expr {$low - 0.15}]
        set high [expr {$high + 0.15}]
        if {$high - $low < 0.8} {
            set middle [expr {($low + $high) / 2.0}]
            set low [expr {$middle - 0.4}]
            set high [expr {$middle + 0.4}]
        }
        foreach other $drawn {
            lassign $other other_net other_x other_low other_high
            if {abs($other_x - $x) < 1e-6 && $low < $other_high + 0.21 - 1e-6 && $high > $other_low - 0.21 + 1e-6} {
                stop [format "columns %s and %s at x = %.2f overlap in y (%.2f to %.2f against %.2f to %.2f); give one of them another x" \
                    $other_net $net $x $other_low $other_high $low $high]
            }
        }
        lappend drawn [list $net $x $low $high]
        paint_box metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }
}

# frame: rails on the upper metals, signal pins at the top edge, port labels

# magic keeps one label of a name per rectangle, whatever its layer, and a point label's
# port is all that connects to it; so a rail takes a rectangle label, and a point label
# only where its net has labelled that rectangle on a lower layer, which no via joins
proc frl::port_label {name layer x0 y0 x1 y1 index direction use} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    label $name c $layer
    port make $index
    port class $direction
    port use $use
}

proc frl::draw_frame {} {
    variable slice
    variable circuit
    variable labels {}
    set labelled {}
    set index 0
    foreach port [dict get $circuit ports] {
        incr index
        if {[dict exists $slice rails $port]} {
            set use [expr {[string match *SS $port] ? "ground" : "power"}]
            foreach shape [dict get $slice rails $port] {
                lassign $shape layer x0 y0 x1 y1
                paint_box $layer $x0 $y0 $x1 $y1
                set key [list $port $x0 $y0 $x1 $y1]
                if {[dict exists $labelled $key]} {
                    set x [expr {0.3 + 0.3 * ([llength $labels] % 30)}]
                    set y [expr {($y0 + $y1) / 2.0}]
                    lappend labels [list $port $layer $x $y $x $y $index inout $use]
                } else {
                    dict set labelled $key 1
                    lappend labels [list $port $layer $x0 $y0 $x1 $y1 $index inout $use]
                }
            }
        } elseif {[dict exists $slice pins $port]} {
            set x [dict get $slice pins $port]
            if {[column_of $port $x $x] eq ""} {
                stop "pin $port needs a column at the template's x = $x"
            }
            set height [dict get $slice height]
            set shape [dict get $slice pinshape]
            set stub [dict get $slice pinstub]
            set half [expr {[dict get $shape width] / 2.0}]
            set stub_half [expr {[dict get $stub width] / 2.0}]
            paint_box [dict get $shape layer] [expr {$x - $half}] [dict get $shape bottom] [expr {$x + $half}] $height
            paint_box [dict get $stub layer] [expr {$x - $stub_half}] [dict get $stub bottom] [expr {$x + $stub_half}] $height
            set via_y [expr {([dict get $stub bottom] + $height) / 2.0}]
            via2 $x $via_y
            on_column $port $x [dict get $shape bottom]
            link [list pin $port] [list $port $x]
            set direction [expr {$port in {Y} ? "output" : "input"}]
            lappend labels [list $port [dict get $shape layer] [expr {$x - $half}] [dict get $shape bottom] [expr {$x + $half}] $height $index $direction signal]
            lappend labels [list $port [dict get $stub layer] [expr {$x - $stub_half}] [dict get $stub bottom] [expr {$x + $stub_half}] $height $index $direction signal]
        } else {
            stop "port $port is neither a rail nor a pin of the template"
        }
    }
}

# each column of a railed net runs on from its span to a via inside the nearest Metal3
# rail of its net
proc frl::draw_rails {} {
    variable rails
    variable spans
    variable slice
    foreach net $rails {
        set found 0
        dict for {key span} $spans {
            lassign $key column_net x
            if {$column_net ne $net} {
                continue
            }
            set found 1
            lassign $span low high
            lassign [nearest_rail $net $low $high] rail_y0 rail_y1
            set inset [size rail_via_inset]
            set rail_y [expr {$rail_y0 >= $high ? $rail_y0 + $inset : ($rail_y1 <= $low ? $rail_y1 - $inset : ($rail_y0 + $rail_y1) / 2.0)}]
            via2 $x $rail_y
            on_column $net $x $rail_y
        }
        if {!$found} {
            stop "rail $net: $net has no column to run to its rail"
        }
    }
}

# bands: diffusion and Metal1 from edge to edge, contact strips in from each edge and at
# every column, the well of an n-tap band reaching its margin past the diffusion on every
# side, past the side edges too as on the kit's pads, and
# each column from a via inside the band to a via inside the nearest Metal3 rail of its net
proc frl::draw_bands {} {
    variable bands
    variable slice
    set width [dict get $slice width]
    set cut [size cut]
    set edge_contact [size band_contact]
    foreach band $bands {
        set y0 [dict get $band y0]
        set y1 [dict get $band y1]
        set net [dict get $band net]
        if {[dict get $band kind] eq "ntap"} {
            set margin [size band_well]
            paint_box nwell [expr {-$margin}] [expr {$y0 - $margin}] [expr {$width + $margin}] [expr {$y1 + $margin}]
            set diffusion nsd
            set contact nsc
        } else {
            set diffusion psd
            set contact psc
        }
        paint_box $diffusion 0 $y0 $width $y1
        paint_box metal1 0 $y0 $width $y1
        set inset [expr {$cut / 2.0 + 0.08}]
        set strips [list $edge_contact [expr {$width - $edge_contact}] {*}[dict get $band columns]]
        foreach x $strips {
            paint_box $contact [expr {$x - $cut / 2.0}] [expr {$y0 + $inset}] [expr {$x + $cut / 2.0}] [expr {$y1 - $inset}]
        }

        lassign [nearest_rail $net $y0 $y1] rail_y0 rail_y1
        set inset [size rail_via_inset]
        if {$rail_y0 >= $y1} {
            set band_y [expr {$y1 - $inset}]
            set rail_y [expr {$rail_y0 + $inset}]
        } elseif {$rail_y1 <= $y0} {
            set band_y [expr {$y0 + $inset}]
            set rail_y [expr {$rail_y1 - $inset}]
        } else {
            set rail_y [expr {(max($y0, $rail_y0) + min($y1, $rail_y1)) / 2.0}]
            set band_y [expr {$rail_y - 0.5}]
        }
        foreach x [dict get $band columns] {
            via1 $x $band_y
            via2 $x $rail_y
            on_column $net $x $band_y
            on_column $net $x $rail_y
        }
    }
}

# magic writes pSD 0.03 um past a p-tap's diffusion, and the pads' p-tap band has it
# band_implant past the diffusion and past the side edges; a mask hint adds the rest
proc frl::implant_hints {} {
    variable bands
    variable slice
    set margin [size band_implant]
    set boxes {}
    foreach band $bands {
        if {[dict get $band kind] eq "ptap"} {
            lappend boxes [i [expr {-$margin}]] [i [expr {[dict get $band y0] - $margin}]] \
                [i [expr {[dict get $slice width] + $margin}]] [i [expr {[dict get $band y1] + $margin}]]
        }
    }
    if {[llength $boxes]} {
        property MASKHINTS_PSD [join $boxes " "]
    }
}

# converter area: bounding box of the groups' rings and wells, or of the bands where the
# slice has no devices
proc frl::converter_box {} {
    variable groups
    variable bands
    variable slice
    if {![llength $groups] && [llength $bands]} {
        set low [tcl::mathfunc::min {*}[lmap band $bands {
            expr {[dict get $band y0] - ([dict get $band kind] eq "ntap" ? [size band_well] : 0)}
        }]]
        set high [tcl::mathfunc::max {*}[lmap band $bands {
            expr {[dict get $band y1] + ([dict get $band kind] eq "ntap" ? [size band_well] : 0)}
        }]]
        return [list 0 $low [dict get $slice width] $high]
    }
    set box ""
    foreach group $groups {
        lassign [dict get $group outer] x0 y0 x1 y1
        if {$box eq ""} {
            set box [list $x0 $y0 $x1 $y1]
        } else {
            lassign $box a b c d
            set box [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
        }
    }
    return $box
}

proc frl::draw_cell {name slice_dict circuit_dict recipe} {
    variable slice $slice_dict
    variable circuit $circuit_dict
    variable cell $name
    variable spans {}
    namespace eval ::frl [list source $recipe]

    units internal
    load ${name}_draft
    place_groups
    variable groups
    foreach group $groups {
        draw_ring $group
        draw_rows $group
    }
    draw_bridges
    draw_supplies
    draw_rails
    draw_bands
    draw_frame
    draw_columns
    check_nets
}

# flatten the generated transistors into the cell, label the ports and write the views
proc frl::write_views {name folder} {
    variable slice
    variable labels
    flatten $name
    load $name
    foreach entry $labels {
        port_label {*}$entry
    }
    implant_hints
    set width [i [dict get $slice width]]
    set height [i [dict get $slice height]]
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass BLOCK
    property LEFsymmetry "X Y R90"
    cd $folder
    save $name
    gds write $name.gds
    lef write $name.lef -hide
    set channel [open $name.area w]
    puts $channel [converter_box]
    close $channel
}

# an array of kit pad cells and slices, abutted at y = 0
proc frl::draw_array {name slice_dict plan folder} {
    variable slice $slice_dict
    units internal

    # kit cells stay as the kit ships them: readonly cells are written from its own GDS
    gds readonly true
    gds read [dict get $slice gds]
    foreach master [dict get $plan masters] {
        if {[file exists [file join $::root build mag $master.mag]]} {
            load [file join $::root build mag $master]
        }
    }

    cellname create $name
    load $name
    foreach instance [dict get $plan instances] {
        set master [dict get $instance master]
        load $master -silent
        if {[catch {property FIXED_BBOX} abutment] || $abutment eq ""} {
            set abutment [box values]
        }
        lassign $abutment x0 y0 x1 y1
        load $name
        set x [i [dict get $instance x]]
        box values $x 0 $x 0

        # placed by the abutment box: the kit pads' NWell reaches past their edges
        if {[dict get $instance mirrored]} {
            getcell $master h child $x1 $y0 parent $x 0
        } else {
            getcell $master child $x0 $y0 parent $x 0
        }
        identify [dict get $instance name]
        select clear
    }

    # joins: a Metal3 column up from each pin's stub, a via and a Metal4 track over them
    set half [expr {[size join_width] / 2.0}]
    set stub_bottom [dict get $slice pinstub bottom]
    foreach route [dict get $plan routes] {
        set y [dict get $route y]
        set stubs [dict get $route stubs]
        foreach x $stubs {
            paint_box metal3 [expr {$x - $half}] $stub_bottom [expr {$x + $half}] [expr {$y + $half}]
            paint_box via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        paint_box metal4 [expr {[lindex $stubs 0] - $half}] [expr {$y - $half}] [expr {[lindex $stubs end] + $half}] [expr {$y + $half}]
    }

    # labels sit on small patches wholly inside a placed cell's metal
    foreach label [dict get $plan labels] {
        lassign $label port layer x0 y0 x1 y1 index
        paint_box $layer $x0 $y0 $x1 $y1
        label $port c $layer
        port make $index
        port class inout
    }
    property FIXED_BBOX "0 0 [i [dict get $plan width]] [i [dict get $plan height]]"
    cd $folder
    gds write $name.gds
}
