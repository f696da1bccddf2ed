namespace eval frlevel::datasheet {
    namespace path ::frlevel

    # measured table: figure, label, and the corners the bench runs it at (every corner,
    # or only those of the ripple run)
    variable measured {
        tplh_ps {tpLH} every
        tphl_ps {tpHL} every
        mismatch_pct {mismatch, share of the mean delay} every
        jitter_total_ps {edge jitter with history spread} ripple
        jitter_total_pct {edge jitter, share of the mean delay} ripple
        static_vddl_na {static current from VDDL} every
        static_vddh_na {static current from VDDH} every
        energy_fj {energy per transition} every
        powerseq_vddl_off_ua {current from VDDH, VDDL off after it was up (DC)} every
        powerseq_vddh_off_ua {current from VDDL, VDDH off} every
        slowest_edge_ns {slowest edge over the three holds} every
    }

    # power-sequence table of a cell with an isolation enable, in the same form
    variable sequence {
        sequence_down_y_v {power-down, highest Y over the hold} every
        sequence_down_y_pct {power-down, highest Y, share of VDDH} every
        sequence_down_vddh_ua {power-down, largest current from VDDH} every
        sequence_down_vddh_end_ua {power-down, current from VDDH at the end} every
        sequence_up_y_v {power-up, highest Y} every
        sequence_up_y_pct {power-up, highest Y, share of VDDH} every
        sequence_collapse_y_v {collapse, Y at the end} every
        sequence_collapse_y_pct {collapse, Y at the end, share of VDDH} every
        sequence_collapse_vddh_end_ua {collapse, current from VDDH at the end} every
    }

    # Y above this share of VDDH after the collapse run counts as held high, the bound that
    # the signoff rows set on Y in every power-sequence run
    variable high_share 10

    # a figure's unit from the end of its name
    variable units {ps ps pct % na nA ua uA fj fJ ff fF ns ns um2 um2 v V}

    variable supplies {
        VDDL {core supply} VDDH {IO supply} VSS {core ground} IOVSS {IO ground}
    }

    # the corners of the libraries in which the datasheet reads the mismatch target's range
    variable matched_corners {tt ss}
}

proc frlevel::datasheet::temperature {value} {
    if {$value == round($value)} {
        return [expr {int(round($value))}]
    }
    return [format %g $value]
}

# signoff's where as "CORNER TEMPERATURE", or "" for a condition that is not a corner at
# some temperature
proc frlevel::datasheet::condition {where corners} {
    if {[regexp {^(\w+)$} $where -> corner]} {
        if {![dict exists $corners $corner]} {
            return ""
        }
        set temp [dict get $corners $corner temp]
    } elseif {![regexp {^(\w+) temp=(\S+)$} $where -> corner temp] || ![finite $temp]
            || ![dict exists $corners $corner]} {
        return ""
    }
    return [list $corner [temperature $temp]]
}

proc frlevel::datasheet::heading {key} {
    lassign $key corner temp
    return "$corner, $temp C"
}

# cell -> figure -> the conditions at which a [[spec]] row of the configurations records it
proc frlevel::datasheet::asked {configs corners} {
    set asked [dict create]
    foreach config $configs {
        set settings [corners::read_toml $config]
        set top [expr {[dict exists $settings vars top] ? [dict get $settings vars top] : ""}]
        foreach row [expr {[dict exists $settings spec] ? [dict get $settings spec] : {}}] {
            if {![regexp {^([$]top|\w+)\.(\w+)$} [dict get $row figure] -> cell figure]} {
                continue
            }
            if {$cell eq {$top}} {
                set cell $top
            }
            set names [expr {[dict exists $row corners] ? [dict get $row corners] : [dict keys $corners]}]
            set temps {}
            if {[dict exists $row at]} {
                if {[dict keys [dict get $row at]] ne "temp"} {
                    continue
                }
                set temps [dict get $row at temp]
            }
            set keys [expr {[dict exists $asked $cell $figure] ? [dict get $asked $cell $figure] : {}}]
            foreach corner $names {
                if {![dict exists $corners $corner]} {
                    continue
                }
                foreach temp [expr {[llength $temps] ? $temps : [list [dict get $corners $corner temp]]}] {
                    if {[finite $temp]} {
                        lappend keys [list $corner [temperature $temp]]
                    }
                }
            }
            dict set asked $cell $figure $keys
        }
    }
    return $asked
}

# a figure's entry at one corner and temperature; signoff writes the corner's own
# temperature either bare or as temp=, and the two must agree
proc frlevel::datasheet::entry {figures cell figure key corners} {
    if {![dict exists $figures $cell $figure]} {
        return ""
    }
    set found ""
    dict for {where entry} [dict get $figures $cell $figure] {
        if {[condition $where $corners] ne $key} {
            continue
        }
        if {$found ne "" && ![values::same [dict get $found value] [dict get $entry value]]} {
            fail [dict get $entry file] "$cell.$figure at [heading $key] is [dict get $entry value] in\
                row [dict get $entry row] and [dict get $found value] in row [dict get $found row]\
                of [values::shown [dict get $found file]]"
        }
        set found $entry
    }
    return $found
}

proc frlevel::datasheet::unit {figure} {
    variable units
    set suffix [lindex [split $figure _] end]
    return [expr {[dict exists $units $suffix] ? [dict get $units $suffix] : ""}]
}

# a table's columns: the corners at their own temperatures, then any other temperature
# at which a row records or the values hold one of the listed figures
proc frlevel::datasheet::columns {figures asked cell corners listed} {
    set columns [lmap corner [dict keys $corners] {list $corner [temperature [dict get $corners $corner temp]]}]
    set extra {}
    foreach {figure label runs} $listed {
        set keys [expr {[dict exists $asked $cell $figure] ? [dict get $asked $cell $figure] : {}}]
        if {[dict exists $figures $cell $figure]} {
            foreach where [dict keys [dict get $figures $cell $figure]] {
                lappend keys [condition $where $corners]
            }
        }
        foreach key $keys {
            if {$key ne "" && $key ni $columns && $key ni $extra} {
                lappend extra $key
            }
        }
    }
    set order [dict keys $corners]
    set extra [lsort -command [list apply {{order a b} {
        set first [expr {[lsearch $order [lindex $a 0]] - [lsearch $order [lindex $b 0]]}]
        return [expr {$first ? $first : [lindex $a 1] < [lindex $b 1] ? -1 : [lindex $a 1] > [lindex $b 1]}]
    }} $order] $extra]
    return [concat $columns $extra]
}

# rows of a table of listed figures, and the figures that a row of the configurations
# records but the values lack
proc frlevel::datasheet::table_rows {figures asked cell corners columns listed} {
    set ripple $::frlevel::bench::ripple_corners
    set rows {}
    set missing {}
    foreach {figure label runs} $listed {
        set unit [unit $figure]
        set cells [list $label $unit]
        set keys [expr {[dict exists $asked $cell $figure] ? [dict get $asked $cell $figure] : {}}]
        foreach key $columns {
            set entry [entry $figures $cell $figure $key $corners]
            if {$entry ne ""} {
                if {[dict get $entry unit] ni [list $unit ""]} {
                    fail [dict get $entry file] "$cell.$figure at [heading $key] is in\
                        '[dict get $entry unit]', not $unit"
                }
                lappend cells [dict get $entry value]
            } elseif {$key in $keys} {
                lappend missing "$figure at [heading $key]"
                lappend cells ""
            } elseif {$runs eq "ripple" && [lindex $key 0] ni $ripple} {
                lappend cells "not run"
            } else {
                lappend cells "not recorded"
            }
        }
        lappend rows $cells
    }
    return [dict create rows $rows missing $missing]
}

# what the Liberty of one corner gives the cell: area, pin capacitance, both delays of the
# arc from the input, and from the enable where the cell has one, at the datasheet point,
# and leakage
proc frlevel::datasheet::library {file cell settings {loads {}}} {
    lassign $::frlevel::char::point slew point_load
    if {![llength $loads]} {
        set loads [list $point_load]
    }
    set parsed [verilog::read_liberty $file]
    if {[verilog::attribute [lindex $parsed 3] leakage_power_unit] ne "1pW"} {
        fail $file "leakage_power_unit is not 1pW"
    }
    set group [verilog::cell_group $file $parsed $cell]
    set body [lindex $group 3]
    set summary [dict create file $file]
    foreach key {area cell_leakage_power} {
        set text [verilog::attribute $body $key]
        if {$text eq ""} {
            fail $file "cell $cell has no $key"
        }
        dict set summary $key [verilog::number $file "$key of $cell" $text]
    }

    set input [dict get $settings input]
    set enable [dict get $settings enable]
    set output [dict get $settings output]
    set sources [concat $input $enable]
    dict set summary capacitance {}
    foreach pin [verilog::groups $body pin] {
        set name [lindex $pin 2 0]
        if {[verilog::attribute [lindex $pin 3] direction] ne "input"} {
            continue
        }
        set text [verilog::attribute [lindex $pin 3] capacitance]
        if {$text eq ""} {
            fail $file "pin $name of $cell has no capacitance"
        }
        dict set summary capacitance $name [verilog::number $file "capacitance of $cell pin $name" $text]
    }
    foreach source $sources {
        if {![dict exists $summary capacitance $source]} {
            fail $file "cell $cell has no input pin $source"
        }
    }

    set pin [verilog::group $file $body pin $output "cell $cell"]
    dict set summary function [verilog::attribute [lindex $pin 3] function]
    set exact 1
    foreach source $sources {
        set timing [lmap group [verilog::groups [lindex $pin 3] timing] {
            expr {[verilog::attribute [lindex $group 3] related_pin] eq $source ? $group : [continue]}
        }]
        if {[llength $timing] != 1} {
            fail $file "pin $output of $cell has [llength $timing] timing groups from $source"
        }
        set arc "the arc $source to $output of $cell"
        foreach {kind key} {cell_rise rise cell_fall fall} {
            set table [verilog::table $file $parsed [lindex $timing 0] $kind $arc]
            dict set summary tables $source $key $table
            foreach load $loads {
                dict set summary delays $load $source $key [verilog::interpolate $file "$kind of $arc" $table $slew $load]
                foreach index {index_1 index_2} x [list $slew $load] {
                    if {![llength [lmap value [dict get $table $index] {expr {abs($value - $x) < 1e-9 ? 1 : [continue]}}]]} {
                        set exact 0
                    }
                }
            }
        }
    }
    dict set summary exact $exact
    return $summary
}

# the mismatch of cell_rise and cell_fall of an arc at each point of its tables, in %
# of their mean: rows by input slew, columns by load; both tables must share their grid
proc frlevel::datasheet::mismatch_grid {summary source} {
    set rise [dict get $summary tables $source rise]
    set fall [dict get $summary tables $source fall]
    foreach key {index_1 index_2} {
        if {[dict get $rise $key] ne [dict get $fall $key]} {
            fail [dict get $summary file] "cell_rise and cell_fall from $source have different $key"
        }
    }
    set grid {}
    foreach rise_row [dict get $rise values] fall_row [dict get $fall values] {
        lappend grid [lmap r $rise_row f $fall_row {expr {abs($r - $f) / (($r + $f) / 2.0) * 100}}]
    }
    return [dict create slews [dict get $rise index_1] loads [dict get $rise index_2] grid $grid]
}

# the points of one index, given by a list of flags, around the one at index at: the
# first and last of the unbroken run of set flags that holds it, or {} if its own is unset
proc frlevel::datasheet::run_around {flags at} {
    if {![lindex $flags $at]} {
        return {}
    }
    set first $at
    while {$first > 0 && [lindex $flags [expr {$first - 1}]]} {
        incr first -1
    }
    set last $at
    while {$last < [llength $flags] - 1 && [lindex $flags [expr {$last + 1}]]} {
        incr last
    }
    return [list $first $last]
}

# a range of grid points in words, from values in ns or pF: "loads from 2 to 100 fF", or
# "the load of 30 fF alone" where the range is one point
proc frlevel::datasheet::span {what first last unit} {
    set from [format %g [expr {$first * 1000}]]
    set to [format %g [expr {$last * 1000}]]
    if {$from eq $to} {
        return "the [string range $what 0 end-1] of $from $unit alone"
    }
    return "$what from $from to $to $unit"
}

# whether a slew and a load are a point of the rise table of an arc in every summary
proc frlevel::datasheet::on_grid {summaries source slew load} {
    foreach summary $summaries {
        set table [dict get $summary tables $source rise]
        foreach key {index_1 index_2} x [list $slew $load] {
            if {![llength [lmap value [dict get $table $key] {expr {abs($value - $x) < 1e-9 ? 1 : [continue]}}]]} {
                return 0
            }
        }
    }
    return 1
}

# the unbroken ranges of input slew (at the load) and of load (at the slew) around a
# table point over which the mismatch of every given library is at most the limit:
# {slew_first slew_last} and {load_first load_last} in ns and pF, each {} where the point
# itself misses; the point must be a grid point of every library
proc frlevel::datasheet::matched_range {summaries source slew load limit} {
    set slew_flags {}
    set load_flags {}
    set slews {}
    set loads {}
    foreach summary $summaries {
        set table [mismatch_grid $summary $source]
        if {![llength $slews]} {
            set slews [dict get $table slews]
            set loads [dict get $table loads]
        } elseif {$slews ne [dict get $table slews] || $loads ne [dict get $table loads]} {
            fail [dict get $summary file] "the grid of the arc from $source differs between the libraries"
        }
        set row [lsearch -exact [lmap value $slews {expr {abs($value - $slew) < 1e-9}}] 1]
        set column [lsearch -exact [lmap value $loads {expr {abs($value - $load) < 1e-9}}] 1]
        if {$row < 0 || $column < 0} {
            fail [dict get $summary file] "the arc from $source has no point at $slew ns and $load pF"
        }
        set grid [dict get $table grid]
        set by_slew [lmap values $grid {expr {[lindex $values $column] <= $limit}}]
        set by_load [lmap value [lindex $grid $row] {expr {$value <= $limit}}]
        if {![llength $slew_flags]} {
            set slew_flags $by_slew
            set load_flags $by_load
        } else {
            set slew_flags [lmap a $slew_flags b $by_slew {expr {$a && $b}}]
            set load_flags [lmap a $load_flags b $by_load {expr {$a && $b}}]
        }
    }
    set slew_run [run_around $slew_flags $row]
    set load_run [run_around $load_flags $column]
    return [list [lmap index $slew_run {lindex $slews $index}] [lmap index $load_run {lindex $loads $index}]]
}

# where the Liberty of the mismatch target's corners meets the target, at each load that a
# bench uses: the input slews at that load and the loads at the datasheet's slew
proc frlevel::datasheet::matched_lines {libraries input output slew loads} {
    variable matched_corners
    set limit $::frlevel::select::mismatch_target
    set summaries [lmap name $matched_corners {dict get $libraries $name}]
    set files [lmap summary $summaries {file tail [dict get $summary file]}]
    set sentences {}
    foreach load $loads {
        set fF [format %.0f [expr {$load * 1000}]]
        set ps [format %.0f [expr {$slew * 1000}]]
        if {![on_grid $summaries $input $slew $load]} {
            lappend sentences "$fF fF and $ps ps are no point of the tables, so no range is given there."
            continue
        }
        lassign [matched_range $summaries $input $slew $load $limit] slew_range load_range
        if {![llength $slew_range]} {
            lappend sentences "At $fF fF and $ps ps the tables miss it."
            continue
        }
        lassign $slew_range first last
        lassign $load_range low high
        lappend sentences "At $fF fF it holds for [span "input slews" $first $last ps],\
            and at $ps ps for [span loads $low $high fF]."
    }
    return [list "The rise and fall delays of $input to $output in [compare::join_words $files] differ by at most\
        [format %g $limit]% of their mean, the mismatch target, over the unbroken run of table points around each\
        bench's point. [join $sentences " "] An input slew is the 10% to 90% time of a straight ramp on $input,\
        so the measured mismatch, from the benches' ramp, holds for a driver whose edge on $input lies in\
        that range; a slower edge, from a weaker driver or a longer wire, moves the delays apart." ""]
}

# slice port -> the ring pin whose tracks it takes, as the template states them
proc frlevel::datasheet::rails {file} {
    set rails [dict create]
    foreach line [split [read_file $file] \n] {
        if {[regexp {^\s*rail\s+(\S+)\s+(\S+)\s*$} $line -> port pin]} {
            dict set rails $port $pin
        }
    }
    return $rails
}

# the function in a sentence, from the Liberty's function of the output
proc frlevel::datasheet::follows {function input {enable ""}} {
    if {$function eq $input} {
        return "following $input"
    }
    if {$enable ne "" && $function eq "$input & $enable"} {
        return "the AND of $input and $enable"
    }
    return "inverting $input"
}

proc frlevel::datasheet::commit {} {
    set run [values::commit]
    set state [expr {[dict get $run changed] ? "with changes that are not committed" : "without changes"}]
    return "The tree was at commit [dict get $run commit], $state."
}

proc frlevel::datasheet::netlist_text {kinds} {
    set words {}
    foreach kind $kinds {
        switch -- $kind {
            layout { lappend words "the netlist extracted from the layout" }
            schematic { lappend words "the schematic's netlist" }
            default { lappend words "the $kind netlist" }
        }
    }
    return [join $words " and "]
}

proc frlevel::datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# a column's key in a sentence: the corner alone at its own temperature
proc frlevel::datasheet::place {key corners} {
    lassign $key corner temp
    if {$temp == [temperature [dict get $corners $corner temp]]} {
        return $corner
    }
    return "$corner at $temp C"
}

# the power-sequence section: the rule, the runs, their table, and what the collapse run
# shows; shares is column key -> Y's share of VDDH after the collapse
proc frlevel::datasheet::sequence_lines {settings corners columns rows shares} {
    variable high_share
    set input [dict get $settings input]
    set enable [dict get $settings enable]
    set output [dict get $settings output]
    set in_rail [dict get $settings input_rail]
    set out_rail [dict get $settings output_rail]
    foreach name {ramp hold up_hold after} {
        set $name [format %g [expr {[set ::frlevel::bench::sequence_$name] * 1e6}]]
    }

    set lines [list "## Power sequence" ""]
    lappend lines "$enable must fall before $in_rail goes down, and $in_rail must be up before $enable\
        rises, so that $output is held low whenever $in_rail is missing." ""
    lappend lines "The power-down run takes $enable low, then ramps $in_rail and $input down over $ramp us\
        and holds $in_rail off for $hold us. $output and the current from $out_rail are taken over the\
        hold. The power-up run, with $enable low throughout, ramps $in_rail and $input down in the\
        same way, holds $in_rail off for $up_hold us and ramps both up again over $ramp us. $output is\
        taken from the start of the ramp up until $after us after it. The collapse run starts with\
        $enable and $output high and ramps $in_rail, $input and $enable down together over $ramp us.\
        $output and the current from $out_rail are taken $hold us after the ramp." ""
    set header [list figure unit {*}[lmap key $columns {heading $key}]]
    lappend lines [table $header $rows] ""

    set high [dict keys [dict filter $shares script {key share} {expr {$share > $high_share}}]]
    if {[llength $high]} {
        lappend lines "$output stays high when $in_rail, $input and $enable collapse together, as the\
            collapse run shows at [compare::join_words [lmap key $high {place $key $corners}]]. With $enable high,\
            every pull-down driven at $in_rail is off once $in_rail has gone, so the latch holds\
            $output high from $out_rail. Clamping $output would take a detector of a missing\
            $in_rail, and no such detector draws less from $out_rail than the static limit, which\
            is why the sequencing rule stands." ""
    } else {
        lappend lines "$output went low in the collapse run at every corner." ""
    }
    return $lines
}

proc frlevel::datasheet {cell args} {
    set options [values::options datasheet $args [dict create \
        values [list [path build sim cells spec values.csv]] \
        configs [list [path signoff cells.toml]] \
        out [path datasheet $cell.md]]]
    set cells [liberty::cells]
    if {$cell in $cells} {
        set page [datasheet::page $cell [dict get $options values] [dict get $options configs]]
    } elseif {[file exists [path cells $cell $cell.cdl]]} {
        set page [datasheet::plain_page $cell [dict get $options values] [dict get $options configs]]
    } else {
        fail $cell "is no cell of the library; there are [join $cells {, }]"
    }
    write_file [dict get $options out] $page
    puts "wrote [values::shown [dict get $options out]]"
    return 0
}

proc frlevel::datasheet::page {cell files configs} {
    variable supplies
    set corners [dict get [corners::read] corners]
    set settings [liberty::cell_settings $cell]
    set template [path template pad_slice.tcl]
    set slice [template::read $template]
    set rails [rails $template]
    set figures [values::read $configs $files]
    set asked [asked $configs $corners]
    set input [dict get $settings input]
    set enable [dict get $settings enable]
    set output [dict get $settings output]

    # measured figures, and the power-sequence ones of a cell with an enable, all missing
    # ones named at once
    variable measured
    variable sequence
    set columns [columns $figures $asked $cell $corners $measured]
    set measured_table [table_rows $figures $asked $cell $corners $columns $measured]
    set missing [dict get $measured_table missing]
    if {$enable ne ""} {
        set sequence_columns [columns $figures $asked $cell $corners $sequence]
        set sequence_table [table_rows $figures $asked $cell $corners $sequence_columns $sequence]
        lappend missing {*}[dict get $sequence_table missing]

        # the collapse run decides the closing sentence, so it is wanted at every corner
        # even where no row records it
        set own [lmap corner [dict keys $corners] {list $corner [temperature [dict get $corners $corner temp]]}]
        set shares [dict create]
        foreach key $sequence_columns {
            set entry [entry $figures $cell sequence_collapse_y_pct $key $corners]
            if {$entry ne ""} {
                dict set shares $key [dict get $entry value]
            } elseif {$key in $own && "sequence_collapse_y_pct at [heading $key]" ni $missing} {
                lappend missing "sequence_collapse_y_pct at [heading $key]"
            }
        }
    }
    # the same figures from each bench that loads the output more heavily
    set heavy [dict filter [values::loaded $configs] script {name entry} {expr {[dict get $entry cell] eq $cell}}]
    set heavy_tables [dict create]
    dict for {name entry} $heavy {
        set heavy_columns [columns $figures $asked $name $corners $measured]
        set heavy_table [table_rows $figures $asked $name $corners $heavy_columns $measured]
        lappend missing {*}[lmap item [dict get $heavy_table missing] {string cat "$name.$item"}]
        dict set heavy_tables $name [dict create columns $heavy_columns rows [dict get $heavy_table rows]]
    }
    set area ""
    foreach key $columns {
        set entry [entry $figures $cell converter_area_um2 $key $corners]
        if {$entry ne ""} {
            set area [dict get $entry value]
            break
        }
    }
    if {$area eq ""} {
        lappend missing converter_area_um2
    }
    if {[llength $missing]} {
        fail $cell "the values lack [join $missing {, }]"
    }
    set kinds [values::netlists $figures $cell]

    # Liberty of every corner, at the datasheet point and at each heavier bench's load
    lassign $::frlevel::char::point slew point_load
    set loads [list $point_load]
    dict for {name entry} $heavy {
        set load [expr {[dict get $entry load] / 1000.0}]
        if {abs($load - $point_load) > 1e-12 && $load ni $loads} {
            lappend loads $load
        }
    }
    set libraries [dict create]
    dict for {name corner} $corners {
        set file [path lib [dict get $corner library].lib]
        dict set libraries $name [library $file $cell $settings $loads]
    }
    set function [dict get $libraries tt function]
    if {$enable ne "" && [string map {" " ""} $function] ne "$input&$enable"} {
        fail [dict get $libraries tt file] "function of pin $output of $cell is '$function', not '$input & $enable'"
    }

    set type [dict get $settings level_shifter_type]
    set in_rail [dict get $settings input_rail]
    set out_rail [dict get $settings output_rail]
    set lines [list "# $cell" ""]
    set text "$cell is [expr {$type eq "LH" ? "an up-converter" : "a down-converter"}] slice of the pad ring."
    set described [lindex [split [read_file [path cells $cell $cell.cdl]] \n] 0]
    if {[regexp "^\\*\\s*$cell:\\s*(\[^,\]+)" $described -> phrase]} {
        append text " Its schematic describes it as a [string trim $phrase]."
    }
    set driven [expr {$enable eq "" ? "$input is" : "$input and $enable are"}]
    append text " $driven driven from 0 to $in_rail, and $output swings from 0 to $out_rail,\
        [follows $function $input $enable]."
    lappend lines $text ""

    # ports
    set tt [dict get $corners tt]
    set rows {}
    foreach port [dict get $settings ports] {
        if {[dict exists $settings pins $port]} {
            set pin [dict get $settings pins $port]
            set rail [dict get $pin power]
            if {$port eq $enable} {
                set description "isolation enable, 0 to $rail, low clamps $output low"
            } elseif {[dict get $pin direction] eq "input"} {
                set description "data input, 0 to $rail"
            } else {
                set description "output, 0 to $rail, [follows $function $input $enable]"
            }
            lappend rows [list $port [dict get $pin direction] $rail $description]
            continue
        }
        lassign [dict get $::frlevel::liberty::supplies $port] kind
        set direction [expr {$kind eq "primary_power" ? "power" : "ground"}]
        set description [expr {[dict exists $supplies $port] ? [dict get $supplies $port] : $direction}]
        if {[dict exists $rails $port]} {
            append description ", on the ring's [dict get $rails $port] tracks"
        }
        set key [string tolower $port]
        if {[dict exists $tt $key]} {
            append description ", [format %.2f [dict get $tt $key]] V at tt"
        }
        if {[dict exists $slice taps substrate] && [dict get $slice taps substrate] eq $port} {
            append description ", the one net that taps the substrate"
        }
        lappend rows [list $port $direction [string map {_ " "} $kind] $description]
    }
    lappend lines "## Ports" "" [table {port direction {rail or kind} description} $rows] ""

    # measured
    set voltages [join [lmap name [dict keys $corners] {
        format "%s %.2f and %.2f V" $name [dict get $corners $name vddl] [dict get $corners $name vddh]
    }] ", "]
    set held ""
    if {$enable ne ""} {
        set held " $enable is held high while $input is driven, and the static currents are the worst\
            over the states of $input and $enable."
    }
    lappend lines "## Measured" ""
    lappend lines "The benches drive $input with a [format %.0f [expr {$::frlevel::bench::ramp * 0.8 * 1e12}]] ps ramp\
        (10% to 90%) and load $output with [format %.0f [expr {$::frlevel::bench::load * 1e15}]] fF.$held\
        VDDL and VDDH are $voltages. \"Not run\" marks a figure that the\
        bench does not measure at that corner, and \"not recorded\" one that it measures but no\
        row of the signoff configurations keeps." ""
    set header [list figure unit {*}[lmap key $columns {heading $key}]]
    lappend lines [table $header [dict get $measured_table rows]] ""
    lappend lines {*}[matched_lines $libraries $input $output $slew $loads]
    if {$type eq "LH" && $enable eq ""} {
        lappend lines "The current from VDDH with VDDL off is the DC state after VDDL has been up. A start with\
            VDDH up first and VDDL still off is not that state: every pull-down is driven from VDDL and so is\
            off, nothing sets the cell's state, it draws far more than 1 uA from VDDH, and $output is undefined\
            until VDDL comes up.\
            Bring VDDL up before or with VDDH, or use frl_lsup_slc_iso with EN low where $output must stay\
            defined while VDDL is missing." ""
    }
    dict for {name entry} $heavy {
        set load [format %g [dict get $entry load]]
        lappend lines "## Measured at $load fF" ""
        lappend lines "The same benches with $output loaded by $load fF." ""
        set header [list figure unit {*}[lmap key [dict get $heavy_tables $name columns] {heading $key}]]
        lappend lines [table $header [dict get $heavy_tables $name rows]] ""
    }
    if {$enable ne ""} {
        lappend lines {*}[sequence_lines $settings $corners $sequence_columns [dict get $sequence_table rows] $shares]
    }

    # liberty
    set exact [expr {[llength [lmap name [dict keys $libraries] {expr {[dict get $libraries $name exact] ? [continue] : 0}}]] == 0}]
    lappend lines "## Liberty" ""
    set sources [concat $input $enable]
    set arcs "the arc $input to $output"
    if {$enable ne ""} {
        set arcs "the arcs $input to $output and $enable to $output"
    }
    lappend lines "Delays are those of $arcs at [format %.0f [expr {$slew * 1000}]] ps\
        input slew and [compare::join_words [lmap load $loads {format %.0f [expr {$load * 1000}]}]] fF load,\
        [expr {$exact ? "a point of every table" : "interpolated between the points of the tables"}].\
        Leakage is cell_leakage_power, the mean over the input states summed over the supplies." ""
    set names [dict keys $libraries]
    set rows [list [list library {} {*}[lmap name $names {file tail [dict get $libraries $name file]}]]]
    lappend rows [list area um2 {*}[lmap name $names {format %g [dict get $libraries $name area]}]]
    foreach pin [dict keys [dict get $libraries tt capacitance]] {
        lappend rows [list "$pin capacitance" fF {*}[lmap name $names {
            if {![dict exists $libraries $name capacitance $pin]} {
                fail [dict get $libraries $name file] "cell $cell has no input pin $pin"
            }
            format %.2f [expr {[dict get $libraries $name capacitance $pin] * 1000}]
        }]]
    }
    foreach load $loads {
        set at [expr {$load == $point_load ? "" : " at [format %.0f [expr {$load * 1000}]] fF"}]
        foreach source $sources {
            foreach {key edge} {rise rising fall falling} {
                lappend rows [list "$source to $output, $output $edge$at" ps {*}[lmap name $names {
                    format %.1f [expr {[dict get $libraries $name delays $load $source $key] * 1000}]
                }]]
            }
        }
    }
    lappend rows [list leakage pW {*}[lmap name $names {format %g [dict get $libraries $name cell_leakage_power]}]]
    lappend lines [table [list figure unit {*}$names] $rows] ""

    # area
    set width [dict get $slice width]
    set height [dict get $slice height]
    lappend lines "## Area" ""
    lappend lines "The slice is [format %g $width] um wide and [format %g $height] um tall\
        ([format %g [expr {$width * $height}]] um2). The converter, the bounding box of its devices,\
        wells and rings, takes $area um2 of it." ""

    # run
    lappend lines "## Run" ""
    lappend lines "The measured figures are signoff's values in [join [lmap file $files {values::shown $file}] {, }],\
        kept by the rows of [join [lmap file $configs {values::shown $file}] {, }], and were simulated on\
        [netlist_text $kinds]. The Liberty figures are read\
        from [join [lmap name $names {values::shown [dict get $libraries $name file]}] {, }]. [commit]"
    return [join $lines \n]\n
}

# a cell without Liberty: a slice of supplies alone or an array; its ports, what it
# holds, the figures of its benches that rows record, and its size
proc frlevel::datasheet::plain_page {cell files configs} {
    variable supplies
    set corners [dict get [corners::read] corners]
    set cdl [path cells $cell $cell.cdl]
    set circuit [cdl::read $cdl $cell]
    set template [path template pad_slice.tcl]
    set slice [template::read $template]
    set rails [rails $template]
    set figures [values::read $configs $files]
    set asked [asked $configs $corners]

    set lines [list "# $cell" ""]
    set described [lindex [split [read_file $cdl] \n] 0]
    if {![regexp "^\\*\\s*$cell:\\s*(.*)$" $described -> phrase]} {
        fail $cdl "does not begin with a line that describes $cell"
    }
    set instances [dict filter [dict get $circuit instances] script {name instance} {
        expr {[dict get $instance master] ni {ptap1 ntap1}}
    }]
    set kind [expr {[dict size $instances] ? "an array of the pad ring" : "a slice of the pad ring"}]
    lappend lines "$cell is $kind: [string trim $phrase]." ""
    set notes {}
    foreach line [lrange [split [read_file $cdl] \n] 1 end] {
        if {![regexp {^\*\s+(.*)$} $line -> text]} {
            break
        }
        lappend notes [string trim $text]
    }
    if {[llength $notes] && ![dict size $instances]} {
        set text [join $notes " "]
        lappend lines "[string toupper [string index $text 0]][string range $text 1 end]." ""
    }

    # ports
    set rows {}
    foreach port [dict get $circuit ports] {
        if {[dict exists $::frlevel::liberty::supplies $port]} {
            lassign [dict get $::frlevel::liberty::supplies $port] pg_type
            set description [dict get $supplies $port]
            if {[dict exists $rails $port]} {
                append description ", on the ring's [dict get $rails $port] tracks"
            }
            lappend rows [list $port [expr {$pg_type eq "primary_power" ? "power" : "ground"}] $description]
        } else {
            set reached {}
            dict for {name instance} $instances {
                set master [dict get $instance master]
                set own [path cells $master $master.cdl]
                set order [expr {[file exists $own] ? [dict get [cdl::read $own $master] ports]
                    : [cdl::ports [file join [kit_dir [dict get $slice kit]] [dict get $slice netlist]] $master]}]
                foreach position [lsearch -all -exact [dict get $instance nets] $port] {
                    lappend reached "$name.[lindex $order $position] ($master)"
                }
            }
            lappend rows [list $port signal [join $reached {, }]]
        }
    }
    lappend lines "## Ports" "" [table {port kind description} $rows] ""

    # instances, in the order of the recipe
    if {[dict size $instances]} {
        set rows {}
        foreach line [split [read_file [path cells $cell layout.tcl]] \n] {
            if {[regexp {^\s*place\s+(\S+)(\s+mirrored)?\s*$} $line -> name mirrored]} {
                lappend rows [list $name [dict get $instances $name master] [expr {$mirrored ne "" ? "yes" : "no"}]]
            }
        }
        lappend lines "## Instances" "" "Left to right, each by its abutment box." "" \
            [table {instance cell mirrored} $rows] ""
    }

    # the figures of each bench of the cell that a row records
    set missing {}
    foreach config $configs {
        set settings [corners::read_toml $config]
        foreach bench [expr {[dict exists $settings bench] ? [dict get $settings bench] : {}}] {
            if {![dict exists $bench cell] || [dict get $bench cell] ne $cell} {
                continue
            }
            set name [dict get $bench name]
            if {![dict exists $asked $name]} {
                continue
            }
            set listed {}
            foreach figure [lsort [dict keys [dict get $asked $name]]] {
                lappend listed $figure [string map {_ " "} $figure] every
            }
            set columns [columns $figures $asked $name $corners $listed]
            set measured [table_rows $figures $asked $name $corners $columns $listed]
            lappend missing {*}[lmap item [dict get $measured missing] {string cat "$name.$item"}]
            set header [list figure unit {*}[lmap key $columns {heading $key}]]
            lappend lines "## Bench $name" "" "The figures of [file tail [dict get $bench deck]], which signoff runs\
                on the extracted netlist." "" [table $header [dict get $measured rows]] ""
        }
    }
    if {[llength $missing]} {
        fail $cell "the values lack [join $missing {, }]"
    }

    lappend lines "## Area" ""
    if {[dict size $instances]} {
        set width 0.0
        foreach instance [dict values $instances] {
            set width [expr {$width + [dict get [build::master [dict get $instance master] $slice] width]}]
        }
        lappend lines "The array is [format %g $width] um wide and [format %g [dict get $slice height]] um tall." ""
    } else {
        lappend lines "The slice is [format %g [dict get $slice width]] um wide and\
            [format %g [dict get $slice height]] um tall." ""
    }
    lappend lines "## Run" ""
    lappend lines "The figures are signoff's values in [join [lmap file $files {values::shown $file}] {, }], kept by\
        the rows of [join [lmap file $configs {values::shown $file}] {, }]. [commit]"
    return [join $lines \n]\n
}
