package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set kit_gds [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io gds sg13g2_io.gds]
set pads {sg13g2_IOPadIn sg13g2_IOPadOut4mA sg13g2_Filler2000}

# the guard slice as the recipe draws it, built once
proc guard_gds {} {
    if {![info exists ::guard_gds] || ![file exists $::guard_gds]} {
        set folder [workspace frl_slice_guard]
        lassign [run_frlevel $folder build frl_slice_guard] code output
        if {$code} {
            error "build failed: $output"
        }
        set ::guard_gds [file join $folder build gds frl_slice_guard.gds]
    }
    return $::guard_gds
}

# exit code and output of the band check on a GDS
proc bands {gds {cell frl_slice_guard}} {
    set status [catch {exec python3 [file join $::root python bands.py] $gds $cell 10 $::kit_gds {*}$::pads 2>@1} \
        output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code $output]
}

# a copy of the guard slice with its bands changed by the case's edit script
proc edited_guard {change} {
    set copy [file join [scratch] $change.gds]
    exec python3 [file join $::cases bands edit.py] [guard_gds] $copy frl_slice_guard $change
    return $copy
}

test bands-built {the guard slice as built matches the bands of both pads and the filler at both edges} -body {
    bands [guard_gds]
} -result {0 {PASS frl_slice_guard: both tap bands at both edges match sg13g2_IOPadIn, sg13g2_IOPadOut4mA, sg13g2_Filler2000, on VDDH and IOVSS}}

test bands-no-contacts {a copy without the p-tap band's contacts fails at both edges} -body {
    lassign [bands [edited_guard contacts]] code output
    list $code [regexp -all -line {^FAIL .*ptap band.*contacts leave 75.17 um} $output]
} -result {1 6}

test bands-shifted {a copy with every band 1 um above the pads' height fails} -body {
    lassign [bands [edited_guard shift]] code output
    list $code [regexp -line {^FAIL frl_slice_guard: left edge, ntap band 5.38 to 61.62: NWell does not cover} $output] \
        [regexp -line {^FAIL frl_slice_guard: right edge, ptap band 64.82 to 140.35: Activ does not cover} $output]
} -result {1 1 1}

test bands-missing-gds {a GDS that is not there stops the check} -body {
    lassign [bands [file join [scratch] none.gds]] code output
    list $code [string match {band check: *none.gds: cannot be read*} $output]
} -result {2 1}

test bands-garbled-gds {a file that is no GDS stops the check} -body {
    set file [file join [scratch] garbled.gds]
    frlevel::write_file $file "not a stream file\n"
    lassign [bands $file] code output
    list $code [string match {band check: *garbled.gds: cannot be read*} $output]
} -result {2 1}

test bands-missing-cell {a GDS without the cell stops the check} -body {
    bands [guard_gds] frl_slice_none
} -match glob -result {2 {band check: *frl_slice_guard.gds: no cell frl_slice_none*}}


test bands-no-vias {a copy whose n-tap band has no via to its column is on no rail's net} -body {
    lassign [bands [edited_guard vias]] code output
    list $code [regexp -line {^FAIL frl_slice_guard: ntap band 5.38 to 61.62 is on \S+, not VDDH$} $output] \
        [regexp -line {ptap band.* not IOVSS} $output]
} -result {1 1 0}

cleanupTests
