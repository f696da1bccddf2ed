# frlevel bench CELL: the study's figures of one cell at one corner, on the netlist and
# models that signoff gives ($SIGNOFF_NETLIST, $SIGNOFF_HEADER), or, with -corner, on
# build/extracted and the corner of corners.tcl

namespace eval frlevel::bench {
    namespace path ::frlevel

    # input ramp 0 to 100% (100 ps from 10 to 90%), load on Y, maximum step
    variable ramp 125e-12
    variable load 30e-15
    variable step 20e-12

    # ripple run: A at 25 MHz, VDDH plus a 5% sine at 0.618034 times that, so that
    # successive edges sample the ripple at spread phases; four periods settle first
    variable period 40e-9
    variable ripple_ratio 0.618034
    variable ripple_share 0.05
    variable settle 4
    variable count 32

    # history run: edges after a DC start, after 20 ns and after a hold
    variable hold 2e-6

    # stress run: the fastest characterised slew (20 ps from 10 to 90%) and the lightest
    # load; a finer step so that the overshoot peaks are resolved
    variable fast_ramp 25e-12
    variable fast_load 2e-15
    variable fast_step 5e-12

    # ripple and history run at these corners only: 5% ripple on the fast corner's
    # 3.6 V would exceed the thick-oxide rating
    variable ripple_corners {tt ss}

    # VDDL 10% low is run at tt, with the VDDL of this condition of corners.tcl
    variable low_condition tt_vddl_low
    variable low_corner tt

    # .meas against the numpy reader: 0.05 ps or 0.1%, whichever is larger; a window's
    # level 1 uV and its current 1 pA or 0.1%
    variable agree_ps 0.05
    variable agree_share 0.001
    variable window_floor_v 1e-6
    variable window_floor_a 1e-12

    # ripple frequencies as (n + ripple_ratio) / period; n = 0 is the bench's own, the
    # study adds faster ones with -ripple
    variable harmonics {0}

    # static pair: VDDH at nominal less and plus the ripple's amplitude, no ripple, the
    # output threshold held at half of nominal VDDH; at the corners of the ripple run. Three
    # levels between them give the static peak-to-peak, which a delay that turns with VDDH
    # inside the ripple's range needs
    variable pair_corners {tt ss}
    variable pair_levels {low -1 low_mid -0.5 mid 0 high_mid 0.5 high 1}

    # the ports of a converter, and of one with an isolation enable EN, which every run
    # but the power-sequence runs holds high
    variable port_sets {{A Y VDDL VDDH VSS IOVSS} {A EN Y VDDL VDDH VSS IOVSS}}

    # the isolation cell's power-sequence runs: a settled start, VDDL ramped over 1 us
    # (A and EN, driven from VDDL, with it), VDDL held off for 10 us; power-up ramps VDDL
    # back over 1 us after a 2 us hold and runs 2 us more; a 1 ns step resolves the ramps
    variable sequence_start 1e-6
    variable sequence_ramp 1e-6
    variable sequence_hold 10e-6
    variable sequence_up_hold 2e-6
    variable sequence_after 2e-6
    variable sequence_step 1e-9
}

proc frlevel::bench {cell args} {
    set options [bench::options $args]
    set settings [bench::settings $cell $options]
    set folder [dict get $settings folder]
    file mkdir $folder

    set pins [kit::pins $cell]
    if {[kit::known $cell]} {
        dict set settings netlist [kit::bench_netlist $cell [dict get $settings netlist] $folder]
    }
    set netlist [extracted::read [dict get $settings netlist] $cell]
    set ports [dict get $netlist ports]
    if {[lsort $ports] ni [lmap set $bench::port_sets {lsort $set}]} {
        fail [dict get $settings netlist] "ports of $cell are neither\
            [join [lmap set $bench::port_sets {join $set { }}] { nor }]"
    }
    set slice [template::read [path template pad_slice.tcl]]
    set kit [dict get $slice kit]

    # decks, one folder a run
    set plan [bench::plan $cell $settings $pins $netlist $kit]
    set only [dict get $options only]
    if {[llength $only]} {
        foreach name $only {
            if {![dict exists $plan $name]} {
                fail $name "is no run of frlevel bench at [dict get $settings corner]; there are [join [dict keys $plan] {, }]"
            }
        }
        set plan [dict filter $plan script {name run} {expr {$name in $only}}]
    }
    set spiceinit [size::spiceinit $kit]
    set folders {}
    dict for {name run} $plan {
        set run_folder [file join $folder $name]
        file delete -force $run_folder
        write_file [file join $run_folder .spiceinit] $spiceinit
        write_file [file join $run_folder deck.sp] [dict get $run deck]
        lappend folders $run_folder
    }
    set failed [size::simulate $folders [dict get $options jobs]]
    foreach run_folder $folders {
        set problem [bench::log_errors [file join $run_folder ngspice.log]]
        if {$run_folder in $failed && $problem eq ""} {
            fail [file join $run_folder ngspice.log] "ngspice failed"
        }
        if {$problem ne ""} {
            fail [file join $run_folder ngspice.log] $problem
        }
        if {![llength [glob -nocomplain -directory $run_folder *.raw]]} {
            fail $run_folder "ngspice wrote no raw file"
        }
    }

    # .meas and printed values of every run
    set values [dict create]
    dict for {name run} $plan {
        dict set values $name [bench::printed [file join $folder $name ngspice.log]]
    }

    # the same delays from the raw files, by the numpy reader
    set measures {}
    dict for {name run} $plan {
        foreach measure [dict get $run measures] {
            lappend measures [dict merge $measure [dict create run $name]]
        }
    }
    set windows {}
    dict for {name run} $plan {
        if {[dict exists $run windows]} {
            lappend windows {*}[dict get $run windows]
        }
    }
    set figures [bench::figures $settings $pins $plan $values]
    if {[llength $measures]} {
        set spreads [bench::spreads $plan]
        set second [bench::remeasure $folder $measures $spreads $windows]
        set figures [dict merge $figures [bench::agreement $measures $values $spreads $second $windows]]
    }
    set figures [dict merge $figures [bench::area [path build area $cell.area] $slice]]

    puts "bench $cell at [dict get $settings corner]: [dict get $settings description],\
        [bench::number [expr {[dict get $settings load] * 1e15}]] fF on Y"
    dict for {name value} $figures {
        puts "$name = $value"
    }

    # thin-oxide stress over every run that simulates the cell
    set raws {}
    dict for {name run} $plan {
        if {[dict get $run stress]} {
            lappend raws {*}[lsort [glob -directory [file join $folder $name] *.raw]]
        }
    }
    if {[llength $raws]} {
        bench::stress [dict get $settings netlist] $cell $raws
    }
    return 0
}

proc frlevel::bench::options {arguments} {
    variable harmonics
    variable load
    set options [dict create jobs 1 corner "" netlist "" header "" dir "" step "" only {} \
        temp "" harmonics $harmonics load $load]
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        set value [lindex $arguments [incr index]]
        if {$index >= [llength $arguments]} {
            fail $word "needs a value"
        }
        switch -- $word {
            -j { dict set options jobs [job_count $value] }
            -corner - -netlist - -header - -dir { dict set options [string range $word 1 end] $value }
            -step {
                if {![finite $value] || $value <= 0 || $value > 20} {
                    fail -step "takes a maximum step in ps, above 0 and at most 20, not '$value'"
                }
                dict set options step [expr {$value * 1e-12}]
            }
            -only { dict set options only [split $value ,] }
            -load {
                if {![finite $value] || $value <= 0 || $value > 1000} {
                    fail -load "takes the load on Y in fF, above 0 and at most 1000, not '$value'"
                }
                dict set options load [expr {$value / 1e15}]
            }
            -temp {
                if {![finite $value]} {
                    fail -temp "takes a temperature in C, not '$value'"
                }
                dict set options temp $value
            }
            -ripple {
                set numbers [split $value ,]
                foreach number $numbers {
                    if {![string is digit -strict $number] || $number > 99} {
                        fail -ripple "takes whole numbers n from 0 to 99, the ripple at (n + 0.618034) times 25 MHz, not '$value'"
                    }
                }
                dict set options harmonics [lsort -integer -unique [lmap number $numbers {scan $number %d}]]
            }
            default { fail $word "is no option of frlevel bench" }
        }
    }
    return $options
}

# corner, supplies, files and folder: signoff's where it runs the bench, else -corner
proc frlevel::bench::settings {cell options} {
    variable step
    set settings [dict create step $step harmonics [dict get $options harmonics] \
        load [dict get $options load]]
    if {[dict get $options step] ne ""} {
        dict set settings step [dict get $options step]
    }
    if {[dict get $options corner] ne ""} {
        set corner [dict get $options corner]
        set all [corners::read]
        if {![dict exists $all corners $corner]} {
            fail [path corners.tcl] "has no corner $corner"
        }
        set values [dict get $all corners $corner]
        set suffix ""
        if {[dict get $options temp] ne ""} {
            dict set values temp [dict get $options temp]
            set suffix _[string map {- m} [dict get $options temp]]C
        }
        set header [dict get $options header]
        set netlist [dict get $options netlist]
        if {$netlist eq ""} {
            set netlist [expr {[kit::known $cell] ? [path build kit $cell.spice] : [path build extracted $cell.spice]}]
        }
        set folder [dict get $options dir]
        if {$folder eq ""} {
            set folder [path build bench $cell $corner$suffix]
        }
        set description "corners.tcl, [dict get $values temp] C, $netlist"
    } else {
        if {[dict get $options temp] ne ""} {
            fail -temp "is for a bench outside signoff, with -corner"
        }
        foreach name {CORNER PROCESS VDD VDDH TEMP NETLIST HEADER DIR} {
            if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
                fail SIGNOFF_$name "is not set: run the bench from signoff, or give -corner"
            }
        }
        set corner $::env(SIGNOFF_CORNER)
        set values [dict create process $::env(SIGNOFF_PROCESS) vddl $::env(SIGNOFF_VDD) \
            vddh $::env(SIGNOFF_VDDH) temp $::env(SIGNOFF_TEMP)]
        foreach key {vddl vddh temp} {
            if {![finite [dict get $values $key]]} {
                fail SIGNOFF_[string toupper $key] "is not a number: '[dict get $values $key]'"
            }
        }
        set header $::env(SIGNOFF_HEADER)
        set netlist $::env(SIGNOFF_NETLIST)
        set folder [file join $::env(SIGNOFF_DIR) bench]
        set description "signoff, [dict get $values process] VDDL [dict get $values vddl] V\
            VDDH [dict get $values vddh] V [dict get $values temp] C"
    }
    foreach file [list $netlist {*}[expr {$header eq "" ? {} : [list $header]}]] {
        if {![file readable $file]} {
            fail $file "cannot be read"
        }
    }
    return [dict merge $settings [dict create cell $cell corner $corner values $values \
        header $header netlist [file normalize $netlist] folder [file normalize $folder] \
        description $description]]
}

# the runs at this corner: deck, measures, and whether the stress check reads its raw file
proc frlevel::bench::plan {cell settings pins netlist kit} {
    variable pair_corners
    variable pair_levels
    variable ripple_corners
    variable low_condition
    variable low_corner
    set corner [dict get $settings corner]
    set context [context $cell $settings $pins $netlist]
    set plan [dict create]
    set history [expr {$corner in $ripple_corners}]
    dict set plan history [history_run $context $history]
    dict set plan high_start [high_start_run $context]
    if {$history} {
        foreach harmonic [dict get $settings harmonics] {
            dict set plan [ripple_name $harmonic] [ripple_run $context 1 $harmonic]
        }
        dict set plan floor [ripple_run $context 0]
    }
    if {$corner eq $low_corner} {
        set low [dict get [corners::read] conditions $low_condition vddl]
        dict set plan vddl_low [low_run $context $low]
    }
    if {$corner in $pair_corners && [dict get $context out_rail] eq "vddh"} {
        foreach {level share} $pair_levels {
            dict set plan pair_$level [pair_run $context $level $share]
        }
    }
    dict set plan fast [fast_run $context]
    dict set plan states [states_run $context]
    dict set plan fo4 [fo4_run $context $kit]
    if {[dict get $context enable]} {
        foreach name {down up collapse} {
            dict set plan sequence_$name [sequence_run $context $name]
        }
    }
    return $plan
}

# what every deck of the cell needs: supplies, thresholds and the nets it writes
proc frlevel::bench::context {cell settings pins netlist} {
    set values [dict get $settings values]
    set in_rail [string tolower [dict get $pins input rail]]
    set out_rail [string tolower [dict get $pins output rail]]
    set ports [dict get $netlist ports]
    set nets {}
    set models {}
    dict for {name words} [dict get $netlist devices] {
        set device [extracted::device $words]
        foreach net [dict get $device nets] {
            if {$net ni $ports && $net ni $nets} {
                lappend nets $net
            }
        }
        lappend models [string tolower [dict get $device model]]
    }
    set vectors [lmap port $ports {format v(%s) [string tolower $port]}]
    foreach net [lsort $nets] {
        lappend vectors "v(xdut.[string tolower $net])"
    }
    lappend vectors i(vvddl) i(vvddh) i(vload)
    return [dict create cell $cell settings $settings values $values \
        models [lsort -unique $models] in_rail $in_rail out_rail $out_rail \
        vin [dict get $values $in_rail] vout [dict get $values $out_rail] load [dict get $settings load] \
        ports [string tolower $ports] vectors $vectors enable [expr {"EN" in $ports}]]
}

# signoff's header, or the corner's models and temperature
proc frlevel::bench::header {context} {
    set settings [dict get $context settings]
    set values [dict get $context values]
    if {[dict get $settings header] ne ""} {
        return [list ".include \"[dict get $settings header]\""]
    }
    set lines [list ".lib cornerMOSlv.lib mos_[dict get $values process]" \
        ".lib cornerMOShv.lib mos_[dict get $values process]"]

    # the kit's resistors and diodes
    set models [dict get $context models]
    if {[uses $models {rppd rsil rhigh}]} {
        if {![dict exists $values res]} {
            fail [path corners.tcl] "gives no resistor corner (res) for [dict get $context cell]"
        }
        lappend lines ".lib cornerRES.lib res_[dict get $values res]"
    }
    if {[uses $models {dantenna dpantenna}]} {
        lappend lines ".lib cornerDIO.lib dio_[dict get $values process]"
    }
    lappend lines ".temp [dict get $values temp]"
    return $lines
}

proc frlevel::bench::uses {models wanted} {
    foreach model $wanted {
        if {$model in $models} {
            return 1
        }
    }
    return 0
}

# header, cell, supplies, input source and load; vddh and vddl as given; a cell with EN
# has it at the input rail unless a source is given
proc frlevel::bench::circuit {context title vddl vddh source load {enable ""}} {
    set settings [dict get $context settings]
    set lines [list $title {*}[header $context]]
    lappend lines ".include \"[dict get $settings netlist]\"" \
        "xdut [join [dict get $context ports]] [dict get $context cell]" \
        "vvddl vddl 0 $vddl" \
        "vvddh vddh 0 $vddh" \
        "vvss vss 0 0" \
        "viovss iovss 0 0" \
        "va a 0 $source"
    if {[dict get $context enable]} {
        lappend lines "ven en 0 [expr {$enable eq "" ? [dict get $context vin] : $enable}]"
    }
    lappend lines "vload y load 0" "cload load 0 [number $load]"
    return $lines
}

# a number as ngspice reads it, with no loss
proc frlevel::bench::number {value} {
    return [format %.12g $value]
}

# a piecewise-linear input that starts at 0 or the rail and toggles at each start time
proc frlevel::bench::pwl {rail starts ramp {high 0}} {
    set level [expr {$high ? $rail : 0}]
    set points [list 0 $level]
    foreach start $starts {
        set next [expr {$level == 0 ? $rail : 0}]
        lappend points [number $start] $level [number [expr {$start + $ramp}]] $next
        set level $next
    }
    return "pwl([join $points])"
}

# a delay from A at half its rail to Y at half of the output rail, on the edge that
# starts at the given time
proc frlevel::bench::delay {name start sense context {vin ""} {vout ""}} {
    if {$vin eq ""} {
        set vin [dict get $context vin]
    }
    if {$vout eq ""} {
        set vout [dict get $context vout]
    }
    return [dict create name $name \
        trig [dict create vector v(a) level [expr {$vin / 2.0}] edge $sense after $start] \
        targ [dict create vector v(y) level [expr {$vout / 2.0}] edge $sense after $start]]
}

# the .control lines of a transient: each measure, each integral, the raw file
proc frlevel::bench::control {name step stop measures {integrals {}} {vectors {}}} {
    set lines [list .control "set numdgt=12" "save [join $vectors]" \
        "tran [number $step] [number $stop] 0 [number $step]"]
    foreach measure $measures {
        set parts {}
        foreach side {trig targ} {
            set point [dict get $measure $side]
            lappend parts "$side [dict get $point vector] val=[number [dict get $point level]]\
                [dict get $point edge]=1 td=[number [dict get $point after]]"
        }
        lappend lines "meas tran [dict get $measure name] [join $parts]"
    }
    foreach integral $integrals {
        lassign $integral label vector from to
        lappend lines "meas tran $label integ $vector from=[number $from] to=[number $to]"
    }
    foreach label [concat [lmap measure $measures {dict get $measure name}] \
            [lmap integral $integrals {lindex $integral 0}]] {
        lappend lines "print $label"
    }
    lappend lines "write $name.raw [join $vectors]" .endc .end
    return $lines
}

# A's first four edges, 20 ns apart from 1 ns
proc frlevel::bench::toggles {} {
    variable period
    return [lmap index {0 1 2 3} {expr {1e-9 + $index * $period / 2}}]
}

# edges from a DC state with A low, after 20 ns, and, where history runs, after A was
# held low and then high for 2 us; the second period gives energy and supply charge
proc frlevel::bench::history_run {context history} {
    variable ramp
    set load [dict get $context load]
    variable period
    variable hold
    set half [expr {$period / 2}]
    set starts [toggles]
    set measures [list \
        [delay lh_dc 1e-9 rise $context] \
        [delay hl_20n [lindex $starts 1] fall $context] \
        [delay lh_20n [lindex $starts 2] rise $context]]
    set stop [expr {[lindex $starts 3] + $half}]
    if {$history} {
        set rise [expr {[lindex $starts 3] + $hold}]
        set fall [expr {$rise + $hold}]
        lappend starts $rise $fall
        lappend measures [delay lh_2us $rise rise $context] [delay hl_2us $fall fall $context]
        set stop [expr {$fall + $half}]
    }

    # the period from just before the first falling edge, split at the rising edge
    set from [expr {[lindex $starts 1] - 0.5e-9}]
    set middle [expr {[lindex $starts 2] - 0.5e-9}]
    set to [expr {[lindex $starts 3] - 0.5e-9}]
    set out_source v[dict get $context out_rail]
    set integrals [list \
        [list q_vddl i(vvddl) $from $to] \
        [list q_vddh i(vvddh) $from $to] \
        [list q_out_fall i($out_source) $from $middle] \
        [list q_out_rise i($out_source) $middle $to] \
        [list q_load i(vload) $middle $to]]

    set settings [dict get $context settings]
    set values [dict get $context values]
    set lines [circuit $context "[dict get $context cell] history" [dict get $values vddl] \
        [dict get $values vddh] [pwl [dict get $context vin] $starts $ramp] $load]
    lappend lines {*}[control history [dict get $settings step] $stop $measures $integrals \
        [dict get $context vectors]]
    return [dict create deck [join $lines \n]\n measures $measures stress 1 \
        window [list $from $to] edge_window [list $from $middle $to]]
}

# one falling edge from a DC state with A high
proc frlevel::bench::high_start_run {context} {
    variable ramp
    set load [dict get $context load]
    set settings [dict get $context settings]
    set values [dict get $context values]
    set measures [list [delay hl_dc 1e-9 fall $context]]
    set lines [circuit $context "[dict get $context cell] high start" [dict get $values vddl] \
        [dict get $values vddh] [pwl [dict get $context vin] {1e-9} $ramp 1] $load]
    lappend lines {*}[control high_start [dict get $settings step] 21e-9 $measures {} \
        [dict get $context vectors]]
    return [dict create deck [join $lines \n]\n measures $measures stress 1]
}

# the ripple run at (harmonic + ripple_ratio) / period
proc frlevel::bench::ripple_name {harmonic} {
    return [expr {$harmonic == 0 ? "ripple" : "ripple_n$harmonic"}]
}

# A toggling at 25 MHz; with ripple, VDDH carries the sine, without it the run gives the
# jitter floor; the output threshold stays at half of the corner's output rail
proc frlevel::bench::ripple_run {context ripple {harmonic 0}} {
    variable ramp
    set load [dict get $context load]
    variable period
    variable ripple_ratio
    variable ripple_share
    variable settle
    variable count
    set settings [dict get $context settings]
    set values [dict get $context values]
    set vddh [dict get $values vddh]
    set name [expr {$ripple ? [ripple_name $harmonic] : "floor"}]
    set measures {}
    for {set index $settle} {$index < $settle + $count} {incr index} {
        set rise [expr {1e-9 + $index * $period}]
        lappend measures [delay ${name}_r$index $rise rise $context] \
            [delay ${name}_f$index [expr {$rise + $period / 2}] fall $context]
    }
    set stop [expr {1e-9 + ($settle + $count) * $period}]
    set source [format "pulse(0 %s 1e-09 %s %s %s %s)" [dict get $context vin] [number $ramp] \
        [number $ramp] [number [expr {$period / 2 - $ramp}]] [number $period]]
    if {$ripple} {
        set supply [format "dc %s sin(%s %s %s)" $vddh $vddh [number [expr {$ripple_share * $vddh}]] \
            [number [expr {($harmonic + $ripple_ratio) / $period}]]]
    } else {
        set supply $vddh
    }
    set lines [circuit $context "[dict get $context cell] $name" [dict get $values vddl] $supply $source $load]
    lappend lines {*}[control $name [dict get $settings step] $stop $measures {} [dict get $context vectors]]
    return [dict create deck [join $lines \n]\n measures $measures stress 1]
}

# edges after 20 ns with VDDH held at nominal plus a share of the ripple's amplitude (-1
# to 1), and the output threshold at half of nominal VDDH, as in the ripple run
proc frlevel::bench::pair_run {context level share} {
    variable ramp
    set load [dict get $context load]
    variable period
    variable ripple_share
    set settings [dict get $context settings]
    set values [dict get $context values]
    set vddh [expr {[dict get $values vddh] * (1 + $share * $ripple_share)}]
    set half [expr {$period / 2}]
    set starts [toggles]
    set measures [list \
        [delay pair_${level}_hl [lindex $starts 1] fall $context] \
        [delay pair_${level}_lh [lindex $starts 2] rise $context]]
    set lines [circuit $context "[dict get $context cell] VDDH [number $vddh] V" [dict get $values vddl] \
        [number $vddh] [pwl [dict get $context vin] $starts $ramp] $load]
    lappend lines {*}[control pair_$level [dict get $settings step] [expr {[lindex $starts 3] + $half}] \
        $measures {} [dict get $context vectors]]
    return [dict create deck [join $lines \n]\n measures $measures stress 1 vddh $vddh]
}

# edges after 20 ns with VDDL low; on an up-converter A's rail is VDDL, on the
# down-converter Y's rail is
proc frlevel::bench::low_run {context vddl} {
    variable ramp
    set load [dict get $context load]
    variable period
    set settings [dict get $context settings]
    set values [dict get $context values]
    set low [dict replace $values vddl $vddl]
    set vin [dict get $low [dict get $context in_rail]]
    set vout [dict get $low [dict get $context out_rail]]
    set half [expr {$period / 2}]
    set starts [toggles]
    set measures [list \
        [delay low_hl [lindex $starts 1] fall $context $vin $vout] \
        [delay low_lh [lindex $starts 2] rise $context $vin $vout]]
    set lines [circuit $context "[dict get $context cell] VDDL $vddl V" $vddl [dict get $values vddh] \
        [pwl $vin $starts $ramp] $load]
    lappend lines {*}[control vddl_low [dict get $settings step] [expr {[lindex $starts 3] + $half}] \
        $measures {} [dict get $context vectors]]
    return [dict create deck [join $lines \n]\n measures $measures stress 1 vddl $vddl]
}

# the fastest characterised input edge into the lightest load, for the stress check
proc frlevel::bench::fast_run {context} {
    variable fast_ramp
    variable fast_load
    variable fast_step
    set settings [dict get $context settings]
    set values [dict get $context values]
    set step [expr {min($fast_step, [dict get $settings step])}]
    set lines [circuit $context "[dict get $context cell] fast edges" [dict get $values vddl] \
        [dict get $values vddh] [pwl [dict get $context vin] {1e-9 11e-9} $fast_ramp] $fast_load]
    lappend lines {*}[control fast $step 21e-9 {} {} [dict get $context vectors]]
    return [dict create deck [join $lines \n]\n measures {} stress 1]
}

# DC states: A low and high with both supplies on, then each supply off in turn with A
# at every level that the supplies still on allow; a cell with EN has each of these with
# EN high, and again with EN low (the names take _disabled)
proc frlevel::bench::states {context} {
    set vin [dict get $context vin]
    set enabled [dict get $context enable]
    set enables [expr {$enabled ? [list $vin 0] : [list $vin]}]
    set states {}
    foreach enable $enables {
        set suffix [expr {$enable == 0 ? "_disabled" : ""}]
        lappend states [list static_low$suffix "" 0 $enable] [list static_high$suffix "" $vin $enable]
    }
    foreach off {vddl vddh} {
        set supplied [expr {$off ne [dict get $context in_rail]}]
        foreach enable $enables {
            # EN is driven from the input rail, so it is low when that rail is off
            if {$enabled && $enable != 0 && !$supplied} {
                continue
            }
            set suffix [expr {$enable == 0 ? "_disabled" : ""}]
            foreach level [expr {$supplied ? [list 0 $vin] : {0}}] {
                lappend states [list off_${off}_[expr {$level == 0 ? "low" : "high"}]$suffix $off $level $enable]
            }
        }
    }
    return $states
}

proc frlevel::bench::states_run {context} {
    set load [dict get $context load]
    set values [dict get $context values]
    set lines [circuit $context "[dict get $context cell] states" "dc [dict get $values vddl]" \
        "dc [dict get $values vddh]" "dc 0" $load "dc [dict get $context vin]"]
    lappend lines .control "set numdgt=12"
    set states [states $context]
    foreach state $states {
        lassign $state name off level enable
        foreach supply {vddl vddh} {
            lappend lines "alter v$supply dc=[expr {$supply eq $off ? 0 : [dict get $values $supply]}]"
        }
        lappend lines "alter va dc=$level"
        if {[dict get $context enable]} {
            lappend lines "alter ven dc=$enable"
        }
        # the whole plot: a list of vectors would repeat the operating point's scale
        lappend lines op "write $name.raw"
        foreach supply {vddl vddh} {
            lappend lines "let ${name}_$supply = -i(v$supply)" "print ${name}_$supply"
        }
        lappend lines "let ${name}_y = v(y)" "print ${name}_y"
    }
    lappend lines .endc .end
    return [dict create deck [join $lines \n]\n measures {} stress 1 states $states]
}

# the isolation cell's power-sequence runs, all from a settled start with A high:
#   down: EN low, then VDDL, A and EN's rail ramped down and held off: Y and the current
#     from VDDH over the hold
#   up: the same with a shorter hold, then VDDL and A ramped up with EN low: Y from the
#     start of the ramp up
#   collapse: EN high, so Y high, then VDDL, A and EN down together: Y and the current
#     from VDDH at the end of the hold
proc frlevel::bench::sequence_run {context name} {
    set load [dict get $context load]
    variable sequence_start
    variable sequence_ramp
    variable sequence_hold
    variable sequence_up_hold
    variable sequence_after
    variable sequence_step
    set values [dict get $context values]
    set vddl [dict get $values vddl]
    set start $sequence_start
    set off [expr {$start + $sequence_ramp}]
    set rail [list 0 $vddl [number $start] $vddl [number $off] 0]
    if {$name eq "up"} {
        set up [expr {$off + $sequence_up_hold}]
        set on [expr {$up + $sequence_ramp}]
        lappend rail [number $up] 0 [number $on] $vddl
        set stop [expr {$on + $sequence_after}]
        set window [list $up $stop]
    } else {
        set stop [expr {$off + $sequence_hold}]
        set window [list $off $stop]
    }
    set supply "pwl([join $rail])"
    set enable [expr {$name eq "collapse" ? $supply : "dc 0"}]
    set lines [circuit $context "[dict get $context cell] power sequence $name" $supply \
        [dict get $values vddh] $supply $load $enable]
    lassign $window from to
    set step [number $sequence_step]
    lappend lines .control "set numdgt=12" "save [join [dict get $context vectors]]" \
        "tran $step [number $stop] 0 $step" \
        "meas tran ${name}_y_max max v(y) from=[number $from] to=[number $to]" \
        "meas tran ${name}_y_end find v(y) at=[number $to]" \
        "meas tran ${name}_vddh_max max i(vvddh) from=[number $from] to=[number $to]" \
        "meas tran ${name}_vddh_min min i(vvddh) from=[number $from] to=[number $to]" \
        "meas tran ${name}_vddh_end find i(vvddh) at=[number $to]"
    foreach label {y_max y_end vddh_max vddh_min vddh_end} {
        lappend lines "print ${name}_$label"
    }
    lappend lines "write sequence_$name.raw [join [dict get $context vectors]]" .endc .end

    # the same figures for the numpy reader
    set windows {}
    foreach {label vector kind} {y_max v(y) max y_end v(y) at vddh_max i(vvddh) max vddh_min i(vvddh) min
            vddh_end i(vvddh) at} {
        lappend windows [dict create name ${name}_$label raw sequence_$name/sequence_$name.raw \
            vector $vector kind $kind from $from to $to]
    }
    return [dict create deck [join $lines \n]\n measures {} stress 1 window $window windows $windows]
}

# the kit's sg13g2_inv_1 at fanout 4, at the corner's VDDL and temperature: the third of
# four stages, each loaded by the next and three more
proc frlevel::bench::fo4_run {context kit} {
    variable ramp
    set settings [dict get $context settings]
    set values [dict get $context values]
    set vddl [dict get $values vddl]
    set library [file join [kit_dir $kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set lines [list "sg13g2_inv_1 fanout 4" {*}[header $context]]
    lappend lines ".include \"$library\"" "vvddl vddl 0 $vddl" "vvss vss 0 0" \
        "va n0 0 [pwl $vddl {1e-9 6e-9} $ramp]"
    for {set stage 1} {$stage <= 4} {incr stage} {
        set in n[expr {$stage - 1}]
        lappend lines "x$stage n$stage $in vddl vss sg13g2_inv_1"
        for {set load 1} {$load <= 3} {incr load} {
            lappend lines "xload${stage}_$load dummy${stage}_$load n$stage vddl vss sg13g2_inv_1"
        }
    }
    set half [expr {$vddl / 2.0}]
    set measures [list \
        [dict create name fo4_lh trig [dict create vector v(n2) level $half edge fall after 6e-9] \
            targ [dict create vector v(n3) level $half edge rise after 6e-9]] \
        [dict create name fo4_hl trig [dict create vector v(n2) level $half edge rise after 1e-9] \
            targ [dict create vector v(n3) level $half edge fall after 1e-9]]]
    lappend lines {*}[control fo4 [dict get $settings step] 11e-9 $measures {} {v(n0) v(n2) v(n3)}]
    return [dict create deck [join $lines \n]\n measures $measures stress 0]
}

# reading the runs

# values that a run printed as "name = number"; a measure that failed is left out
proc frlevel::bench::printed {log} {
    set values [dict create]
    foreach line [split [read_file $log] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name number] && [finite $number]} {
            dict set values $name $number
        }
    }
    return $values
}

# an ngspice log that shows a failed run; a failed measure is not one, since its figure
# is then missing and the row that needs it fails
proc frlevel::bench::log_errors {log} {
    foreach line [split [read_file $log] \n] {
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted|interrupted due to error|no such command|unable to open|could not find|^fatal} $line]} {
            return "ngspice: [string trim $line]"
        }
        if {[regexp {^Error} $line] && ![regexp -nocase {measure|no such vector|not available} $line]} {
            return "ngspice: [string trim $line]"
        }
    }
    return ""
}

# the groups of delays whose spread is a figure: jitter of each edge under ripple and
# without it, and the history of each edge
proc frlevel::bench::spreads {plan} {
    variable settle
    variable count
    set spreads {}
    foreach name [dict keys $plan] {
        if {[ripple_run_name $name]} {
            foreach {edge letter} {rise r fall f} {
                set members {}
                for {set index $settle} {$index < $settle + $count} {incr index} {
                    lappend members ${name}_$letter$index
                }
                lappend spreads [list ${name}_$edge $members]
            }
        }
    }
    if {[dict exists $plan history] && [dict exists $plan high_start]} {
        set names [lmap measure [dict get $plan history measures] {dict get $measure name}]
        if {"lh_2us" in $names} {
            lappend spreads {history_lh {lh_dc lh_20n lh_2us}} {history_hl {hl_dc hl_20n hl_2us}}
        }
    }
    return $spreads
}

# the measures of every run as the numpy reader takes them, and its answer; windows are
# the power-sequence runs' levels and currents over a time window
proc frlevel::bench::remeasure {folder measures spreads {windows {}}} {
    package require json
    package require json::write
    json::write indented false
    set entries {}
    foreach measure $measures {
        set sides {}
        foreach side {trig targ} {
            set point [dict get $measure $side]
            lappend sides $side [json::write object \
                vector [json::write string [dict get $point vector]] \
                level [number [dict get $point level]] \
                edge [json::write string [dict get $point edge]] \
                after [number [dict get $point after]]]
        }
        set run [dict get $measure run]
        lappend entries [json::write object name [json::write string [dict get $measure name]] \
            raw [json::write string $run/$run.raw] {*}$sides]
    }
    set groups [lmap spread $spreads {
        json::write object name [json::write string [lindex $spread 0]] \
            of [json::write array {*}[lmap name [lindex $spread 1] {json::write string $name}]]
    }]
    set spans [lmap entry $windows {
        json::write object name [json::write string [dict get $entry name]] \
            raw [json::write string [dict get $entry raw]] \
            vector [json::write string [dict get $entry vector]] \
            kind [json::write string [dict get $entry kind]] \
            from [number [dict get $entry from]] to [number [dict get $entry to]]
    }]
    set fields [list measures [json::write array {*}$entries] spreads [json::write array {*}$groups]]
    if {[llength $windows]} {
        lappend fields windows [json::write array {*}$spans]
    }
    set file [file join $folder measures.json]
    write_file $file "[json::write object {*}$fields]\n"
    set reader [path python raw.py]
    if {[catch {exec python3 $reader measure $file 2>@1} output]} {
        fail $reader "could not measure the raw files again: [string trim $output]"
    }
    if {[catch {json::json2dict $output} answer] || ![dict exists $answer delays] || ![dict exists $answer spreads]
            || ([llength $windows] && ![dict exists $answer windows])} {
        fail $reader "gave no delays and spreads[expr {[llength $windows] ? " and windows" : ""}]: [string range $output 0 200]"
    }
    return $answer
}

# figures

# largest minus least of a list of numbers
proc frlevel::bench::spread {values} {
    if {![llength $values]} {
        return -code error "spread of no value"
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

proc frlevel::bench::mean {values} {
    if {![llength $values]} {
        return -code error "mean of no value"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# the magnitude of rise minus fall as a share of their mean, in percent
proc frlevel::bench::mismatch {rise fall} {
    return [expr {abs($rise - $fall) / (($rise + $fall) / 2.0) * 100}]
}

# the value of the largest magnitude in a list
proc frlevel::bench::worst {values} {
    set worst ""
    foreach value $values {
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# the figures of the runs, each rounded for printing; a figure whose measures failed is
# left out, so that a row that needs it fails
proc frlevel::bench::figures {settings pins plan values} {
    set load [dict get $settings load]
    variable settle
    variable count
    set figures [dict create]
    set corner_values [dict get $settings values]
    set out_rail [string tolower [dict get $pins output rail]]
    set vout [dict get $corner_values $out_rail]

    set found [dict create]
    dict for {name run} $values {
        set found [dict merge $found $run]
    }

    # delays and mismatch after 20 ns
    if {[has $found lh_20n hl_20n]} {
        set rise [dict get $found lh_20n]
        set fall [dict get $found hl_20n]
        dict set figures tplh_ps [ps $rise]
        dict set figures tphl_ps [ps $fall]
        dict set figures mismatch_ps [ps [expr {$rise - $fall}]]
        dict set figures mismatch_pct [format %.3f [mismatch $rise $fall]]
    }
    set edges [lmap name {lh_dc hl_dc lh_20n hl_20n lh_2us hl_2us} {
        expr {[dict exists $found $name] ? [dict get $found $name] : [continue]}
    }]
    if {[has $found lh_dc hl_dc lh_20n hl_20n]} {
        dict set figures slowest_edge_ns [format %.4f [expr {[tcl::mathfunc::max {*}$edges] * 1e9}]]
        dict set figures tplh_dc_ps [ps [dict get $found lh_dc]]
        dict set figures tphl_dc_ps [ps [dict get $found hl_dc]]
    }

    # history: spread of each edge over the three holds
    if {[has $found lh_dc lh_20n lh_2us hl_dc hl_20n hl_2us]} {
        dict set figures tplh_2us_ps [ps [dict get $found lh_2us]]
        dict set figures tphl_2us_ps [ps [dict get $found hl_2us]]
        set history_lh [spread [lmap name {lh_dc lh_20n lh_2us} {dict get $found $name}]]
        set history_hl [spread [lmap name {hl_dc hl_20n hl_2us} {dict get $found $name}]]
        dict set figures history_lh_ps [ps $history_lh]
        dict set figures history_hl_ps [ps $history_hl]
        dict set figures history_ps [ps [expr {max($history_lh, $history_hl)}]]
        set worst 0.0
        foreach hold {dc 20n 2us} {
            set worst [expr {max($worst, [mismatch [dict get $found lh_$hold] [dict get $found hl_$hold]])}]
        }
        dict set figures mismatch_history_pct [format %.3f $worst]
    }

    # jitter under ripple at each frequency, and its floor
    foreach name [dict keys $plan] {
        if {![ripple_run_name $name]} {
            continue
        }
        set rises [collect $found ${name}_r $settle $count]
        set falls [collect $found ${name}_f $settle $count]
        if {[llength $rises] != $count || [llength $falls] != $count} {
            continue
        }
        set label [string map {ripple jitter} $name]
        set rise_pp [spread $rises]
        set fall_pp [spread $falls]
        set mean [expr {([mean $rises] + [mean $falls]) / 2}]
        dict set figures ${label}_rise_ps [ps $rise_pp]
        dict set figures ${label}_fall_ps [ps $fall_pp]
        if {$name eq "floor"} {
            dict set figures jitter_floor_ps [ps [expr {max($rise_pp, $fall_pp)}]]
            continue
        }
        dict set figures ${label}_tplh_mean_ps [ps [mean $rises]]
        dict set figures ${label}_tphl_mean_ps [ps [mean $falls]]
        dict set figures ${label}_ps [ps [expr {max($rise_pp, $fall_pp)}]]
        dict set figures ${label}_pct [format %.3f [expr {max($rise_pp, $fall_pp) / $mean * 100}]]
        if {[dict exists $figures history_lh_ps]} {
            set total [expr {max($rise_pp + $history_lh, $fall_pp + $history_hl)}]
            set suffix [string range $label [string length jitter] end]
            dict set figures jitter_total${suffix}_ps [ps $total]
            dict set figures jitter_total${suffix}_pct [format %.3f [expr {$total / $mean * 100}]]
        }
    }

    # VDDL 10% low, and the change of each edge against nominal VDDL
    if {[has $found low_lh low_hl lh_20n hl_20n]} {
        set rise [dict get $found low_lh]
        set fall [dict get $found low_hl]
        dict set figures vddl_low_v [dict get $plan vddl_low vddl]
        dict set figures tplh_vddl_low_ps [ps $rise]
        dict set figures tphl_vddl_low_ps [ps $fall]
        dict set figures mismatch_vddl_low_pct [format %.3f [mismatch $rise $fall]]
        set change [worst [list [expr {$rise / [dict get $found lh_20n] - 1}] \
            [expr {$fall / [dict get $found hl_20n] - 1}]]]
        dict set figures delay_change_vddl_low_pct [format %.3f [expr {abs($change) * 100}]]
    }

    # static pair: each edge's change between VDDH low and high, and its slope
    if {[has $found pair_low_lh pair_low_hl pair_high_lh pair_high_hl]} {
        set low [dict get $plan pair_low vddh]
        set high [dict get $plan pair_high vddh]
        dict set figures pair_vddh_low_v [format %.4f $low]
        dict set figures pair_vddh_high_v [format %.4f $high]
        foreach {edge key} {lh tplh hl tphl} {
            dict set figures pair_${key}_low_ps [ps [dict get $found pair_low_$edge]]
            dict set figures pair_${key}_high_ps [ps [dict get $found pair_high_$edge]]
        }
        foreach {edge side} {lh rise hl fall} {
            set change [expr {[dict get $found pair_high_$edge] - [dict get $found pair_low_$edge]}]
            dict set figures pair_${side}_ps [ps [expr {abs($change)}]]
            dict set figures pair_${side}_slope_ps_per_v [format %.3f [expr {$change / ($high - $low) * 1e12}]]
        }
    }

    # static peak-to-peak over every VDDH level of the pair runs
    variable pair_levels
    set levels [dict keys $pair_levels]
    set wanted [concat {*}[lmap level $levels {list pair_${level}_lh pair_${level}_hl}]]
    if {[has $found {*}$wanted]} {
        foreach {edge side} {lh rise hl fall} {
            set delays [lmap level $levels {dict get $found pair_${level}_$edge}]
            dict set figures static_${side}_ps [ps [spread $delays]]
        }
    }

    # static current from the DC states with both supplies on, each supply's worst state
    # (A low and high, and with EN low too where the cell has EN)
    set power {}
    if {[dict exists $plan states]} {
        set supplied [lmap state [dict get $plan states states] {
            expr {[lindex $state 1] eq "" ? [lindex $state 0] : [continue]}
        }]
        foreach supply {vddl vddh} {
            set currents {}
            foreach name $supplied {
                set key ${name}_$supply
                if {[dict exists $found $key]} {
                    dict set figures ${key}_na [format %.6g [expr {[dict get $found $key] * 1e9}]]
                    lappend currents [dict get $found $key]
                }
            }
            if {[llength $supplied] && [llength $currents] == [llength $supplied]} {
                dict set figures static_${supply}_na [format %.6g [expr {abs([worst $currents]) * 1e9}]]
            }
        }

        # Y with EN low and both supplies on, and in every state with VDDL off: the highest
        if {[dict exists $plan sequence_down]} {
            foreach {figure wanted} {disabled_y_max_v disabled off_vddl_y_max_v off_vddl} {
                set levels {}
                set complete 1
                foreach state [dict get $plan states states] {
                    lassign $state name off
                    if {$wanted eq "disabled" ? ($off ne "" || ![string match *_disabled $name]) : $off ne "vddl"} {
                        continue
                    }
                    if {![dict exists $found ${name}_y]} {
                        set complete 0
                        continue
                    }
                    lappend levels [dict get $found ${name}_y]
                }
                if {$complete && [llength $levels]} {
                    dict set figures $figure [format %.6g [tcl::mathfunc::max {*}$levels]]
                }
            }
        }
        foreach state {low high} {
            if {[has $found static_${state}_vddl static_${state}_vddh]} {
                lappend power [expr {[dict get $found static_${state}_vddl] * [dict get $corner_values vddl]
                    + [dict get $found static_${state}_vddh] * [dict get $corner_values vddh]}]
            }
        }

        # each supply off in turn: the current from the one still on
        foreach off {vddl vddh} {
            set on [expr {$off eq "vddl" ? "vddh" : "vddl"}]
            set currents {}
            set complete 1
            foreach state [dict get $plan states states] {
                lassign $state name state_off
                if {$state_off ne $off} {
                    continue
                }
                if {![dict exists $found ${name}_$on]} {
                    set complete 0
                    continue
                }
                lappend currents [dict get $found ${name}_$on]
            }
            if {$complete && [llength $currents]} {
                dict set figures powerseq_${off}_off_ua [format %.6g [expr {abs([worst $currents]) * 1e6}]]
            }
        }
    }

    # power sequence of the isolation cell: Y's highest level over the hold (down) or from
    # the ramp up (up), and at the end of the hold (collapse), also as a share of VDDH;
    # the current from VDDH, the largest magnitude over the hold and at its end
    set vddh [dict get $corner_values vddh]
    foreach name {down up collapse} {
        if {![dict exists $plan sequence_$name]} {
            continue
        }
        set keys [lmap label {y_max y_end vddh_max vddh_min vddh_end} {list ${name}_$label}]
        if {![has $found {*}$keys]} {
            continue
        }
        set level [dict get $found ${name}_[expr {$name eq "collapse" ? "y_end" : "y_max"}]]
        set figure sequence_${name}_y
        dict set figures ${figure}_v [format %.6g $level]
        dict set figures ${figure}_pct [format %.3f [expr {$level / $vddh * 100}]]
        set largest [expr {max(abs([dict get $found ${name}_vddh_max]), abs([dict get $found ${name}_vddh_min]))}]
        dict set figures sequence_${name}_vddh_ua [format %.6g [expr {$largest * 1e6}]]
        dict set figures sequence_${name}_vddh_end_ua [format %.6g [expr {abs([dict get $found ${name}_vddh_end]) * 1e6}]]
    }

    # energy over the second period, halved, less leakage; crowbar charge of each edge
    if {[llength $power] == 2 && [has $found q_vddl q_vddh q_out_fall q_out_rise q_load]} {
        lassign [dict get $plan history window] from to
        set leakage [expr {[mean $power] * ($to - $from)}]
        set drawn [expr {-[dict get $found q_vddl] * [dict get $corner_values vddl]
            - [dict get $found q_vddh] * [dict get $corner_values vddh]}]
        set energy [expr {($drawn - $leakage) / 2}]
        dict set figures energy_fj [format %.4f [expr {$energy * 1e15}]]
        dict set figures energy_noload_fj [format %.4f [expr {($energy - $load * $vout * $vout / 2) * 1e15}]]
        dict set figures load_energy_fj [format %.4f [expr {[dict get $found q_load] * $vout / 2 * 1e15}]]
        dict set figures crowbar_rise_fc [format %.4f [expr {(-[dict get $found q_out_rise] - $load * $vout) * 1e15}]]
        dict set figures crowbar_fall_fc [format %.4f [expr {-[dict get $found q_out_fall] * 1e15}]]
    }

    # delay in FO4 of the kit's inverter
    if {[has $found fo4_lh fo4_hl]} {
        set fo4 [mean [list [dict get $found fo4_lh] [dict get $found fo4_hl]]]
        dict set figures fo4_ps [ps $fo4]
        if {[has $found lh_20n hl_20n]} {
            dict set figures tplh_fo4 [format %.3f [expr {[dict get $found lh_20n] / $fo4}]]
            dict set figures tphl_fo4 [format %.3f [expr {[dict get $found hl_20n] / $fo4}]]
        }
    }
    return $figures
}

# a ripple run at any frequency, or the floor
proc frlevel::bench::ripple_run_name {name} {
    return [regexp {^(ripple(_n\d+)?|floor)$} $name]
}

proc frlevel::bench::has {found args} {
    foreach name $args {
        if {![dict exists $found $name]} {
            return 0
        }
    }
    return 1
}

# the delays name0 .. of a run, as many as were measured
proc frlevel::bench::collect {found prefix first count} {
    set values {}
    for {set index $first} {$index < $first + $count} {incr index} {
        if {[dict exists $found $prefix$index]} {
            lappend values [dict get $found $prefix$index]
        }
    }
    return $values
}

proc frlevel::bench::ps {seconds} {
    return [format %.3f [expr {$seconds * 1e12}]]
}

# .meas against the numpy reader, delay by delay, spread by spread and window by window:
# the largest difference of a delay in ps, and the largest as a share of what is allowed
proc frlevel::bench::agreement {measures values spreads second {windows {}}} {
    set pairs {}
    set found [dict create]
    dict for {name run} $values {
        set found [dict merge $found $run]
    }
    foreach measure $measures {
        set name [dict get $measure name]
        set theirs [dict get $second delays $name]
        set ours [expr {[dict exists $found $name] ? [dict get $found $name] : "null"}]
        if {($theirs eq "null") != ($ours eq "null")} {
            fail $name "is [expr {$ours eq "null" ? "missing" : $ours}] by .meas and\
                [expr {$theirs eq "null" ? "missing" : $theirs}] by the numpy reader"
        }
        if {$ours ne "null"} {
            lappend pairs [list $name $ours $theirs]
        }
    }
    foreach spread $spreads {
        lassign $spread name members
        set theirs [dict get $second spreads $name]
        set delays [lmap member $members {expr {[dict exists $found $member] ? [dict get $found $member] : [break]}}]
        if {[llength $delays] == [llength $members] && $theirs ne "null"} {
            lappend pairs [list $name [spread $delays] $theirs]
        }
    }
    set result [compare $pairs]

    # a window's value: a level in V or a current in A, each with its own floor
    set levels {}
    foreach entry $windows {
        set name [dict get $entry name]
        if {![dict exists $second windows $name]} {
            fail $name "has no value from the numpy reader"
        }
        set theirs [dict get $second windows $name]
        if {![dict exists $found $name]} {
            fail $name "is missing by .meas and $theirs by the numpy reader"
        }
        lappend levels [list $name [dict get $found $name] $theirs [string match i(* [dict get $entry vector])]]
    }
    if {[llength $levels]} {
        set window [compare_windows $levels]
        dict set result meas_numpy_excess [format %.6f [expr {max([dict get $result meas_numpy_excess], $window)}]]
        dict set result meas_numpy_compared [expr {[dict get $result meas_numpy_compared] + [llength $levels]}]
    }
    return $result
}

# windows of name, .meas value, reader value and whether it is a current: the largest ratio
# of difference to the allowed one, 0.1% or a floor of 1 uV or 1 pA, whichever is larger
proc frlevel::bench::compare_windows {levels} {
    variable agree_share
    variable window_floor_v
    variable window_floor_a
    set excess 0.0
    foreach level $levels {
        lassign $level name ours theirs current
        foreach value [list $ours $theirs] {
            if {![finite $value]} {
                return -code error -errorcode {FRLEVEL compare} "$name: '$value' is not a number"
            }
        }
        set floor [expr {$current ? $window_floor_a : $window_floor_v}]
        set allowed [expr {max($floor, $agree_share * abs($ours))}]
        set excess [expr {max($excess, abs($ours - $theirs) / $allowed)}]
    }
    return $excess
}

# pairs of name, .meas value and reader value, in s: the largest difference in ps and
# the largest ratio of difference to the allowed one
proc frlevel::bench::compare {pairs} {
    variable agree_ps
    variable agree_share
    if {![llength $pairs]} {
        return -code error -errorcode {FRLEVEL compare} "compare: no delay to compare"
    }
    set largest 0.0
    set excess 0.0
    foreach pair $pairs {
        lassign $pair name ours theirs
        foreach value [list $ours $theirs] {
            if {![finite $value]} {
                return -code error -errorcode {FRLEVEL compare} "$name: '$value' is not a number"
            }
        }
        set difference [expr {abs($ours - $theirs)}]
        set allowed [expr {max($agree_ps * 1e-12, $agree_share * abs($ours))}]
        set largest [expr {max($largest, $difference)}]
        set excess [expr {max($excess, $difference / $allowed)}]
    }
    return [dict create meas_numpy_diff_ps [format %.6f [expr {$largest * 1e12}]] \
        meas_numpy_excess [format %.6f $excess] meas_numpy_compared [llength $pairs]]
}

# converter area from the build, and the slice's
proc frlevel::bench::area {file slice} {
    set words [read_file $file]
    if {[llength $words] != 4 || [llength [lmap word $words {expr {[finite $word] ? $word : [continue]}}]] != 4} {
        fail $file "is not a box of four numbers: '[string trim $words]'"
    }
    lassign $words x0 y0 x1 y1
    return [dict create \
        converter_width_um [format %.3f [expr {$x1 - $x0}]] \
        converter_height_um [format %.3f [expr {$y1 - $y0}]] \
        converter_area_um2 [format %.2f [expr {($x1 - $x0) * ($y1 - $y0)}]] \
        slice_area_um2 [format %.2f [expr {[dict get $slice width] * [dict get $slice height]}]]]
}

# the stress check over the raw files: its figures are printed as they come; a check
# that cannot run stops the bench, a limit it finds exceeded is for the rows to judge
proc frlevel::bench::stress {netlist cell raws} {
    set checker [path python stress.py]
    set status [catch {exec python3 $checker --netlist $netlist --cell $cell --instance xdut {*}$raws 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            fail $checker "did not run: $output"
        }
    }
    regsub {\n?child process exited abnormally$} $output {} output
    if {$code ni {0 1}} {
        fail $checker "could not check: [string trim $output]"
    }
    puts [string trim $output]
    return $code
}
