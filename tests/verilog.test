package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set tables [file join $cases verilog tables.lib]

# a made-up workspace with the typical library written, and the output of frlevel verilog
proc model {folder cell} {
    lassign [run_frlevel $folder liberty tt] code output
    if {$code} {
        error $output
    }
    lassign [run_frlevel $folder verilog $cell] code output
    set file [file join $folder build verilog $cell.v]
    set text [expr {[file exists $file] ? [frlevel::read_file $file] : ""}]
    return [list $code [lindex [split [string trim $output] \n] 0] $text]
}

test verilog-between {at 0.1 ns and 0.03 pF between grid points of a 3 by 3 table:
    t = (0.1 - 0.05) / (0.2 - 0.05) = 1/3 and u = (0.03 - 0.01) / (0.05 - 0.01) = 1/2, so
    rise = 2/3 * 1/2 * 0.200 + 2/3 * 1/2 * 0.300 + 1/3 * 1/2 * 0.260 + 1/3 * 1/2 * 0.421
         = 0.06667 + 0.1 + 0.04333 + 0.07017 = 0.28017 ns, 280 ps, and
    fall = 1/3 * 0.150 + 1/3 * 0.250 + 1/6 * 0.205 + 1/6 * 0.331
         = 0.05 + 0.08333 + 0.03417 + 0.05517 = 0.22267 ns, 223 ps} -body {
    list [frlevel::verilog::delay $tables frl_case_between A Y cell_rise] \
        [frlevel::verilog::delay $tables frl_case_between A Y cell_fall]
} -result {0.280 0.223}

test verilog-on-grid {on a grid point, with the index taken from the template, the entry itself: 0.4567 ns, 457 ps} -body {
    frlevel::verilog::delay $tables frl_case_grid A Y cell_rise
} -result 0.457

test verilog-outside {a table whose slews start above 0.1 ns stops the model} -body {
    frlevel::verilog::delay $tables frl_case_outside A Y cell_rise
} -returnCodes error -match glob -result "*tables.lib: cell_rise of the arc A to Y of frl_case_outside: the input slew of 0.1 ns lies outside index_1, 0.2 to 1.0 ns"

test verilog-missing-cell {a cell that the library lacks stops the model} -body {
    frlevel::verilog::delay $tables frl_case_none A Y cell_rise
} -returnCodes error -match glob -result "*tables.lib: library frl_case_tables has no cell (frl_case_none)"

test verilog-missing-table {an arc without a cell_fall table stops the model} -body {
    frlevel::verilog::delay $tables frl_case_no_fall A Y cell_fall
} -returnCodes error -match glob -result "*tables.lib: the arc A to Y of frl_case_no_fall has no cell_fall"

test verilog-garbled-table {a table entry that is not a number stops the model} -body {
    frlevel::verilog::delay $tables frl_case_garbled_table A Y cell_rise
} -returnCodes error -match glob -result "*tables.lib: line 78: cell_rise of the arc A to Y of frl_case_garbled_table, values: cannot read the number '0.5x'"

test verilog-short-row {a row of two values on three loads stops the model} -body {
    frlevel::verilog::delay $tables frl_case_short_row A Y cell_rise
} -returnCodes error -match glob -result "*tables.lib: line 89: cell_rise of the arc A to Y of frl_case_short_row: a row of 2 values for 3 loads"

test verilog-swapped {a template with load before slew stops the model} -body {
    frlevel::verilog::delay $tables frl_case_swapped A Y cell_rise
} -returnCodes error -match glob -result "*tables.lib: line 113: cell_rise of the arc A to Y of frl_case_swapped: template delay_swapped is not input_net_transition by total_output_net_capacitance"

test verilog-units {a library in picoseconds stops the model} -body {
    set file [file join [scratch] tables.lib]
    file copy $tables $file
    rewrite $file {time_unit : "1ns"} {time_unit : "1ps"}
    frlevel::verilog::delay $file frl_case_between A Y cell_rise
} -returnCodes error -match glob -result "*tables.lib: time_unit is not 1ns"

test verilog-garbled-file {a library whose cell is never closed stops the model} -body {
    frlevel::verilog::delay [file join $cases verilog garbled.lib] frl_case_open A Y cell_rise
} -returnCodes error -match glob -result "*garbled.lib: ends inside a group"

test verilog-kit-library {the reader reads the kit's IO library, whose pad input table starts at 0.12 ns} -body {
    frlevel::verilog::delay [file join [frlevel::kit_dir ihp-sg13g2] libs.ref sg13g2_io lib \
        sg13g2_io_typ_1p2V_3p3V_25C.lib] sg13g2_IOPadIn pad p2c cell_rise
} -returnCodes error -match glob -result "*: cell_rise of the arc pad to p2c of sg13g2_IOPadIn: the input slew of 0.1 ns lies outside index_1, 0.12 to 3.5 ns"

test verilog-converter {the up-converter's model: CDL ports, the function and the typical delays at 0.1 ns and 0.03 pF, on the grid of the made-up tables} -body {
    model [made_up_workspace] frl_lsup_dcvs
} -result [list 0 {wrote build/verilog/frl_lsup_dcvs.v} {// written by frlevel: frlevel verilog frl_lsup_dcvs
`timescale 1ns/1ps
`celldefine
module frl_lsup_dcvs (A, Y, VDDL, VDDH, VSS, IOVSS);
    input A;
    output Y;
    inout VDDL;
    inout VDDH;
    inout VSS;
    inout IOVSS;

    assign Y = A;

    specify
        (A => Y) = (0.580, 0.579);
    endspecify
endmodule
`endcelldefine
}]

test verilog-inverting {a library function !A gives an inverting model and path} -body {
    set folder [made_up_workspace]
    rewrite [file join $folder build char tt frl_lsdn.json] {"function": "A"} {"function": "!A"}
    lassign [model $folder frl_lsdn] code output text
    list $code [regexp -all -inline -line {^    assign .*$|^        \(.*$} $text]
} -result {0 {{    assign Y = ~A;} {        (A -=> Y) = (0.511, 0.494);}}}

# the enabled converter's model from and.lib, its function first replaced when one is given
set and_library [file join $cases verilog and.lib]
proc and_model {{function ""} {cell frl_case_and}} {
    set file $::and_library
    if {$function ne ""} {
        set file [file join [scratch] and.lib]
        file copy $::and_library $file
        rewrite $file {function : "A & EN";} "function : \"$function\";"
    }
    frlevel::verilog::converter $cell {ports {A EN Y VDDL VDDH VSS IOVSS}} $file
}

test verilog-and {an AND of two inputs gives one path per input in the function's order, each with the
    delays of its own arc at 0.1 ns and 0.03 pF, on the grid} -body {
    and_model
} -result {// written by frlevel: frlevel verilog frl_case_and
`timescale 1ns/1ps
`celldefine
module frl_case_and (A, EN, Y, VDDL, VDDH, VSS, IOVSS);
    input A;
    input EN;
    output Y;
    inout VDDL;
    inout VDDH;
    inout VSS;
    inout IOVSS;

    assign Y = A & EN;

    specify
        (A => Y) = (0.512, 0.487);
        (EN => Y) = (0.634, 0.598);
    endspecify
endmodule
`endcelldefine
}

test verilog-and-parentheses {outer parentheses and missing blanks give the same model} -body {
    list [expr {[and_model "(A & EN)"] eq [and_model]}] [expr {[and_model "( A&EN )"] eq [and_model]}]
} -result {1 1}

test verilog-and-no-arc {an AND without the timing group of its second input stops the model} -body {
    and_model "" frl_case_and_no_en
} -returnCodes error -match glob -result "*and.lib: pin Y of frl_case_and_no_en has 0 timing groups from EN"

test verilog-and-or {an OR stops the model} -body {
    and_model "A | EN"
} -returnCodes error -match glob -result "*and.lib: pin Y of frl_case_and: function 'A | EN' is not an input pin, its inverse or the AND of two input pins"

test verilog-and-inverted {an inverted input inside the AND stops the model} -body {
    and_model "A & !EN"
} -returnCodes error -match glob -result "*and.lib: pin Y of frl_case_and: function 'A & !EN' is not an input pin, its inverse or the AND of two input pins"

test verilog-and-repeated {an AND of a pin with itself stops the model} -body {
    and_model "A & A"
} -returnCodes error -match glob -result "*and.lib: pin Y of frl_case_and: function 'A & A' names A twice"

test verilog-and-unknown {an AND with a name that is no pin of the cell stops the model} -body {
    and_model "A & B"
} -returnCodes error -match glob -result "*and.lib: pin Y of frl_case_and: function 'A & B': B is not an input pin"

test verilog-and-garbled {an AND without its second input stops the model} -body {
    and_model "A &"
} -returnCodes error -match glob -result "*and.lib: pin Y of frl_case_and: function 'A &' is not an input pin, its inverse or the AND of two input pins"

test verilog-no-library {a converter without the typical library has no model} -body {
    set folder [made_up_workspace]
    lassign [run_frlevel $folder verilog frl_lsdn] code output
    list $code [lindex [split $output \n] 0] [file exists [file join $folder build verilog frl_lsdn.v]]
} -match glob -result {1 {*build/lib/frlevel_typ_1p20V_3p30V_25C.lib: is missing: run frlevel liberty tt} 0}

test verilog-array {the array instantiates the kit's cells by their Verilog port names, and leaves out the substrate ties} -body {
    lassign [model [made_up_workspace frl_abut] frl_abut] code output text
    list $code [lindex [split $text \n] 0] [regexp -all -inline -line {^    (?://|sg13g2|frl_|input pad|output p2c|input A1).*$} $text]
} -result {0 {// written by frlevel: frlevel verilog frl_abut} {{    input pad;} {    output p2c;} {    input A1;}\
{    // the substrate ties Xtap_vss, Xtap_iovss of the CDL have no Verilog model and are left out}\
{    sg13g2_IOPadIn Xpad (.iovdd(VDDH), .iovss(IOVSS), .vdd(VDDL), .vss(VSS), .pad(pad), .p2c(p2c));}\
{    frl_lsup_dcvs X1 (.A(A1), .Y(Y1), .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS), .IOVSS(IOVSS));}\
{    frl_lsup_dcvs X2 (.A(A2), .Y(Y2), .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS), .IOVSS(IOVSS));}\
{    frl_lsdn X3 (.A(A3), .Y(Y3), .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS), .IOVSS(IOVSS));}\
{    frl_lsdn X4 (.A(A4), .Y(Y4), .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS), .IOVSS(IOVSS));}\
{    sg13g2_Filler2000 Xfill (.iovdd(VDDH), .iovss(IOVSS), .vdd(VDDL), .vss(VSS));}}}

test verilog-array-unstated {without a PININFO line the pad keeps the kit's inout} -body {
    set folder [made_up_workspace frl_abut]
    rewrite [file join $folder cells frl_abut frl_abut.cdl] "*.PININFO pad:I\n" ""
    lassign [model $folder frl_abut] code output text
    list $code [regexp -inline -line {^    \S+ pad;$} $text]
} -result {0 {{    inout pad;}}}

test verilog-array-stated-against {a PININFO direction against the instances' stops the array} -body {
    set folder [made_up_workspace frl_abut]
    rewrite [file join $folder cells frl_abut frl_abut.cdl] "*.PININFO pad:I" "*.PININFO pad:I p2c:I"
    lassign [model $folder frl_abut] code output text
    list $code $output
} -match glob -result {1 {*frl_abut.cdl: p2c is stated as input, but the instances make it an output}}

test verilog-array-stated-garbled {a PININFO pin that cannot be read stops the array} -body {
    set folder [made_up_workspace frl_abut]
    rewrite [file join $folder cells frl_abut frl_abut.cdl] "*.PININFO pad:I" "*.PININFO pad:X"
    lassign [model $folder frl_abut] code output text
    list $code $output
} -match glob -result {1 {*frl_abut.cdl: line 8: cannot read the pin 'pad:X'}}

test verilog-array-stated-unknown {a PININFO pin that is no port stops the array} -body {
    set folder [made_up_workspace frl_abut]
    rewrite [file join $folder cells frl_abut frl_abut.cdl] "*.PININFO pad:I" "*.PININFO pads:I"
    lassign [model $folder frl_abut] code output text
    list $code $output
} -match glob -result {1 {*frl_abut.cdl: line 8: pads is no port of frl_abut}}

test verilog-readers {Yosys elaborates the array over the kit's and the converters' models, and Icarus compiles them} -body {
    set folder [made_up_workspace frl_abut]
    foreach cell {frl_lsup_dcvs frl_lsdn frl_abut} {
        model $folder $cell
    }
    set files [concat [list [file join [frlevel::kit_dir ihp-sg13g2] libs.ref sg13g2_io verilog sg13g2_io.v]] \
        [lmap cell {frl_lsup_dcvs frl_lsdn frl_abut} {file join $folder build verilog $cell.v}]]
    set output [run_tool yosys -p "read_verilog [join $files]; hierarchy -check -top frl_abut"]
    set complaints [regexp -all -inline -line {^.*(?:ERROR|Warning).*frl_.*$} $output]
    if {![regexp -line {^End of script} $output]} {
        lappend complaints "yosys did not finish: [lindex [split [string trim $output] \n] end]"
    }
    set output [run_tool iverilog -o [file join $folder build a.out] {*}$files]
    if {![file exists [file join $folder build a.out]]} {
        lappend complaints "iverilog: $output"
    }
    set complaints
} -result {}

test verilog-array-master {an instance of a cell that neither frlevel nor the included netlist has stops the array} -body {
    set folder [made_up_workspace frl_abut]
    rewrite [file join $folder cells frl_abut frl_abut.cdl] "VDDH sg13g2_Filler2000" "VDDH sg13g2_Filler2001"
    lassign [model $folder frl_abut] code output text
    list $code $output [file exists [file join $folder build verilog frl_abut.v]]
} -match glob -result {1 {*frl_abut.cdl: Xfill: sg13g2_Filler2001 is neither a cell of frlevel nor a subcircuit of the netlists that the CDL includes} 0}

test verilog-array-nets {an instance with a net too few stops the array} -body {
    set folder [made_up_workspace frl_abut]
    rewrite [file join $folder cells frl_abut frl_abut.cdl] "VDDH p2c pad" "VDDH p2c"
    lassign [model $folder frl_abut] code output text
    list $code $output
} -match glob -result {1 {*frl_abut.cdl: Xpad connects 5 nets to the 6 ports of sg13g2_IOPadIn}}

cleanupTests
