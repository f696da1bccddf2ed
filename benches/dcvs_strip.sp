frl_lsup_dcvs as frl_strip's X1 uses it: A from the kit input pad's receiver, Y on frl_lsdn
* two chains in one transient, one for each pad edge: 125 ps (suffix _f) and 1.25 ns (_s),
* each full swing from 0 to VDDH
* the receiver is the kit's sg13g2_IOPadIn without its two ESD diodes, that is the devices of
* its sg13g2_LevelDown as the kit's netlist gives them, under a name of the bench's own,
* because signoff looks up every instantiated cell name; its two antenna diodes are left out
* too, because with them ngspice stops every transient at tt and ss with "timestep too
* small"; all four diodes are reverse biased while the pad stays within its rails
* cp2c and ch1 are the wiring that frl_strip adds on p2c and h1 to what the extracted cells
* hold (the manual's Benches chapter, section The chosen converter in the strip)
.subckt frl_bench_rx pad p2c vddl vddh vss iovss
xr pad padres vss rppd l=2.0um w=1.0um
xn_hvinv vss padres padres_n vss sg13_hv_nmos l=0.45um w=2.65um
xp_hvinv vddl padres padres_n vddl sg13_hv_pmos l=0.45um w=4.65um
xn_lvinv p2c padres_n vss vss sg13_lv_nmos l=0.13um w=2.75um
xp_lvinv p2c padres_n vddl vddl sg13_lv_pmos l=0.13um w=4.75um
.ends
vvddl vddl 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
viovss iovss 0 0
* the pad low from a DC start, then toggled at 1, 21, 41 and 61 ns
vpad_f pad_f 0 pwl(0 0 1n 0 1.125n {vddh} 21n {vddh} 21.125n 0 41n 0 41.125n {vddh} 61n {vddh} 61.125n 0)
vpad_s pad_s 0 pwl(0 0 1n 0 2.25n {vddh} 21n {vddh} 22.25n 0 41n 0 42.25n {vddh} 61n {vddh} 62.25n 0)
xrx_f pad_f p2c_f vddl vddh vss iovss frl_bench_rx
cp2c_f p2c_f 0 8.9f
xdut_f p2c_f h1_f vddl vddh vss iovss frl_lsup_dcvs
ch1_f h1_f 0 7.4f
xdn_f h1_f y7_f vddl vddh vss iovss frl_lsdn
xrx_s pad_s p2c_s vddl vddh vss iovss frl_bench_rx
cp2c_s p2c_s 0 8.9f
xdut_s p2c_s h1_s vddl vddh vss iovss frl_lsup_dcvs
ch1_s h1_s 0 7.4f
xdn_s h1_s y7_s vddl vddh vss iovss frl_lsdn
.tran 10p 80n 0 10p
* the cell's own delays, A (p2c) at half VDDL to Y (h1) at half VDDH, on the falling
* edge after 20 ns high and the rising edge after 20 ns low
.meas tran hl_20n_f trig v(p2c_f) val='vdd/2' fall=1 td=20n targ v(h1_f) val='vddh/2' fall=1 td=20n
.meas tran lh_20n_f trig v(p2c_f) val='vdd/2' rise=1 td=40n targ v(h1_f) val='vddh/2' rise=1 td=40n
.meas tran hl_20n_s trig v(p2c_s) val='vdd/2' fall=1 td=20n targ v(h1_s) val='vddh/2' fall=1 td=20n
.meas tran lh_20n_s trig v(p2c_s) val='vdd/2' rise=1 td=40n targ v(h1_s) val='vddh/2' rise=1 td=40n
.meas tran tplh_fast_ps param='lh_20n_f * 1e12'
.meas tran tphl_fast_ps param='hl_20n_f * 1e12'
.meas tran tplh_slow_ps param='lh_20n_s * 1e12'
.meas tran tphl_slow_ps param='hl_20n_s * 1e12'
.meas tran mismatch_fast_pct param='abs(lh_20n_f - hl_20n_f) / (lh_20n_f + hl_20n_f) * 200'
.meas tran mismatch_slow_pct param='abs(lh_20n_s - hl_20n_s) / (lh_20n_s + hl_20n_s) * 200'
.meas tran mismatch_pct param='max(mismatch_fast_pct, mismatch_slow_pct)'
.end
