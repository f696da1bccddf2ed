package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set deck [file join $root benches idcvs_interrupt.sp]

# the deck run once, its figures as a dict
proc interrupt_run {deck} {
    set folder [scratch]
    frlevel::write_file [file join $folder .spiceinit] [frlevel::size::spiceinit ihp-sg13g2]
    set here [pwd]
    cd $folder
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b $deck 2>@1} log]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $log"
    }
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![frlevel::finite $value]} {
                error "$name = $value is no number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

test interrupt-widths {the deck's MP4 and MP1 are those of the cell's CDL} -body {
    set circuit [frlevel::cdl::read [file join $root cells frl_lsup_idcvs frl_lsup_idcvs.cdl] frl_lsup_idcvs]
    regexp {\.param w_mp4=(\S+)u w_mp1=(\S+)u} [frlevel::read_file $deck] -> mp4 mp1
    list [expr {abs($mp4 - [dict get $circuit devices MP4 w]) < 1e-9}] \
        [expr {abs($mp1 - [dict get $circuit devices MP1 w]) < 1e-9}] \
        [dict get $circuit devices MP4 l] [dict get $circuit devices MP4 g] [dict get $circuit devices MP1 s]
} -result {1 1 0.5 A I_N}

# MP4 alone against the hand figure: its current with the gate at VDDL over the current
# with the gate at VSS lies between the square law, (VDDH - VDDL - VT)^2 / (VDDH - VT)^2,
# and the fully velocity-saturated law, the same ratio to the first power
test interrupt-hand {MP4's interrupted share lies between the square law and the linear law of its threshold} -body {
    set figures [interrupt_run $deck]
    set vth [dict get $figures mp4_vth_v]
    set square [expr {((3.3 - 1.2 - $vth) / (3.3 - $vth)) ** 2}]
    set linear [expr {(3.3 - 1.2 - $vth) / (3.3 - $vth)}]
    set ratio [dict get $figures mp4_ratio]
    list [expr {$vth > 0.4 && $vth < 0.9}] [expr {$ratio > $square && $ratio < $linear}] \
        [expr {[dict get $figures interrupt_ratio] > $ratio && [dict get $figures interrupt_ratio] < 1}]
} -result {1 1 1}

cleanupTests
