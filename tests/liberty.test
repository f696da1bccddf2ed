package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc settings_file {text} {
    set file [file join [scratch] liberty.tcl]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

set up_settings "pin A input VDDL VSS\npin Y output VDDH VSS\nlevel_shifter_type LH\n\
    input_voltage_range 1.08 1.32\noutput_voltage_range 3.00 3.60\n"

# the library of a corner written in a made-up workspace: exit code, output and text
proc write_library {folder corner} {
    lassign [run_frlevel $folder liberty $corner] code output
    set name [dict get [frlevel::corners::read] corners $corner library]
    set file [file join $folder build lib $name.lib]
    set text [expr {[file exists $file] ? [frlevel::read_file $file] : ""}]
    return [list $code $output $text]
}

# a made-up workspace with one file of it rewritten, and the output of frlevel liberty tt
proc refused {file from to} {
    set folder [made_up_workspace]
    rewrite [file join $folder $file] $from $to
    lassign [write_library $folder tt] code output text
    return [list $code [lindex [split [string trim $output] \n] 0] [expr {$text ne ""}]]
}

# lines of OpenSTA's and Yosys's output on reading the file that warn or fail
proc readers_complain {file {cells 2}} {
    set script [file join [scratch] read.tcl]
    set channel [open $script w]
    puts $channel [list read_liberty $file]
    puts $channel {puts "frl cells [llength [get_lib_cells */*]]"}
    close $channel
    set complaints {}
    set output [run_tool sta -no_init -no_splash -exit $script]
    if {![regexp "frl cells $cells" $output]} {
        lappend complaints "sta did not read $cells cells: $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend complaints "sta: $line"
        }
    }
    set output [run_tool yosys -p "read_liberty -lib $file"]
    foreach line [split $output \n] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend complaints "yosys: $line"
        }
    }
    if {![regexp -line {^End of script} $output]} {
        lappend complaints "yosys did not finish: [lindex [split [string trim $output] \n] end]"
    }
    return $complaints
}

test liberty-settings-up {the up-converter's settings: A on VDDL, Y on VDDH, low to high} -body {
    set settings [frlevel::liberty::cell_settings frl_lsup_dcvs]
    lmap key {input input_rail input_ground output output_rail output_ground level_shifter_type
        input_voltage_range output_voltage_range supplies} {dict get $settings $key}
} -result {A VDDL VSS Y VDDH VSS LH {1.08 1.32} {3.0 3.6} {VDDL VDDH VSS IOVSS}}

test liberty-settings-down {the down-converter's settings: A on VDDH, Y on VDDL, high to low} -body {
    set settings [frlevel::liberty::cell_settings frl_lsdn]
    lmap key {input_rail output_rail level_shifter_type input_voltage_range output_voltage_range} {
        dict get $settings $key
    }
} -result {VDDH VDDL HL {3.0 3.6} {1.08 1.32}}

test liberty-settings-comments {comments after a statement and on lines of their own are read past} -body {
    set file [settings_file "# up\npin A input VDDL VSS ;# the input\n[string map {"pin A input VDDL VSS\n" ""} $up_settings]"]
    dict get [frlevel::liberty::read_settings $file] pins A
} -result {direction input power VDDL ground VSS}

test liberty-settings-unknown {an unknown statement stops the reader} -body {
    frlevel::liberty::read_settings [settings_file "$up_settings\ndrive_strength 2\n"]
} -returnCodes error -match glob -result "*liberty.tcl: line 7: unknown statement 'drive_strength'"

test liberty-settings-garbled {a garbled voltage stops the reader} -body {
    frlevel::liberty::read_settings [settings_file [string map {1.32 1.3x2} $up_settings]]
} -returnCodes error -match glob -result "*liberty.tcl: line 4: input_voltage_range: '1.3x2' is not a number"

test liberty-settings-missing {a settings file without an output range stops the reader} -body {
    frlevel::liberty::read_settings [settings_file [string map {"output_voltage_range 3.00 3.60" ""} $up_settings]]
} -returnCodes error -match glob -result "*liberty.tcl: states no output_voltage_range"

test liberty-settings-loads {a cell's own loads are read as numbers, and a cell without them has none} -body {
    list [dict get [frlevel::liberty::read_settings [settings_file "$up_settings\nloads 0.002 0.01 0.03 0.12 0.25 0.4\n"]] loads] \
        [dict get [frlevel::liberty::read_settings [settings_file $up_settings]] loads]
} -result {{0.002 0.01 0.03 0.12 0.25 0.4} {}}

test liberty-settings-loads-count {five loads stop the reader} -body {
    frlevel::liberty::read_settings [settings_file "$up_settings\nloads 0.002 0.01 0.03 0.12 0.4\n"]
} -returnCodes error -match glob -result "*liberty.tcl: line 7: loads takes 6 loads on the output in pF"

test liberty-settings-loads-equal {two equal loads stop the reader} -body {
    frlevel::liberty::read_settings [settings_file "$up_settings\nloads 0.002 0.01 0.03 0.12 0.12 0.4\n"]
} -returnCodes error -match glob -result "*liberty.tcl: line 7: loads must rise from above 0*"

test liberty-settings-loads-falling {loads in falling order stop the reader} -body {
    frlevel::liberty::read_settings [settings_file "$up_settings\nloads 0.4 0.25 0.12 0.03 0.01 0.002\n"]
} -returnCodes error -match glob -result "*liberty.tcl: line 7: loads must rise from above 0*"

test liberty-settings-loads-zero {a first load of 0 stops the reader} -body {
    frlevel::liberty::read_settings [settings_file "$up_settings\nloads 0 0.01 0.03 0.12 0.25 0.4\n"]
} -returnCodes error -match glob -result "*liberty.tcl: line 7: loads must rise from above 0*"

test liberty-settings-loads-garbled {a load that is no number stops the reader} -body {
    frlevel::liberty::read_settings [settings_file "$up_settings\nloads 0.002 0.01 0.03 0.12 0.25 0.4p\n"]
} -returnCodes error -match glob -result "*liberty.tcl: line 7: loads: '0.4p' is not a number"

test liberty-settings-type {a type other than LH and HL stops the reader} -body {
    frlevel::liberty::read_settings [settings_file [string map {"type LH" "type LL"} $up_settings]]
} -returnCodes error -match glob -result "*liberty.tcl: line 3: level_shifter_type is LH or HL, not 'LL'"

test liberty-settings-no-file {a cell without a liberty.tcl has no settings} -body {
    frlevel::liberty::cell_settings frl_abut
} -returnCodes error -match glob -result "*cells/frl_abut/liberty.tcl: is missing: the cell has no Liberty settings"

test liberty-settings-rail {a pin whose power pin is a ground stops the writer} -body {
    refused cells/frl_lsup_dcvs/liberty.tcl "pin Y output VDDH VSS" "pin Y output IOVSS VSS"
} -match glob -result {1 {*frl_lsup_dcvs/liberty.tcl: pin Y: IOVSS is not a primary_power port of frl_lsup_dcvs} 0}

test liberty-write {every corner's library holds both converters and is named as corners.tcl says} -body {
    set folder [made_up_workspace]
    set result {}
    foreach corner {tt ss ff} {
        lassign [write_library $folder $corner] code output text
        lappend result $code [string trim $output] [lindex [split $text \n] 0] \
            [regexp -all -line {^  cell \((frl_lsup_dcvs|frl_lsdn)\) \{$} $text]
    }
    set result
} -result {0 {wrote build/lib/frlevel_typ_1p20V_3p30V_25C.lib (frl_lsdn, frl_lsup_dcvs)} {/* written by frlevel: frlevel liberty tt */} 2\
    0 {wrote build/lib/frlevel_slow_1p08V_3p00V_125C.lib (frl_lsdn, frl_lsup_dcvs)} {/* written by frlevel: frlevel liberty ss */} 2\
    0 {wrote build/lib/frlevel_fast_1p32V_3p60V_m40C.lib (frl_lsdn, frl_lsup_dcvs)} {/* written by frlevel: frlevel liberty ff */} 2}

test liberty-readers {OpenSTA and Yosys read every corner's library with no warning} -body {
    set folder [made_up_workspace]
    set complaints {}
    foreach corner {tt ss ff} {
        write_library $folder $corner
        set name [dict get [frlevel::corners::read] corners $corner library]
        lappend complaints {*}[readers_complain [file join $folder build lib $name.lib]]
    }
    set complaints
} -result {}

test liberty-header {the slow library states the slow corner's supplies and temperature} -body {
    lassign [write_library [made_up_workspace] ss] code output text
    regexp -all -inline -line {^  (?:nom_\w+|voltage_map|default_operating_conditions|\w+_unit)\M.*$} $text
} -result {{  time_unit : "1ns";} {  voltage_unit : "1V";} {  current_unit : "1uA";}\
    {  pulling_resistance_unit : "1kohm";} {  leakage_power_unit : "1pW";} {  capacitive_load_unit (1, pf);}\
    {  nom_process : 1;} {  nom_temperature : 125;} {  nom_voltage : 1.08;}\
    {  default_operating_conditions : frlevel_slow_1p08V_3p00V_125C;}\
    {  voltage_map (VDDL, 1.08);} {  voltage_map (VDDH, 3);} {  voltage_map (VSS, 0);}}

test liberty-cell {the down-converter's level-shifter attributes, supplies and leakage} -body {
    lassign [write_library [made_up_workspace] tt] code output text
    set start [string first "    area" $text [string first "  cell (frl_lsdn)" $text]]
    set cell [string range $text $start [expr {[string first "    pin (Y)" $text $start] - 1}]]
    regsub -all {\s+} [string trim $cell] " "
} -result [regsub -all {\s+} {area : 1800;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3, 3.6);
    output_voltage_range (1.08, 1.32);
    pg_pin (VDDL) { pg_type : primary_power; voltage_name : VDDL; }
    pg_pin (VDDH) { pg_type : primary_power; voltage_name : VDDH; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (IOVSS) { pg_type : primary_ground; voltage_name : VSS; }
    cell_leakage_power : 260;
    leakage_power () { when : "!A"; related_pg_pin : VDDL; value : 480; }
    leakage_power () { when : "!A"; related_pg_pin : VDDH; value : 2; }
    leakage_power () { when : "A"; related_pg_pin : VDDL; value : 35; }
    leakage_power () { when : "A"; related_pg_pin : VDDH; value : 3; }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
      capacitance : 0.00115;
      rise_capacitance : 0.0012;
      fall_capacitance : 0.0011;
    }} " "]

test liberty-arcs {the up-converter's output: function, arc, tables and one internal power group per supply} -body {
    lassign [write_library [made_up_workspace] tt] code output text
    set start [string first "  cell (frl_lsup_dcvs)" $text]
    set pin [string range $text [string first "    pin (Y)" $text $start] end]
    list [regexp -all -inline -line {^      (?:function|related_\w+|output_signal_level) .*$} $pin] \
        [regexp -all -inline -line {^        (?:related_pin|related_pg_pin|timing_sense|timing_type) .*$} $pin] \
        [lmap {line kind template} [regexp -all -inline -line {^        (\w+) \((\w+)\) \{$} $pin] {list $kind $template}] \
        [regexp -line -inline {^          index_2 .*$} $pin] \
        [regexp -line {^            "0.454, 0.4675, 0.49, 0.58, 0.715, 0.895", \\$} $pin]
} -result {{{      function : "A";} {      related_power_pin : VDDH;} {      related_ground_pin : VSS;}\
    {      output_signal_level : VDDH;}}\
    {{        related_pin : "A";} {        timing_sense : positive_unate;} {        timing_type : combinational;}\
    {        related_pin : "A";} {        related_pg_pin : VDDL;} {        related_pin : "A";} {        related_pg_pin : VDDH;}}\
    {{cell_rise delay_template_6x6} {cell_fall delay_template_6x6} {rise_transition delay_template_6x6}\
    {fall_transition delay_template_6x6} {rise_power energy_template_6x6} {fall_power energy_template_6x6}\
    {rise_power energy_template_6x6} {fall_power energy_template_6x6}}\
    {{          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");}} 1}

test liberty-inverting {a characterisation that gives !A makes the arc negative unate} -body {
    set folder [made_up_workspace]
    rewrite [file join $folder build char tt frl_lsdn.json] {"function": "A"} {"function": "!A"}
    lassign [write_library $folder tt] code output text
    set start [string first "  cell (frl_lsdn)" $text]
    set cell [string range $text $start [string first "  cell (frl_lsup_dcvs)" $text]]
    list $code [regexp -all -inline -line {^      function .*$|^        timing_sense .*$} $cell]
} -result {0 {{      function : "!A";} {        timing_sense : negative_unate;}}}

# voltage ranges just past each end: ss has VDDL 1.08 and VDDH 3.00, ff 1.32 and 3.60
test liberty-input-range-high {an input range ending 0.1 mV below ff's VDDL is refused for tt too} -body {
    refused cells/frl_lsup_dcvs/liberty.tcl "input_voltage_range 1.08 1.32" "input_voltage_range 1.08 1.3199"
} -match glob -result {1 {*frl_lsup_dcvs/liberty.tcl: cell frl_lsup_dcvs, corner ff: input_voltage_range 1.08 to 1.3199 V does not hold VDDL at 1.32 V} 0}

test liberty-input-range-low {an input range starting 0.1 mV above ss's VDDL is refused} -body {
    refused cells/frl_lsup_dcvs/liberty.tcl "input_voltage_range 1.08 1.32" "input_voltage_range 1.0801 1.32"
} -match glob -result {1 {*frl_lsup_dcvs/liberty.tcl: cell frl_lsup_dcvs, corner ss: input_voltage_range 1.0801 to 1.32 V does not hold VDDL at 1.08 V} 0}

test liberty-output-range-high {an output range ending 0.1 mV below ff's VDDH is refused} -body {
    refused cells/frl_lsup_dcvs/liberty.tcl "output_voltage_range 3.00 3.60" "output_voltage_range 3.00 3.5999"
} -match glob -result {1 {*frl_lsup_dcvs/liberty.tcl: cell frl_lsup_dcvs, corner ff: output_voltage_range 3.0 to 3.5999 V does not hold VDDH at 3.60 V} 0}

test liberty-output-range-low {an output range starting 0.1 mV above ss's VDDH is refused} -body {
    refused cells/frl_lsup_dcvs/liberty.tcl "output_voltage_range 3.00 3.60" "output_voltage_range 3.0001 3.60"
} -match glob -result {1 {*frl_lsup_dcvs/liberty.tcl: cell frl_lsup_dcvs, corner ss: output_voltage_range 3.0001 to 3.6 V does not hold VDDH at 3.00 V} 0}

test liberty-type-lh-down {LH given to the down-converter is refused} -body {
    refused cells/frl_lsdn/liberty.tcl "level_shifter_type HL" "level_shifter_type LH"
} -match glob -result {1 {*frl_lsdn/liberty.tcl: cell frl_lsdn, corner tt: level_shifter_type LH, but the input rail VDDH (3.30 V) is not below the output rail VDDL (1.20 V)} 0}

test liberty-type-hl-up {HL given to the up-converter is refused} -body {
    refused cells/frl_lsup_dcvs/liberty.tcl "level_shifter_type LH" "level_shifter_type HL"
} -match glob -result {1 {*frl_lsup_dcvs/liberty.tcl: cell frl_lsup_dcvs, corner tt: level_shifter_type HL, but the input rail VDDL (1.20 V) is not above the output rail VDDH (3.30 V)} 0}

test liberty-stale {a refused library leaves no library of an earlier run} -body {
    set folder [made_up_workspace]
    write_library $folder tt
    rewrite [file join $folder cells frl_lsdn liberty.tcl] "level_shifter_type HL" "level_shifter_type LH"
    lassign [write_library $folder tt] code output text
    list $code [glob -nocomplain -tails -directory [file join $folder build lib] *]
} -result {1 {}}

test liberty-json-missing {a cell without characterisation at the corner stops the writer} -body {
    set folder [made_up_workspace]
    file delete [file join $folder build char tt frl_lsdn.json]
    lassign [write_library $folder tt] code output text
    list $code [lindex [split [string trim $output] \n] 0]
} -match glob -result {1 {*build/char/tt/frl_lsdn.json: is missing: run frlevel char frl_lsdn tt}}

test liberty-json-garbled {a JSON file cut short stops the writer} -body {
    set folder [made_up_workspace]
    set file [file join $folder build char tt frl_lsdn.json]
    set text [frlevel::read_file $file]
    set channel [open $file w]
    puts -nonewline $channel [string range $text 0 [string first {"leakage_pw"} $text]]
    close $channel
    lassign [write_library $folder tt] code output text
    list $code [lindex [split [string trim $output] \n] 0]
} -match glob -result {1 {*build/char/tt/frl_lsdn.json: is not a JSON object}}

test liberty-json-short-row {a delay row of five loads stops the writer} -body {
    refused build/char/tt/frl_lsup_dcvs.json {[[0.434, 0.4475, 0.47, 0.56, 0.695, 0.875],} \
        {[[0.434, 0.4475, 0.47, 0.56, 0.695],}
} -match glob -result {1 {*build/char/tt/frl_lsup_dcvs.json: cell_rise_ns: row 1 must have 6 values, one for each load} 0}

test liberty-json-rows {an energy table of five slews stops the writer} -body {
    refused build/char/tt/frl_lsup_dcvs.json {,
    [0.073008, 0.07332, 0.07384, 0.07592, 0.07904, 0.0832]]} "\]"
} -match glob -result {1 {*build/char/tt/frl_lsup_dcvs.json: rise_energy_pj VDDH must have 6 rows, one for each slew} 0}

test liberty-json-number {a table entry that is not a number stops the writer} -body {
    refused build/char/tt/frl_lsup_dcvs.json {0.4475, 0.47,} {0.4475, "0.4x7",}
} -match glob -result {1 {*build/char/tt/frl_lsup_dcvs.json: cell_rise_ns, row 1: '0.4x7' is not a number} 0}

test liberty-json-key {a JSON file without the function stops the writer} -body {
    refused build/char/tt/frl_lsup_dcvs.json {"function": "A",} ""
} -match glob -result {1 {*build/char/tt/frl_lsup_dcvs.json: has no function} 0}

test liberty-json-corner {a JSON file of another corner stops the writer} -body {
    refused build/char/tt/frl_lsup_dcvs.json {"corner": "tt"} {"corner": "ss"}
} -match glob -result {1 {*build/char/tt/frl_lsup_dcvs.json: corner is 'ss', but corners.tcl gives 'tt'} 0}

test liberty-json-voltage {a JSON file of another VDDH stops the writer} -body {
    refused build/char/tt/frl_lsdn.json {"vddh": 3.3} {"vddh": 3.0}
} -match glob -result {1 {*build/char/tt/frl_lsdn.json: vddh is 3.0, but corner tt of corners.tcl has 3.30} 0}

test liberty-json-rails {a JSON file whose input rail disagrees with liberty.tcl stops the writer} -body {
    refused build/char/tt/frl_lsdn.json {"input_rail": "VDDH"} {"input_rail": "VDDL"}
} -match glob -result {1 {*build/char/tt/frl_lsdn.json: input_rail is 'VDDL', but the cell's liberty.tcl gives 'VDDH'} 0}

test liberty-json-supplies {energies of a supply that the cell lacks stop the writer} -body {
    refused build/char/tt/frl_lsdn.json "\"fall_energy_pj\": \{\"VDDL\"" "\"fall_energy_pj\": \{\"VDDX\""
} -match glob -result {1 {*build/char/tt/frl_lsdn.json: fall_energy_pj must hold exactly VDDL, VDDH} 0}

test liberty-json-capacitance {an input capacitance of zero stops the writer} -body {
    refused build/char/tt/frl_lsdn.json {"fall": 0.0011} {"fall": 0}
} -match glob -result {1 {*build/char/tt/frl_lsdn.json: capacitance_pf fall: 0.0 is not above zero} 0}

test liberty-no-lef {a cell without its LEF has no area, and stops the writer} -body {
    set folder [made_up_workspace]
    file delete [file join $folder build lef frl_lsup_dcvs.lef]
    lassign [write_library $folder tt] code output text
    list $code [lindex [split [string trim $output] \n] 0]
} -match glob -result {1 {*build/lef/frl_lsup_dcvs.lef: is missing: run frlevel build frl_lsup_dcvs}}

test liberty-corner {a corner that corners.tcl lacks stops the writer} -body {
    run_frlevel [made_up_workspace] liberty nocorner
} -match glob -result {1 {*corners.tcl: has no corner nocorner*}}

test liberty-templates {each table template carries the grid of the characterisation as its indexes} -body {
    lassign [write_library [made_up_workspace] tt] code output text
    set header [string range $text 0 [string first "  cell (" $text]]
    lmap {line group name indexes} [regexp -all -inline {\n  (\w+) \((\w+)\) \{\n[^\}]*?((?:    index_\d [^\n]*\n)+)} $header] {
        list $group $name [string trim $indexes]
    }
} -result [list \
    {lu_table_template delay_template_6x6 {index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
    index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");}} \
    {power_lut_template energy_template_6x6 {index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
    index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");}}]

test liberty-templates-two-grids {a cell characterised on other loads takes templates of its own} -body {
    set folder [made_up_workspace]
    rewrite [file join $folder build char tt frl_lsup_dcvs.json] {0.06, 0.1]} {0.06, 0.4]}
    lassign [write_library $folder tt] code output text
    set header [string range $text 0 [string first "  cell (" $text]]
    set down [string range $text [string first "  cell (frl_lsdn)" $text] [string first "  cell (frl_lsup_dcvs)" $text]]
    set up [string range $text [string first "  cell (frl_lsup_dcvs)" $text] end]
    list $code [lmap {line name} [regexp -all -inline -line {^  \w+_template \((\w+)\) \{$} $header] {set name}] \
        [regexp -all -inline -line {^    index_2 .*$} $header] \
        [lsort -unique [regexp -all -inline {\w+_template_6x6\w*} $down]] \
        [lsort -unique [regexp -all -inline {\w+_template_6x6\w*} $up]] \
        [readers_complain [lindex [glob [file join $folder build lib *.lib]] 0]]
} -result [list 0 {delay_template_6x6 energy_template_6x6 delay_template_6x6_2 energy_template_6x6_2} \
    [list {    index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");} {    index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");} \
        {    index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.4");} {    index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.4");}] \
    {delay_template_6x6 energy_template_6x6} {delay_template_6x6_2 energy_template_6x6_2} {}]

# yosys's abc maps a small netlist over the kit's standard cells of the corner and one of
# our libraries; the lines that show a crash or an error, or a map that did not finish
proc abc_complaints {library stdcells} {
    if {![file readable $library]} {
        error "$library cannot be read"
    }
    set netlist [file join $::cases abc vote.v]
    set script "read_verilog $netlist; synth -top vote -flatten; abc -liberty $stdcells -liberty $library; stat"
    set output [run_tool yosys -p $script]
    set complaints {}
    foreach line [split $output \n] {
        if {[regexp {ERROR|Segmentation fault|ABC: Error|failed with status} $line]} {
            lappend complaints $line
        }
    }
    if {![regexp -line {^End of script} $output]} {
        lappend complaints "yosys did not finish: [lindex [split [string trim $output] \n] end]"
    }
    if {![regexp {ABC RESULTS:\s+sg13g2_\w+ cells:} $output]} {
        lappend complaints "abc mapped no kit cell"
    }
    return $complaints
}

# the kit's standard-cell library of each committed library's corner
set abc_stdcells [dict create \
    frlevel_typ_1p20V_3p30V_25C sg13g2_stdcell_typ_1p20V_25C \
    frlevel_slow_1p08V_3p00V_125C sg13g2_stdcell_slow_1p08V_125C \
    frlevel_fast_1p32V_3p60V_m40C sg13g2_stdcell_fast_1p32V_m40C]
proc abc_stdcells {library} {
    set name [dict get $::abc_stdcells [file rootname [file tail $library]]]
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib $name.lib]
}

test liberty-abc-committed {abc maps beside every committed library, each with its corner's kit cells} -body {
    set libraries [lsort [glob [file join $root lib *.lib]]]
    list [llength $libraries] [lmap library $libraries {abc_complaints $library [abc_stdcells $library]}]
} -result {3 {{} {} {}}}

test liberty-abc-no-index {abc fails on a copy of the typical library whose templates lack their indexes} -body {
    set library [file join $root lib frlevel_typ_1p20V_3p30V_25C.lib]
    set text [frlevel::read_file $library]
    set header [string range $text 0 [string first "  cell (" $text]]
    regsub -all -line {^    index_[12] .*\n} $header {} stripped
    set copy [file join [scratch] [file tail $library]]
    frlevel::write_file $copy $stripped[string range $text [string length $header] end]
    set complaints [abc_complaints $copy [abc_stdcells $library]]
    list [expr {$header ne $stripped}] [expr {[llength $complaints] > 0}]
} -result {1 1}

test liberty-abc-missing {a library that cannot be read stops the map} -body {
    abc_complaints [file join [scratch] absent.lib] [abc_stdcells frlevel_typ_1p20V_3p30V_25C.lib]
} -returnCodes error -match glob -result {*absent.lib cannot be read}

# the isolation cell: its settings, and a made-up characterisation at tt taken from the
# up-converter's, with an enable arc whose tables are the up-converter's plus 1 ns, so that
# a swapped arc shows, and leakage in four states
set iso_settings "pin A input VDDL VSS\npin EN input VDDL VSS\npin Y output VDDH VSS\nenable EN\n\
    level_shifter_type LH\ninput_voltage_range 1.08 1.32\noutput_voltage_range 3.00 3.60\n"

proc iso_workspace {{change {}}} {
    package require json
    package require json::write
    set folder [made_up_workspace frl_lsup_slc_iso]
    set data [json::json2dict [frlevel::read_file [file join $folder build char tt frl_lsup_dcvs.json]]]
    dict set data cell frl_lsup_slc_iso
    dict set data function "A & EN"
    dict set data enable EN
    foreach key {cell_rise_ns cell_fall_ns rise_transition_ns fall_transition_ns} {
        dict set data enable_$key [lmap row [dict get $data $key] {lmap value $row {expr {$value + 1}}}]
    }
    foreach key {rise_energy_pj fall_energy_pj} {
        dict set data enable_$key [dict get $data $key]
    }
    dict set data enable_capacitance_pf {rise 0.0031 fall 0.003}
    dict set data leakage_pw {low {VDDL 12 VDDH 300} high {VDDL 15 VDDH 40}
        low_disabled {VDDL 20 VDDH 100} high_disabled {VDDL 25 VDDH 8}}
    set data [dict merge $data $change]
    set file [file join $folder build char tt frl_lsup_slc_iso.json]
    frlevel::write_file $file "[iso_json $data]\n"
    set lef [frlevel::read_file [file join $folder build lef frl_lsup_dcvs.lef]]
    frlevel::write_file [file join $folder build lef frl_lsup_slc_iso.lef] [string map {frl_lsup_dcvs frl_lsup_slc_iso} $lef]
    return $folder
}

# a characterisation dict as JSON: strings, numbers, tables and objects of them
proc iso_json {data} {
    set fields {}
    dict for {key value} $data {
        if {$key in {cell corner process netlist input output input_rail output_rail function enable}} {
            lappend fields $key [json::write string $value]
        } elseif {[string match *energy_pj $key] || $key eq "leakage_pw" || [string match *capacitance_pf $key]} {
            lappend fields $key [json::write object {*}[iso_json_values $value]]
        } elseif {[llength [lindex $value 0]] > 1} {
            lappend fields $key [json::write array {*}[lmap row $value {json::write array {*}$row}]]
        } elseif {[llength $value] > 1} {
            lappend fields $key [json::write array {*}$value]
        } else {
            lappend fields $key $value
        }
    }
    return [json::write object {*}$fields]
}

proc iso_json_values {value} {
    set pairs {}
    dict for {key inner} $value {
        if {[llength $inner] == 1} {
            lappend pairs $key $inner
        } elseif {[llength [lindex $inner 0]] > 1} {
            lappend pairs $key [json::write array {*}[lmap row $inner {json::write array {*}$row}]]
        } else {
            lappend pairs $key [json::write object {*}[iso_json_values $inner]]
        }
    }
    return $pairs
}

# the cell of frl_lsup_slc_iso in the typical library of a made-up workspace
proc iso_cell {folder} {
    lassign [write_library $folder tt] code output text
    set start [string first "  cell (frl_lsup_slc_iso)" $text]
    return [list $code [string trim $output] [string range $text $start end]]
}

test liberty-settings-enable {the isolation cell's settings: A the data input, EN the enable, both on VDDL} -body {
    set settings [frlevel::liberty::read_settings [settings_file $iso_settings]]
    lmap key {input enable input_rail output} {dict get $settings $key}
} -result {A EN VDDL Y}

test liberty-settings-no-enable {a converter without an enable has an empty one} -body {
    dict get [frlevel::liberty::read_settings [settings_file $up_settings]] enable
} -result {}

test liberty-settings-enable-unknown {an enable that is no pin stated here stops the reader} -body {
    frlevel::liberty::read_settings [settings_file [string map {"enable EN" "enable E"} $iso_settings]]
} -returnCodes error -match glob -result {*enable E is not an input pin stated here}

test liberty-settings-enable-output {an enable that is the output stops the reader} -body {
    frlevel::liberty::read_settings [settings_file [string map {"enable EN" "enable Y"} $iso_settings]]
} -returnCodes error -match glob -result {*enable Y is not an input pin stated here}

test liberty-settings-enable-rail {an enable on VDDH, while the data input is on VDDL, stops the reader} -body {
    frlevel::liberty::read_settings [settings_file [string map {"pin EN input VDDL" "pin EN input VDDH"} $iso_settings]]
} -returnCodes error -match glob -result {*enable EN: its power pin VDDH is not that of the input A}

test liberty-settings-two-inputs {two inputs and no enable stop the reader} -body {
    frlevel::liberty::read_settings [settings_file [string map {"enable EN\n" ""} $iso_settings]]
} -returnCodes error -match glob -result {*states 2 inputs; a converter has exactly one}

test liberty-enable-cell {the isolation cell: isolation and enable attributes, leakage in four states and
    their mean, 12 + 300 + 15 + 40 + 20 + 100 + 25 + 8 = 520 pW over 4 is 130 pW} -body {
    lassign [iso_cell [iso_workspace]] code output cell
    list $code [regexp -all -inline -line {^    (?:is_\w+|level_shifter_type|cell_leakage_power) .*$} $cell] \
        [regexp -all -inline -line {^      when : .*$} $cell] \
        [regexp -all -inline -line {^      (?:\w+_pin|capacitance) : .*$} \
            [string range $cell [string first "    pin (EN)" $cell] [string first "    pin (Y)" $cell]]] \
        [regexp -all -inline -line {^      isolation_cell_data_pin .*$} $cell]
} -result {0 {{    is_level_shifter : true;} {    level_shifter_type : LH;} {    is_isolation_cell : true;}\
    {    cell_leakage_power : 130;}}\
    {{      when : "!A & EN";} {      when : "!A & EN";} {      when : "A & EN";} {      when : "A & EN";}\
    {      when : "!A & !EN";} {      when : "!A & !EN";} {      when : "A & !EN";} {      when : "A & !EN";}}\
    {{      related_power_pin : VDDL;} {      related_ground_pin : VSS;} {      level_shifter_enable_pin : true;}\
    {      isolation_cell_enable_pin : true;} {      capacitance : 0.00305;}}\
    {{      isolation_cell_data_pin : true;}}}

test liberty-enable-arcs {the output's function and one arc from each input, A's tables first and EN's
    1 ns slower, then internal power from each input on each supply} -body {
    lassign [iso_cell [iso_workspace]] code output cell
    set pin [string range $cell [string first "    pin (Y)" $cell] end]
    list [regexp -inline -line {^      function .*$} $pin] \
        [regexp -all -inline -line {^        (?:related_pin|related_pg_pin|timing_sense) .*$} $pin] \
        [regexp -all -line {^            "0.454, 0.4675, 0.49, 0.58, 0.715, 0.895", \\$} $pin] \
        [regexp -all -line {^            "1.454, 1.4675, 1.49, 1.58, 1.715, 1.895", \\$} $pin] \
        [expr {[string first {"0.454, 0.4675} $pin] < [string first {"1.454, 1.4675} $pin]}]
} -result {{{      function : "A & EN";}}\
    {{        related_pin : "A";} {        timing_sense : positive_unate;}\
    {        related_pin : "EN";} {        timing_sense : positive_unate;}\
    {        related_pin : "A";} {        related_pg_pin : VDDL;} {        related_pin : "A";} {        related_pg_pin : VDDH;}\
    {        related_pin : "EN";} {        related_pg_pin : VDDL;} {        related_pin : "EN";} {        related_pg_pin : VDDH;}}\
    1 1 1}

test liberty-enable-readers {OpenSTA and Yosys read a library with the isolation cell with no warning} -body {
    set folder [iso_workspace]
    write_library $folder tt
    readers_complain [file join $folder build lib frlevel_typ_1p20V_3p30V_25C.lib] 3
} -result {}

test liberty-enable-function {a characterisation of the isolation cell whose function is A alone stops the writer} -body {
    lassign [iso_cell [iso_workspace {function A}]] code output cell
    list $code $output
} -match glob -result {1 {*function 'A' is not 'A & EN'*}}

test liberty-enable-key {a characterisation of the isolation cell without the enable's capacitance stops the writer} -body {
    package require json
    set folder [iso_workspace]
    set file [file join $folder build char tt frl_lsup_slc_iso.json]
    frlevel::write_file $file "[iso_json [dict remove [json::json2dict [frlevel::read_file $file]] enable_capacitance_pf]]\n"
    lassign [iso_cell $folder] code output cell
    list $code $output
} -match glob -result {1 {*has no enable_capacitance_pf*}}

test liberty-enable-states {a characterisation of the isolation cell with leakage in two states stops the writer} -body {
    lassign [iso_cell [iso_workspace {leakage_pw {low {VDDL 12 VDDH 300} high {VDDL 15 VDDH 40}}}]] code output cell
    list $code $output
} -match glob -result {1 {*leakage_pw must hold exactly low, high, low_disabled, high_disabled*}}

test liberty-enable-plain {a converter's characterisation that has an enable arc stops the writer} -body {
    set folder [made_up_workspace]
    rewrite [file join $folder build char tt frl_lsup_dcvs.json] {"function": "A",} {"function": "A", "enable": "EN",}
    lassign [write_library $folder tt] code output text
    list $code [string trim $output]
} -match glob -result {1 {*has the unknown key enable*}}

cleanupTests
