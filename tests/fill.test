package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# the fill slice's capacitance per supply, from signoff's run of its bench on the extracted
# netlist at tt, against the thick-oxide gates' area times Cox of the kit's model card:
# within 20 % either way, so that a factor of 2 in either fails
test fill-capacitance-hand {each supply's capacitance within 20 % of its MOS capacitors' gate area times Cox} -body {
    set folder [workspace frl_slice_fill]
    file copy [file join $::root benches] $folder
    signoff_config $folder frl_slice_fill
    set channel [open [file join $folder signoff case.toml] a]
    puts $channel "\[\[bench\]\]\nname = \"fill\"\ndeck = \"benches/fill.sp\"\ncell = \"frl_slice_fill\""
    puts $channel "as_printed = \[\"static_vddl_na\", \"static_vddh_na\"\]"
    close $channel
    lassign [run_frlevel $folder build frl_slice_fill] code output
    if {$code} {
        error "build failed: $output"
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec signoff extract signoff/case.toml frl_slice_fill 2>@1} output]
    if {!$failed} {
        set failed [catch {exec signoff sim signoff/case.toml fill --corner tt --out build/sim/fill 2>@1} output]
    }
    cd $here
    restore_pdk
    if {$failed || ![regexp {cap_vddh_ff=([0-9.e+-]+), cap_vddl_ff=([0-9.e+-]+)} $output -> vddh vddl]} {
        error "signoff sim gave no capacitance: $output"
    }
    set cdl [file join $folder cells frl_slice_fill frl_slice_fill.cdl]
    set netlist [frlevel::extracted::read [file join $folder build extracted frl_slice_fill.spice] frl_slice_fill]
    set ratios {}
    foreach {supply gate measured} [list VDDL VDDL $vddl VDDH IOVSS $vddh] {
        set hand [dict get [frlevel::onepoint::hand $cdl frl_slice_fill $gate $netlist ihp-sg13g2 tt] gates]
        set ratio [expr {$measured * 1e-15 / $hand}]
        lappend ratios $supply [expr {$ratio > 0.8 && $ratio < 1.25}]
    }
    set ratios
} -result {VDDL 1 VDDH 1}

cleanupTests
