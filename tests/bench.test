package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set pins {input {name A rail VDDL} output {name Y rail VDDH}}
set settings {corner tt values {process tt vddl 1.2 vddh 3.3 temp 25} load 30e-15}

# a plan with every run, and the states of an up-converter
proc full_plan {} {
    return [dict create history {window {20.5e-9 60.5e-9}} high_start {} ripple {} floor {} \
        vddl_low {vddl 1.08} states [list states [list {static_low "" 0} {static_high "" 1.2} \
        {off_vddl_low vddl 0} {off_vddh_low vddh 0} {off_vddh_high vddh 1.2}]]]
}

# printed values of the runs: delays in s, charges in C, currents in A
proc run_values {args} {
    set values [dict create history [dict create lh_dc 500e-12 hl_20n 520e-12 lh_20n 510e-12 \
        lh_2us 530e-12 hl_2us 515e-12 q_vddl -2e-15 q_vddh -200e-15 q_out_fall -60e-15 \
        q_out_rise -160e-15 q_load 99e-15] \
        high_start {hl_dc 525e-12} \
        vddl_low {low_lh 600e-12 low_hl 650e-12} \
        states {static_low_vddl 1e-10 static_low_vddh 2e-12 static_high_vddl 3e-10 static_high_vddh 1e-12
            off_vddl_low_vddh 5e-12 off_vddh_low_vddl 2e-8 off_vddh_high_vddl -7e-8} \
        fo4 {fo4_lh 70e-12 fo4_hl 90e-12}]
    foreach name {ripple floor} {
        set run {}
        for {set index 4} {$index < 36} {incr index} {
            dict set run ${name}_r$index 510e-12
            dict set run ${name}_f$index 520e-12
        }
        dict set values $name $run
    }
    foreach {run key value} $args {
        dict set values $run $key $value
    }
    return $values
}

proc bench_figures {values {plan ""}} {
    if {$plan eq ""} {
        set plan [full_plan]
    }
    return [frlevel::bench::figures $::settings $::pins $plan $values]
}

proc pick {figures args} {
    set picked {}
    foreach key $args {
        if {[dict exists $figures $key]} {
            lappend picked [dict get $figures $key]
        } else {
            lappend picked missing
        }
    }
    return $picked
}

# figures from made-up runs

test bench-delays {tpLH and tpHL after 20 ns, their signed difference and its share of the mean} -body {
    pick [bench_figures [run_values]] tplh_ps tphl_ps mismatch_ps mismatch_pct slowest_edge_ns
} -result {510.000 520.000 -10.000 1.942 0.5300}

test bench-history {each edge's spread over the DC start, 20 ns and 2 us, the larger, and the worst hold's mismatch} -body {
    pick [bench_figures [run_values]] history_lh_ps history_hl_ps history_ps mismatch_history_pct
} -result {30.000 10.000 30.000 4.878}

test bench-history-fall-larger {the falling edge's spread, when it is the larger, is the history figure} -body {
    pick [bench_figures [run_values high_start hl_dc 560e-12]] history_lh_ps history_hl_ps history_ps
} -result {30.000 45.000 45.000}

test bench-jitter-rise-larger {the rising edge's peak-to-peak, when larger, is the jitter, over the mean of both edges} -body {
    set values [run_values ripple ripple_r10 530e-12 ripple ripple_r20 505e-12 ripple ripple_f7 523e-12]
    pick [bench_figures $values] jitter_rise_ps jitter_fall_ps jitter_ps jitter_pct jitter_total_ps
} -result {25.000 3.000 25.000 4.852 55.000}

test bench-jitter-fall-larger {the falling edge's peak-to-peak, when larger, is the jitter} -body {
    set values [run_values ripple ripple_r10 513e-12 ripple ripple_f7 560e-12 ripple ripple_f30 519e-12]
    pick [bench_figures $values] jitter_rise_ps jitter_fall_ps jitter_ps jitter_total_ps
} -result {3.000 41.000 41.000 51.000}

test bench-jitter-total-per-edge {ripple jitter and history are added edge by edge: the rise's sum wins here} -body {
    set values [run_values ripple ripple_f7 535e-12 high_start hl_dc 521e-12]
    pick [bench_figures $values] jitter_fall_ps history_hl_ps history_lh_ps jitter_total_ps
} -result {15.000 6.000 30.000 30.000}

test bench-jitter-missing-edge {a ripple edge whose measure failed leaves the jitter figures out} -body {
    set values [run_values]
    dict unset values ripple ripple_r17
    pick [bench_figures $values] jitter_ps jitter_pct jitter_total_pct jitter_floor_ps
} -result {missing missing missing 0.000}

test bench-floor {the floor is the larger edge's peak-to-peak without ripple} -body {
    pick [bench_figures [run_values floor floor_f9 520.4e-12 floor floor_r9 510.1e-12]] floor_rise_ps floor_fall_ps jitter_floor_ps
} -result {0.100 0.400 0.400}

test bench-vddl-low {VDDL low: delays, mismatch and the larger change of an edge against nominal} -body {
    pick [bench_figures [run_values]] tplh_vddl_low_ps tphl_vddl_low_ps mismatch_vddl_low_pct delay_change_vddl_low_pct
} -result {600.000 650.000 8.000 25.000}

test bench-vddl-low-rise-larger {the rising edge's change, when larger, is the figure} -body {
    pick [bench_figures [run_values vddl_low low_lh 700e-12]] delay_change_vddl_low_pct
} -result 37.255

test bench-static {each supply's worse state, as a magnitude} -body {
    pick [bench_figures [run_values]] static_low_vddl_na static_high_vddl_na static_vddl_na static_vddh_na
} -result {0.1 0.3 0.3 0.002}

test bench-static-low-larger {A low, when worse, gives the figure} -body {
    pick [bench_figures [run_values states static_low_vddl 4e-10]] static_vddl_na
} -result 0.4

test bench-power-sequence {each supply off in turn: the largest current from the other, in either sign} -body {
    pick [bench_figures [run_values]] powerseq_vddl_off_ua powerseq_vddh_off_ua
} -result {5e-06 0.07}

test bench-power-sequence-first-larger {the first state, when worse, gives the figure} -body {
    pick [bench_figures [run_values states off_vddh_low_vddl 9e-8]] powerseq_vddh_off_ua
} -result 0.09

test bench-power-sequence-missing {a state that printed no current leaves its figure out} -body {
    set values [run_values]
    dict unset values states off_vddh_high_vddl
    pick [bench_figures $values] powerseq_vddh_off_ua powerseq_vddl_off_ua
} -result {missing 5e-06}

# energy by hand: 2 fC at 1.2 V and 200 fC at 3.3 V over the period is 662.4 fJ; leakage
# is the mean of 0.1 nA x 1.2 V + 2 pA x 3.3 V and 0.3 nA x 1.2 V + 1 pA x 3.3 V over 40 ns,
# 0.0098 fJ; halved, 331.1951 fJ; the load's 30 fF x 3.3 V^2 / 2 is 163.35 fJ
test bench-energy {energy per transition, without the load's share, and the charge beyond the load on each edge} -body {
    pick [bench_figures [run_values]] energy_fj energy_noload_fj load_energy_fj crowbar_rise_fc crowbar_fall_fc
} -result {331.1951 167.8451 163.3500 61.0000 60.0000}

test bench-energy-missing {no energy without the charge of the period} -body {
    set values [run_values]
    dict unset values history q_vddh
    pick [bench_figures $values] energy_fj crowbar_rise_fc
} -result {missing missing}

test bench-fo4 {the kit inverter's FO4 delay is the mean of its edges, and each converter edge is given in it} -body {
    pick [bench_figures [run_values]] fo4_ps tplh_fo4 tphl_fo4
} -result {80.000 6.375 6.500}

test bench-pair {static pair: each edge's change between VDDH low and high, as a magnitude and a signed slope} -body {
    set plan [dict merge [full_plan] {pair_low {vddh 3.135} pair_high {vddh 3.465}}]
    set values [run_values pair_low pair_low_lh 560e-12 pair_low pair_low_hl 550e-12 \
        pair_high pair_high_lh 520e-12 pair_high pair_high_hl 552e-12]
    pick [bench_figures $values $plan] pair_rise_ps pair_fall_ps pair_rise_slope_ps_per_v pair_fall_slope_ps_per_v
} -result {40.000 2.000 -121.212 6.061}

test bench-pair-fall-larger {the falling edge's change, when larger, is its own figure, and the rise's stays} -body {
    set plan [dict merge [full_plan] {pair_low {vddh 3.135} pair_high {vddh 3.465}}]
    set values [run_values pair_low pair_low_lh 520e-12 pair_low pair_low_hl 600e-12 \
        pair_high pair_high_lh 521e-12 pair_high pair_high_hl 550e-12]
    pick [bench_figures $values $plan] pair_rise_ps pair_fall_ps
} -result {1.000 50.000}

test bench-pair-missing {a pair whose high run measured nothing gives no pair figure} -body {
    set plan [dict merge [full_plan] {pair_low {vddh 3.135} pair_high {vddh 3.465}}]
    set values [run_values pair_low pair_low_lh 520e-12 pair_low pair_low_hl 600e-12]
    pick [bench_figures $values $plan] pair_rise_ps pair_fall_ps
} -result {missing missing}

proc pair_plan {} {
    return [dict merge [full_plan] {pair_low {vddh 3.135} pair_high {vddh 3.465}}]
}

# five VDDH levels from low to high; the rise turns inside the range, 30 ps peak-to-peak
# against 15 ps between the ends
proc static_levels {rises falls} {
    set values {}
    foreach level {low low_mid mid high_mid high} rise $rises fall $falls {
        if {$rise ne ""} {
            lappend values pair_$level pair_${level}_lh $rise
        }
        if {$fall ne ""} {
            lappend values pair_$level pair_${level}_hl $fall
        }
    }
    return [run_values {*}$values]
}

test bench-static-levels {the static peak-to-peak is taken over all five levels, not the ends alone} -body {
    set values [static_levels {560e-12 540e-12 530e-12 535e-12 545e-12} {550e-12 551e-12 552e-12 553e-12 554e-12}]
    pick [bench_figures $values [pair_plan]] static_rise_ps pair_rise_ps static_fall_ps pair_fall_ps
} -result {30.000 15.000 4.000 4.000}

test bench-static-levels-greatest-first {the greatest delay at the first level and the least inside give the figure} -body {
    set values [static_levels {590e-12 540e-12 530e-12 535e-12 545e-12} {550e-12 549e-12 552e-12 553e-12 551e-12}]
    pick [bench_figures $values [pair_plan]] static_rise_ps static_fall_ps
} -result {60.000 4.000}

test bench-static-levels-greatest-last {the greatest delay at the last level gives the figure} -body {
    set values [static_levels {560e-12 540e-12 530e-12 535e-12 595e-12} {553e-12 549e-12 552e-12 550e-12 551e-12}]
    pick [bench_figures $values [pair_plan]] static_rise_ps static_fall_ps
} -result {65.000 4.000}

test bench-static-levels-missing {a level that measured nothing leaves the static figures out} -body {
    set values [static_levels {560e-12 540e-12 "" 535e-12 545e-12} {550e-12 551e-12 552e-12 553e-12 554e-12}]
    pick [bench_figures $values [pair_plan]] static_rise_ps static_fall_ps
} -result {missing missing}

test bench-ripple-harmonic {a faster ripple gives figures of its own, and the 15.5 MHz figures stay} -body {
    set plan [dict merge [full_plan] {ripple_n6 {}}]
    set values [run_values]
    set run {}
    for {set index 4} {$index < 36} {incr index} {
        dict set run ripple_n6_r$index [expr {500e-12 + $index * 1e-12}]
        dict set run ripple_n6_f$index 520e-12
    }
    dict set values ripple_n6 $run
    pick [bench_figures $values $plan] jitter_n6_rise_ps jitter_n6_fall_ps jitter_n6_ps jitter_total_n6_ps jitter_rise_ps
} -result {31.000 0.000 31.000 61.000 0.000}

test bench-ripple-option {-ripple takes whole numbers, sorted and once each} -body {
    dict get [frlevel::bench::options {-ripple 24,0,6,6}] harmonics
} -result {0 6 24}

test bench-ripple-option-bad {-ripple refuses a number that is not whole} -body {
    frlevel::bench::options {-ripple 0,6.5}
} -returnCodes error -match glob -result {*takes whole numbers*}

test bench-load-option {-load takes the load on Y in fF, 30 fF without it} -body {
    lmap arguments {{-load 120} {} {-load 1000}} {
        format %g [dict get [frlevel::bench::options $arguments] load]
    }
} -result {1.2e-13 3e-14 1e-12}

test bench-load-option-bad {-load refuses 0, a load past 1000 fF and a word} -body {
    lmap value {0 1000.1 heavy} {
        catch {frlevel::bench::options [list -load $value]} message
        set message
    }
} -match glob -result {{*-load: takes the load on Y in fF*'0'} {*-load: takes the load on Y in fF*'1000.1'} {*-load: takes the load on Y in fF*'heavy'}}

test bench-load-deck {the load of -load is the capacitor on Y of every run, and the energy takes it out} -body {
    set folder [extracted_workspace]
    set netlist [frlevel::extracted::read [file join $folder build extracted frl_lsup_dcvs.spice] frl_lsup_dcvs]
    set heavy [dict create cell frl_lsup_dcvs corner tt step 20e-12 harmonics 0 load 1.2e-13 \
        values [dict get [frlevel::corners::read] corners tt] header "" netlist x]
    set plan [frlevel::bench::plan frl_lsup_dcvs $heavy [frlevel::kit::pins frl_lsup_dcvs] $netlist ihp-sg13g2]
    lsort -unique [lmap {name run} $plan {
        regexp -line -inline {^cload .*$} [dict get $run deck]
    }]
} -result {{} {{cload load 0 1.2e-13}} {{cload load 0 2e-15}}}

test bench-temp-option-bad {-temp refuses a word} -body {
    frlevel::bench::options {-temp warm}
} -returnCodes error -match glob -result {*takes a temperature*}

test bench-ff {at a corner without history or ripple runs, those figures are absent and the rest stand} -body {
    set plan [full_plan]
    dict unset plan ripple
    dict unset plan floor
    set values [run_values]
    dict unset values ripple
    dict unset values floor
    dict unset values history lh_2us
    dict unset values history hl_2us
    pick [bench_figures $values $plan] tplh_ps history_ps jitter_ps jitter_floor_ps slowest_edge_ns
} -result {510.000 missing missing missing 0.5250}

test bench-worst-order {the largest magnitude, wherever it stands} -body {
    list [frlevel::bench::worst {1 -5 3}] [frlevel::bench::worst {-5 1 3}] [frlevel::bench::worst {1 3 -5}]
} -result {-5 -5 -5}

test bench-spread-order {spread is largest less least in any order} -body {
    list [frlevel::bench::spread {3 1 2}] [frlevel::bench::spread {1 2 3}] [frlevel::bench::spread {2 3 1}]
} -result {2 2 2}

test bench-spread-empty {a spread of nothing is an error} -body {
    frlevel::bench::spread {}
} -returnCodes error -result {spread of no value}

# .meas against the numpy reader

proc excess {pair} {
    return [format %.3f [dict get [frlevel::bench::compare [list $pair]] meas_numpy_excess]]
}

test bench-compare-small {under 50 ps a difference of 0.05 ps is the limit: 0.0499 ps passes, 0.0501 ps does not} -body {
    list [excess {a 10e-12 10.0499e-12}] [excess {a 10e-12 10.0501e-12}] [excess {a 10.0501e-12 10e-12}]
} -result {0.998 1.002 1.002}

test bench-compare-large {over 50 ps the limit is 0.1%: 0.999 ps on 1 ns passes, 1.001 ps does not} -body {
    list [excess {a 1e-9 1.000999e-9}] [excess {a 1e-9 1.001001e-9}]
} -result {0.999 1.001}

test bench-compare-worst {the worst pair gives both figures, first or last} -body {
    set one [frlevel::bench::compare {{a 1e-9 1.00001e-9} {b 1e-9 1.0000001e-9}}]
    set two [frlevel::bench::compare {{b 1e-9 1.0000001e-9} {a 1e-9 1.00001e-9}}]
    list [dict get $one meas_numpy_diff_ps] [dict get $two meas_numpy_diff_ps] [dict get $two meas_numpy_compared]
} -result {0.010000 0.010000 2}

test bench-compare-garbled {a value that is no number fails} -body {
    frlevel::bench::compare {{a 1e-9 nan}}
} -returnCodes error -result {a: 'nan' is not a number}

test bench-compare-none {nothing to compare fails} -body {
    frlevel::bench::compare {}
} -returnCodes error -result {compare: no delay to compare}

test bench-agreement-one-sided {a delay that one reader found and the other did not fails} -body {
    frlevel::bench::agreement {{name lh run history}} {history {}} {} {delays {lh 5e-10} spreads {}}
} -returnCodes error -result {lh: is missing by .meas and 5e-10 by the numpy reader}

# reading the runs

test bench-printed {print lines are read, a garbled number and other lines are not} -body {
    set file [makeFile "lh_dc = 5.467880000000e-10\nhl_dc = nan\nlh_dc2               =  5.4e-10 targ=  1e-9\nq = -1.5e-15\n" printed.log]
    frlevel::bench::printed $file
} -result {lh_dc 5.467880000000e-10 q -1.5e-15}

test bench-log-errors {a failed run is found in the log, a failed measure is not} -body {
    set good [makeFile "Error: measure  lh_dc  :  failed!\nError: no such vector lh_dc\n" good.log]
    set bad [makeFile "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n" bad.log]
    set unknown [makeFile "Error: unknown subckt: xdut a y\n" unknown.log]
    list [frlevel::bench::log_errors $good] [frlevel::bench::log_errors $bad] [frlevel::bench::log_errors $unknown]
} -result {{} {ngspice: doAnalyses: TRAN:  Timestep too small; time = 1e-9} {ngspice: Error: unknown subckt: xdut a y}}

test bench-pwl {the input starts low or high and toggles at each start} -body {
    list [frlevel::bench::pwl 1.2 {1e-9 21e-9} 125e-12] [frlevel::bench::pwl 1.2 {1e-9} 125e-12 1]
} -result {{pwl(0 0 1e-09 0 1.125e-09 1.2 2.1e-08 1.2 2.1125e-08 0)} {pwl(0 1.2 1e-09 1.2 1.125e-09 0)}}

test bench-area {the converter box and the slice} -body {
    frlevel::bench::area [makeFile "0.5 1 8.02 26.83" box.area] {width 10 height 180}
} -result {converter_width_um 7.520 converter_height_um 25.830 converter_area_um2 194.24 slice_area_um2 1800.00}

test bench-area-garbled {a converter box that is not four numbers fails} -body {
    frlevel::bench::area [makeFile "0 0 7.52" short.area] {width 10 height 180}
} -returnCodes error -match glob -result {*short.area: is not a box of four numbers: '0 0 7.52'}

test bench-area-missing {a missing converter box fails} -body {
    frlevel::bench::area [file join [scratch] none.area] {width 10 height 180}
} -returnCodes error -match glob -result {*none.area: cannot be read}

# the kit's level-down, its resistor and diodes among the devices

proc leveldown_context {settings} {
    set netlist [frlevel::extracted::read [file join $::cases kit leveldown_flat.spice] sg13g2_LevelDown]
    return [frlevel::bench::context sg13g2_LevelDown $settings [frlevel::kit::pins sg13g2_LevelDown] $netlist]
}

test bench-context-kit-devices {the nets of the resistor and diodes are saved, their models and sizes are not} -body {
    set context [leveldown_context $::settings]
    list [dict get $context vectors] [dict get $context models] [dict get $context vin] [dict get $context vout]
} -result {{v(a) v(y) v(vddl) v(vddh) v(vss) v(iovss) v(xdut.padres) v(xdut.padres_n) i(vvddl) i(vvddh) i(vload)} {dantenna dpantenna rppd sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos} 3.3 1.2}

test bench-header-kit-devices {with -corner the corner's resistor and diode libraries are added only for a cell that has such devices} -body {
    set context [leveldown_context {corner ss header "" values {process ss vddl 1.08 vddh 3.0 temp 125 res wcs} load 30e-15}]
    list [frlevel::bench::header $context] [frlevel::bench::header [dict replace $context models {sg13_lv_nmos}]]
} -result {{{.lib cornerMOSlv.lib mos_ss} {.lib cornerMOShv.lib mos_ss} {.lib cornerRES.lib res_wcs} {.lib cornerDIO.lib dio_ss} {.temp 125}} {{.lib cornerMOSlv.lib mos_ss} {.lib cornerMOShv.lib mos_ss} {.temp 125}}}

# signoff gives the kit's schematic with the kit's ports; the bench flattens it into its
# folder with its own, the antenna diodes left out, and the stress check reads that copy
test bench-kit-signoff {the level-down on signoff's schematic: a flat copy with the bench's ports, delays, static currents and stress} -body {
    set folder [workspace]
    frlevel::write_file [file join $folder build area sg13g2_LevelDown.area] "-0.62 -8.51 7.35 19.27\n"
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set header [makeFile [join [list "* ff" ".lib $models/cornerMOSlv.lib mos_ff" ".lib $models/cornerMOShv.lib mos_ff" \
        ".lib $models/cornerRES.lib res_bcs" ".lib $models/cornerDIO.lib dio_ff" ".temp -40"] \n] ff.hdr]
    set dir [scratch]
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_CORNER ff SIGNOFF_PROCESS ff SIGNOFF_VDD 1.32 SIGNOFF_VDDH 3.6 SIGNOFF_TEMP -40 \
        SIGNOFF_NETLIST [file join $::fixtures kit leveldown.spi] SIGNOFF_HEADER $header SIGNOFF_DIR $dir]
    lassign [run_frlevel $folder bench sg13g2_LevelDown -only history,states -j 2] code output
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    if {$code} {
        error $output
    }
    set copy [file join $dir bench sg13g2_LevelDown.spice]
    list [lrange [split [frlevel::read_file $copy] \n] 1 2] \
        [regexp -line {^tphl_ps = \S+$} $output] [regexp -line {^static_vddl_na = \S+$} $output] \
        [regexp -line {^lv_transient_max_v at xdut\.x[np]_lvinv } $output] \
        [regexp -line {^converter_area_um2 = 221.41$} $output]
} -result {{{* left out: X.Xsecondprot.XDN (dantenna), X.Xsecondprot.XDP (dpantenna)} {.subckt sg13g2_LevelDown A Y VDDL VDDH VSS IOVSS}} 1 1 1 1}

# at ff, where the kit's dantenna model lets the transient run, the level-down with its
# antenna diodes and without them: the diodes' junctions load padres, so leaving them out
# shortens the delays; 1.2% and 3.2% when this case was written
test bench-kit-diodes {the level-down without its antenna diodes is within 5% of the whole schematic at ff} -body {
    set folder [workspace]
    frlevel::write_file [file join $folder build area sg13g2_LevelDown.area] "-0.62 -8.51 7.35 19.27\n"
    set text [frlevel::read_file [file join $::fixtures kit leveldown.spi]]
    set ports [dict get $frlevel::kit::cells sg13g2_LevelDown ports]
    set without [makeFile [frlevel::kit::rename $text sg13g2_LevelDown $ports case {dantenna dpantenna}] without.spice]
    set delays {}
    foreach netlist [list [file join $::cases kit leveldown_flat.spice] $without] {
        lassign [run_frlevel $folder bench sg13g2_LevelDown -corner ff -netlist $netlist -only history,states \
            -dir [scratch]] code output
        if {$code} {
            error $output
        }
        foreach name {tplh_ps tphl_ps} {
            if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
                error "no $name in:\n$output"
            }
            dict set delays $netlist $name $value
        }
    }
    lassign [dict values $delays] whole left
    lmap name {tplh_ps tphl_ps} {
        set change [expr {([dict get $whole $name] - [dict get $left $name]) / [dict get $whole $name]}]
        expr {$change > 0 && $change < 0.05}
    }
} -result {1 1}

# the command

test bench-no-corner {outside signoff, with no corner, the bench stops} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set folder [workspace frl_lsup_dcvs]
    set result [run_frlevel $folder bench frl_lsup_dcvs]
    array set ::env $saved
    set result
} -match glob -result {1 {frlevel: SIGNOFF_CORNER: is not set: run the bench from signoff, or give -corner*}}

test bench-garbled-supply {a supply from signoff that is no number stops the bench} -body {
    set folder [workspace frl_lsup_dcvs]
    set saved [array get ::env SIGNOFF_*]
    set file [makeFile "" empty.spice]
    array set ::env [list SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 SIGNOFF_VDDH 3.3x \
        SIGNOFF_TEMP 25 SIGNOFF_NETLIST $file SIGNOFF_HEADER $file SIGNOFF_DIR [scratch]]
    set result [run_frlevel $folder bench frl_lsup_dcvs]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    set result
} -match glob -result {1 {frlevel: SIGNOFF_VDDH: is not a number: '3.3x'*}}

test bench-step {the step must be above 0 and at most the bench's 20 ps} -body {
    set folder [workspace frl_lsup_dcvs]
    list [run_frlevel $folder bench frl_lsup_dcvs -corner tt -step 25] [run_frlevel $folder bench frl_lsup_dcvs -corner tt -step]
} -match glob -result {{1 {frlevel: -step: takes a maximum step in ps, above 0 and at most 20, not '25'*}} {1 {frlevel: -step: needs a value*}}}

test bench-missing-netlist {a netlist that is not there stops the bench} -body {
    set folder [workspace frl_lsup_dcvs]
    run_frlevel $folder bench frl_lsup_dcvs -corner tt
} -match glob -result {1 {frlevel: */build/extracted/frl_lsup_dcvs.spice: cannot be read*}}

test bench-unknown-run {a run that the corner does not make stops the bench} -body {
    set folder [extracted_workspace]
    run_frlevel $folder bench frl_lsup_dcvs -corner ff -only ripple
} -match glob -result {1 {frlevel: ripple: is no run of frlevel bench at ff; there are history, high_start, fast, states, fo4*}}

# one-point checks on the extracted frl_lsup_dcvs at tt: the energy of the load alone
# against C VDDH^2 by hand; the static current of the DC operating points against the
# settled currents of a long transient on the same netlist, and the energy without the
# load against a 10 ns toggle with a 5 ps step (both the one-point check's runs); the
# kit inverter's FO4 delay against a ring of five such inverters, each loaded by three more
test bench-onepoint {load energy within 1% of C VDDH^2 / 2; static current and energy within 5% of second runs} -body {
    set folder [extracted_workspace]
    lassign [run_frlevel $folder bench frl_lsup_dcvs -corner tt -only history,high_start,states,fo4 -j 4] code output
    if {$code} {
        error $output
    }
    set ::onepoint_figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set ::onepoint_figures $name $value
    }
    set figures $::onepoint_figures
    set hand [expr {30e-15 * 3.3 * 3.3 / 2 * 1e15}]
    set load_ratio [expr {[dict get $figures load_energy_fj] / $hand}]
    set rows [list [expr {abs($load_ratio - 1) <= 0.01 ? "load pass" : "load fail $load_ratio"}]]

    set netlist [frlevel::extracted::read [file join $folder build extracted frl_lsup_dcvs.spice] frl_lsup_dcvs]
    set values [dict get [frlevel::corners::read] corners tt]
    set second [frlevel::onepoint::simulate $netlist ihp-sg13g2 $values {VDDL VDDH} [scratch] 3]
    foreach state {low high} {
        foreach supply {VDDL VDDH} {
            set name [string tolower $supply]
            set settled [expr {[dict get $second leakage $state $supply] / [dict get $values $name] * 1e9}]
            set ratio [expr {[dict get $figures static_${state}_${name}_na] / $settled}]
            lappend rows [format "%s %s %s" $state $supply [expr {abs($ratio - 1) <= 0.05 ? "pass" : "fail $ratio"}]]
        }
    }
    set toggled [expr {([dict get $second energy VDDL] + [dict get $second energy VDDH]) / 2 * 1e15}]
    set ratio [expr {[dict get $figures energy_noload_fj] / $toggled}]
    lappend rows [format "energy %s" [expr {abs($ratio - 1) <= 0.05 ? "pass" : "fail $ratio"}]]
} -cleanup {
    restore_pdk
} -result {{load pass} {low VDDL pass} {low VDDH pass} {high VDDL pass} {high VDDH pass} {energy pass}}

# the static pair is the jitter figure's second simulation: at 15.5 MHz the ripple is slow
# against the delays, so each edge's peak-to-peak is close to its change between VDDH
# 3.135 and 3.465 V; 15% and 1 ps apart at most, which a factor of 2 or a swapped edge
# exceeds (about 20 and 85 ps, rise and fall, on frl_lsup_dcvs at ss)
# the static levels as the second simulation of the ripple jitter: at 15.5 MHz the ripple
# is slow against the delays, so each edge's peak-to-peak is close to its peak-to-peak over
# five VDDH levels held still
proc static_pair {cell corner} {
    set folder [extracted_workspace $cell]
    lassign [run_frlevel $folder bench $cell -corner $corner \
        -only ripple,pair_low,pair_low_mid,pair_mid,pair_high_mid,pair_high -j 3] code output
    if {$code} {
        error $output
    }
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    set rows {}
    foreach edge {rise fall} {
        set ripple [dict get $figures jitter_${edge}_ps]
        set static [dict get $figures static_${edge}_ps]
        set allowed [expr {0.15 * $ripple + 1}]
        lappend rows [expr {abs($static - $ripple) <= $allowed ? "$edge pass" : "$edge fail: ripple $ripple ps, static $static ps"}]
    }
    return [list $rows $figures]
}

test bench-static-pair {the static peak-to-peak within 15% and 1 ps of the ripple jitter, edge by edge, at tt and at
        ss, where the falling edge moves over three times as far as the rising one, so a swapped edge fails} -body {
    set rows [lindex [static_pair frl_lsup_dcvs tt] 0]
    lassign [static_pair frl_lsup_dcvs ss] ss_rows figures
    lappend rows {*}$ss_rows
    lappend rows [expr {[dict get $figures jitter_fall_ps] > 3 * [dict get $figures jitter_rise_ps] ? "fall larger" : "fall not larger"}]
} -cleanup {
    restore_pdk
} -result {{rise pass} {fall pass} {rise pass} {fall pass} {fall larger}}

test bench-static-pair-idcvs {the interrupted DCVS's static peak-to-peak within 15% and 1 ps of its ripple jitter at tt and ss} -body {
    concat [lindex [static_pair frl_lsup_idcvs tt] 0] [lindex [static_pair frl_lsup_idcvs ss] 0]
} -cleanup {
    restore_pdk
} -result {{rise pass} {fall pass} {rise pass} {fall pass}}

test bench-fo4-ring {the FO4 delay within 2% of a ring's period over twice its five stages} -body {
    if {![info exists ::onepoint_figures]} {
        error "bench-onepoint gave no figures"
    }
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set lines [list "fo4 ring" ".lib cornerMOSlv.lib mos_tt" ".lib cornerMOShv.lib mos_tt" ".temp 25" \
        ".include \"$library\"" "vvddl vddl 0 1.2" "vvss vss 0 0"]
    for {set stage 0} {$stage < 5} {incr stage} {
        set out n[expr {($stage + 1) % 5}]
        lappend lines "x$stage $out n$stage vddl vss sg13g2_inv_1"
        for {set load 0} {$load < 3} {incr load} {
            lappend lines "xload${stage}_$load dummy${stage}_$load $out vddl vss sg13g2_inv_1"
        }
    }
    lappend lines ".ic v(n0)=0 v(n1)=1.2" .control "set numdgt=12" "tran 1p 20n 0 1p" \
        "meas tran period trig v(n0) val=0.6 rise=5 targ v(n0) val=0.6 rise=15" "print period" .endc .end
    set folder [scratch]
    frlevel::write_file [file join $folder .spiceinit] [frlevel::size::spiceinit ihp-sg13g2]
    frlevel::write_file [file join $folder deck.sp] [join $lines \n]\n
    if {[llength [frlevel::size::simulate [list $folder] 1]]} {
        error "the ring did not run"
    }
    set stage [expr {[dict get [frlevel::bench::printed [file join $folder ngspice.log]] period] / 10 / 2 / 5 * 1e12}]
    set ratio [expr {[dict get $::onepoint_figures fo4_ps] / $stage}]
    expr {abs($ratio - 1) <= 0.02 ? "pass" : "fail: bench [dict get $::onepoint_figures fo4_ps] ps, ring $stage ps"}
} -cleanup {
    restore_pdk
} -result pass

cleanupTests

# the isolation cell: states with EN low too, and the three power-sequence runs
proc iso_plan {} {
    set context {enable 1 vin 1.2 in_rail vddl}
    return [dict merge [full_plan] [dict create states [list states [frlevel::bench::states $context]] \
        sequence_down {} sequence_up {} sequence_collapse {}]]
}

proc iso_values {args} {
    set values [run_values]
    dict set values states {static_low_vddl 1e-10 static_low_vddh 2e-12 static_high_vddl 3e-10 static_high_vddh 1e-12
        static_low_disabled_vddl 2e-10 static_low_disabled_vddh 4e-12 static_high_disabled_vddl 1e-10
        static_high_disabled_vddh 3e-12 static_low_y 0 static_high_y 3.3 static_low_disabled_y 1e-6
        static_high_disabled_y 2e-6 off_vddl_low_disabled_vddh 5e-12 off_vddl_low_disabled_y 3e-3
        off_vddh_low_vddl 2e-8 off_vddh_high_vddl -7e-8 off_vddh_low_disabled_vddl 1e-8
        off_vddh_high_disabled_vddl 3e-8}
    dict set values sequence_down {down_y_max 0.03 down_y_end 0.001 down_vddh_max 2e-9 down_vddh_min -5e-7
        down_vddh_end -1e-9}
    dict set values sequence_up {up_y_max 0.05 up_y_end 0.002 up_vddh_max 3e-6 up_vddh_min -1e-6 up_vddh_end -2e-9}
    dict set values sequence_collapse {collapse_y_max 3.3 collapse_y_end 3.29 collapse_vddh_max 1e-9
        collapse_vddh_min -2e-9 collapse_vddh_end -1.5e-9}
    foreach {run key value} $args {
        dict set values $run $key $value
    }
    return $values
}

test bench-iso-states {the isolation cell's states: EN high and low with both supplies on, only EN low with
    VDDL off, EN high and low with VDDH off} -body {
    lmap state [frlevel::bench::states {enable 1 vin 1.2 in_rail vddl}] {lrange $state 0 3}
} -result {{static_low {} 0 1.2} {static_high {} 1.2 1.2} {static_low_disabled {} 0 0} {static_high_disabled {} 1.2 0}\
    {off_vddl_low_disabled vddl 0 0} {off_vddh_low vddh 0 1.2} {off_vddh_high vddh 1.2 1.2}\
    {off_vddh_low_disabled vddh 0 0} {off_vddh_high_disabled vddh 1.2 0}}

test bench-iso-plain-states {a converter without EN keeps its five states} -body {
    lmap state [frlevel::bench::states {enable 0 vin 1.2 in_rail vddl}] {lindex $state 0}
} -result {static_low static_high off_vddl_low off_vddh_low off_vddh_high}

test bench-iso-static {the worst of the four states with both supplies on, an EN-low state when it is worst} -body {
    pick [bench_figures [iso_values] [iso_plan]] static_vddl_na static_vddh_na static_high_disabled_vddh_na
} -result {0.3 0.004 0.003}

test bench-iso-static-enabled-worse {an EN-high state, when worst, gives the figure} -body {
    pick [bench_figures [iso_values states static_high_vddh 9e-12] [iso_plan]] static_vddh_na
} -result 0.009

test bench-iso-static-missing {an EN-low state that printed no current leaves the figure out} -body {
    set values [iso_values]
    dict unset values states static_low_disabled_vddh
    pick [bench_figures $values [iso_plan]] static_vddh_na static_vddl_na
} -result {missing 0.3}

test bench-iso-levels {Y with EN low, the higher of A low and high, and with VDDL off} -body {
    pick [bench_figures [iso_values] [iso_plan]] disabled_y_max_v off_vddl_y_max_v
} -result {2e-06 0.003}

test bench-iso-levels-first-higher {A low, when Y is higher there, gives the figure} -body {
    pick [bench_figures [iso_values states static_low_disabled_y 5e-6] [iso_plan]] disabled_y_max_v
} -result 5e-06

test bench-iso-powerseq {VDDL off: the current from VDDH in the one state with EN low; VDDH off: the worst of four} -body {
    pick [bench_figures [iso_values] [iso_plan]] powerseq_vddl_off_ua powerseq_vddh_off_ua
} -result {5e-06 0.07}

test bench-iso-sequence {Y's highest level over the hold and as a share of 3.3 V; the largest current from VDDH
    over the hold, negative here, and at its end} -body {
    pick [bench_figures [iso_values] [iso_plan]] sequence_down_y_v sequence_down_y_pct sequence_down_vddh_ua \
        sequence_down_vddh_end_ua
} -result {0.03 0.909 0.5 0.001}

test bench-iso-sequence-positive-larger {a positive current from VDDH, when larger, gives the figure} -body {
    pick [bench_figures [iso_values] [iso_plan]] sequence_up_y_v sequence_up_vddh_ua
} -result {0.05 3}

test bench-iso-sequence-collapse {the collapse reads Y at the end of the hold, not its highest level} -body {
    pick [bench_figures [iso_values sequence_collapse collapse_y_end 0.2] [iso_plan]] sequence_collapse_y_v \
        sequence_collapse_y_pct
} -result {0.2 6.061}

test bench-iso-sequence-missing {a run whose current was not measured leaves its figures out} -body {
    set values [iso_values]
    dict unset values sequence_up up_vddh_min
    pick [bench_figures $values [iso_plan]] sequence_up_y_v sequence_down_y_v
} -result {missing 0.03}

test bench-iso-deck {the power-down deck: EN low throughout; VDDL and A ramped from 1.2 V at 1 us to 0 at 2 us;
    Y and VDDH's current read from 2 us to 12 us} -body {
    set context [dict create cell frl_case settings {header /dev/null netlist /dev/null} \
        values {process tt vddl 1.2 vddh 3.3 temp 25} ports {a en y vddl vddh vss iovss} enable 1 vin 1.2 \
        load 30e-15 vectors {v(y)} models {}]
    set deck [dict get [frlevel::bench::sequence_run $context down] deck]
    list [regexp -all -inline -line {^v(?:vddl|a|en) .*$} $deck] [regexp -inline -line {^meas tran down_y_max .*$} $deck]
} -result {{{vvddl vddl 0 pwl(0 1.2 1e-06 1.2 2e-06 0)} {va a 0 pwl(0 1.2 1e-06 1.2 2e-06 0)}\
    {ven en 0 dc 0}} {{meas tran down_y_max max v(y) from=2e-06 to=1.2e-05}}}

test bench-iso-deck-collapse {the collapse deck ramps EN with VDDL and A} -body {
    set context [dict create cell frl_case settings {header /dev/null netlist /dev/null} \
        values {process tt vddl 1.2 vddh 3.3 temp 25} ports {a en y vddl vddh vss iovss} enable 1 vin 1.2 \
        load 30e-15 vectors {v(y)} models {}]
    regexp -inline -line {^ven .*$} [dict get [frlevel::bench::sequence_run $context collapse] deck]
} -result {{ven en 0 pwl(0 1.2 1e-06 1.2 2e-06 0)}}

# the isolation cell's power-sequence figures against a hand figure and a second
# simulation, on the extracted frl_lsup_slc_iso at tt: after the collapse the latch holds Y
# at VDDH with no load current, so Y is 3.3 V; at the end of the power-down hold the cell is
# in the DC state with VDDL off and A and EN low, whose operating point the states run
# computes apart, so the two currents from VDDH agree within a factor of 1.6 (they are a
# few pA: 0.35 against 0.26 pA when written), which a factor of 2 exceeds
test bench-iso-sequence-hand {Y after the collapse within 1% of VDDH; the current from VDDH at the end of the
    power-down hold within a factor of 1.6 of the DC state's} -body {
    set folder [extracted_workspace frl_lsup_slc_iso]
    lassign [run_frlevel $folder bench frl_lsup_slc_iso -corner tt -only states,sequence_down,sequence_collapse -j 3] code output
    if {$code} {
        error $output
    }
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    set level [expr {[dict get $figures sequence_collapse_y_v] / 3.3}]
    set ratio [expr {[dict get $figures sequence_down_vddh_end_ua] / [dict get $figures powerseq_vddl_off_ua]}]
    list [expr {abs($level - 1) <= 0.01 ? "collapse pass" : "collapse fail $level"}] \
        [expr {$ratio >= 1 / 1.6 && $ratio <= 1.6 ? "down pass" : "down fail $ratio"}]
} -cleanup {
    restore_pdk
} -result {{collapse pass} {down pass}}

# .meas against the numpy reader for the power-sequence windows
test bench-window-floor {a level 1.01 uV off is just past its floor of 1 uV; a current 0.99 pA off is within 1 pA} -body {
    list [format %.2f [frlevel::bench::compare_windows {{down_y_max 2e-7 1.212e-6 0}}]] \
        [format %.2f [frlevel::bench::compare_windows {{down_vddh_min -5e-10 -5.0099e-10 1}}]]
} -result {1.01 0.99}

test bench-window-share {a level of 3.3 V takes 0.1%: 3.3 mV off is at the limit, the worse of two windows counts, either order} -body {
    list [format %.3f [frlevel::bench::compare_windows {{a 3.3 3.2967 0} {b 1e-7 1e-7 0}}]] \
        [format %.3f [frlevel::bench::compare_windows {{b 1e-7 1e-7 0} {a 3.3 3.2967 0}}]]
} -result {1.000 1.000}

test bench-window-garbled {a window value that is not a number fails} -body {
    frlevel::bench::compare_windows {{a 3.3 nan 0}}
} -returnCodes error -match glob -result {*'nan' is not a number}

test bench-window-missing {a window that .meas did not give fails the agreement} -body {
    frlevel::bench::agreement {{name lh_20n}} {history {lh_20n 5e-10} sequence_down {}} {} \
        {delays {lh_20n 5e-10} spreads {} windows {down_y_max 1e-7}} [list [dict create name down_y_max vector v(y)]]
} -returnCodes error -match glob -result {*down_y_max: is missing by .meas*}
