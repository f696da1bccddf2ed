package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# rails as {layer y0 y1} in um, each spanning the whole width
proc rails_of {slice port} {
    set result {}
    foreach shape [dict get $slice rails $port] {
        lassign $shape layer x0 y0 x1 y1
        if {$x0 != 0 || $x1 != [dict get $slice width]} {
            return "rail $port on $layer does not span the slice"
        }
        lappend result [list $layer [format %.2f $y0] [format %.2f $y1]]
    }
    return [lsort $result]
}

set slice [frlevel::template::read [file join $root template pad_slice.tcl]]

test filler-size {the slice takes the size of sg13g2_Filler2000} -body {
    list [dict get $slice width] [dict get $slice height]
} -result {10.000 180.000}

test filler-iovss {IOVSS rails of the pad ring} -body {
    rails_of $slice IOVSS
} -result [lsort {
    {metal3 7.00 32.50} {metal3 34.50 60.00} {metal3 126.00 134.00}
    {metal4 7.00 32.50} {metal4 34.50 60.00} {metal4 126.00 134.00}
    {metal5 7.00 32.50} {metal5 34.50 60.00} {metal5 126.00 134.00}
    {metal6 7.00 32.50} {metal6 34.50 60.00} {metal6 126.00 134.00}
    {metal7 8.50 31.00} {metal7 36.00 58.50} {metal7 127.50 132.50}}]

test filler-vddh {VDDH rails of the pad ring} -body {
    rails_of $slice VDDH
} -result [lsort {
    {metal3 66.00 91.50} {metal3 93.50 119.00}
    {metal4 66.00 91.50} {metal4 93.50 119.00}
    {metal5 66.00 91.50} {metal5 93.50 119.00}
    {metal6 66.00 91.50} {metal6 93.50 119.00}
    {metal7 67.50 90.00} {metal7 95.00 117.50}}]

test filler-vss {VSS rails, with no TopMetal2} -body {
    rails_of $slice VSS
} -result [lsort {{metal3 140.00 158.00} {metal4 162.20 178.00} {metal5 160.00 178.00} {metal6 160.00 178.00}}]

test filler-vddl {VDDL rails, with no TopMetal2} -body {
    rails_of $slice VDDL
} -result [lsort {{metal3 160.00 178.00} {metal4 140.00 155.80} {metal5 140.00 158.00} {metal6 140.00 158.00}}]

test macro-missing {a macro that the LEF lacks stops the reader} -body {
    frlevel::template::read [template_with "macro sg13g2_Filler2000" "macro sg13g2_Filler2001"]
} -returnCodes error -match glob -result "*sg13g2_io.lef: has no macro sg13g2_Filler2001"

test garbled-size {a SIZE that cannot be read stops the reader} -body {
    with_pdk_root [fake_kit [file join $cases garbled_size.lef]] {
        frlevel::template::read [file join $root template pad_slice.tcl]
    }
} -returnCodes error -match glob -result "*sg13g2_io.lef: line 8: cannot read SIZE of sg13g2_Filler2000*"

test garbled-rect {a RECT with three numbers stops the reader} -body {
    with_pdk_root [fake_kit [file join $cases garbled_rect.lef]] {
        frlevel::template::read [file join $root template pad_slice.tcl]
    }
} -returnCodes error -match glob -result "*sg13g2_io.lef: line 12: cannot read RECT of sg13g2_Filler2000*"

test garbled-end {a macro cut off before its END stops the reader} -body {
    with_pdk_root [fake_kit [file join $cases cut_short.lef]] {
        frlevel::template::read [file join $root template pad_slice.tcl]
    }
} -returnCodes error -match glob -result "*sg13g2_io.lef: macro sg13g2_Filler2000 has no END sg13g2_Filler2000"

test pin-missing {a ring pin that the macro lacks stops the reader} -body {
    with_pdk_root [fake_kit [file join $cases no_iovss.lef]] {
        frlevel::template::read [file join $root template pad_slice.tcl]
    }
} -returnCodes error -match glob -result "*sg13g2_io.lef: macro sg13g2_Filler2000 has no pin iovss"

test kit-missing {a kit that is not installed stops the reader} -body {
    frlevel::template::read [template_with "kit ihp-sg13g2" "kit nokit"]
} -returnCodes error -match glob -result "*/nokit: kit nokit is not installed under PDK_ROOT"

test pdk-root-unset {an unset PDK_ROOT stops the reader} -body {
    with_pdk_root "" {
        frlevel::template::read [file join $root template pad_slice.tcl]
    }
} -returnCodes error -result "PDK_ROOT: is not set; it must name the folder that holds the process kits"

test unknown-statement {a statement the template does not know stops the reader} -body {
    frlevel::template::read [template_with "keepout 1.24" "keepaway 1.24"]
} -returnCodes error -match glob -result "*pad_slice.tcl: line *: invalid command name \"keepaway\""

test pin-outside {a pin outside the inner width stops the reader} -body {
    frlevel::template::read [template_with "pin Y 6.02" "pin Y 8.80"]
} -returnCodes error -match glob -result "*pad_slice.tcl: pin Y at x = 8.80 lies outside the slice's inner width"

cleanupTests
