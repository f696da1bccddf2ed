# shared set-up of the tests: the package, and scratch copies of the kit and the repository

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require frlevel

set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]
set ::fixtures [file join $::root tests fixtures]

proc scratch {} {
    return [tcltest::makeDirectory scratch[incr ::scratch_count]]
}

# a kit folder whose IO LEF is the given file
proc fake_kit {lef} {
    set pdk [scratch]
    set dir [file join $pdk ihp-sg13g2 libs.ref sg13g2_io lef]
    file mkdir $dir
    file copy $lef [file join $dir sg13g2_io.lef]
    return $pdk
}

# the template with some lines replaced
proc template_with {args} {
    set text [frlevel::read_file [file join $::root template pad_slice.tcl]]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "template has no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    set file [file join [scratch] pad_slice.tcl]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

proc with_pdk_root {value script} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    if {$value eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $value
    }
    set failed [catch {uplevel 1 $script} result options]
    if {$saved ne ""} {
        set ::env(PDK_ROOT) $saved
    }
    return -options $options $result
}

# a copy of the tool with the given cells (test cases, else the project's own), and no
# build folder; a case without a recipe of its own takes the inverter's
proc workspace {args} {
    set folder [scratch]
    foreach part {frlevel tcl python template corners.tcl} {
        file copy [file join $::root $part] $folder
    }
    file mkdir [file join $folder cells]
    foreach cell $args {
        set target [file join $folder cells $cell]
        set source [file join $::cases $cell]
        if {![file isdirectory $source]} {
            set source [file join $::root cells $cell]
        }
        file copy $source $target
        if {![file exists [file join $target layout.tcl]]} {
            file copy [file join $::cases frl_case_inv layout.tcl] $target
        }
    }
    return $folder
}

proc run_frlevel {folder args} {
    set status [catch {exec tclsh [file join $folder frlevel] {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    } else {
        set code 0
    }
    return [list $code $output]
}

# a file of the workspace with one text replaced by another
proc rewrite {file from to} {
    set text [frlevel::read_file $file]
    if {[string first $from $text] < 0} {
        error "$file has no '$from'"
    }
    set channel [open $file w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# a workspace holding the converters and, as its build folder, made-up characterisation
# and LEF sizes
proc made_up_workspace {args} {
    set folder [workspace frl_lsup_dcvs frl_lsdn {*}$args]
    file copy [file join $::cases made_up_build] [file join $folder build]
    return $folder
}

# a tool's output; a tool that is not on PATH fails the test
proc run_tool {tool args} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on PATH"
    }
    catch {exec $tool {*}$args 2>@1} output
    return $output
}

# a signoff configuration in the workspace that lists the given cells, with the schematic
# of one of them replaced by the given text
proc signoff_config {folder cells {replace {}}} {
    file mkdir [file join $folder signoff]
    file copy [file join $::root signoff frlevel.limits.toml] [file join $folder signoff]
    set schematic "cells/{cell}/{cell}.cdl"
    if {[llength $replace]} {
        lassign $replace cell text
        set channel [open [file join $folder cells $cell other.cdl] w]
        puts -nonewline $channel $text
        close $channel
        set schematic "cells/{cell}/other.cdl"
    }
    set channel [open [file join $folder signoff case.toml] w]
    puts $channel "include = \"signoff/frlevel.limits.toml\""
    puts $channel "\[library\]"
    puts $channel "cells = \[[join [lmap cell $cells {format {"%s"} $cell}] {, }]\]"
    puts $channel "layout = \"build/gds/{cell}.gds\""
    puts $channel "schematic = \"$schematic\""
    puts $channel "lef = \[\"build/lef/{cell}.lef\"\]"
    puts $channel "row = false"
    puts $channel "joined = \[\"VDDL\", \"VDDH\", \"VSS\", \"IOVSS\"\]"
    puts $channel "bias = {VDDL = \"vdd\", VDDH = \"vddh\", IOVSS = \"0\"}"
    close $channel
}

# the real frl_lsup_dcvs, built and extracted in a workspace that lasts as long as the
# test file; a run sets PDK, which the tests leave as they found it
set saved_pdk [array get ::env PDK]
proc restore_pdk {} {
    unset -nocomplain ::env(PDK)
    array set ::env $::saved_pdk
}

proc extracted_workspace {{cell frl_lsup_dcvs}} {
    if {![info exists ::extracted_folders($cell)] || ![file isdirectory $::extracted_folders($cell)]} {
        set folder [workspace $cell]
        signoff_config $folder $cell
        lassign [run_frlevel $folder build $cell] code output
        if {$code} {
            error "build failed: $output"
        }
        set here [pwd]
        cd $folder
        set failed [catch {exec signoff extract signoff/case.toml $cell 2>@1} output]
        cd $here
        if {$failed} {
            error "extraction failed: $output"
        }
        set ::extracted_folders($cell) $folder
    }
    return $::extracted_folders($cell)
}

# a folder made a git work tree with one commit, so that a report can name its run
proc committed {folder} {
    exec git -C $folder init -q
    exec git -C $folder add -A
    exec git -C $folder -c user.name=test -c user.email=test@example.invalid commit -q -m case
    return $folder
}
