frl_slice_fill: static current and decoupling capacitance of each supply
* each supply steps up by dv over 1 us, VDDH first, and its charge over the step and the
* settling after it, over dv, is its capacitance; the static currents are taken before
.param dv=0.05
xdut vddl vddh vss iovss frl_slice_fill
vvddl vddl 0 pwl(0 {vdd} 3u {vdd} 4u {vdd+dv})
vvddh vddh 0 pwl(0 {vddh} 1u {vddh} 2u {vddh+dv})
vvss vss 0 0
viovss iovss 0 0
.tran 10n 5u
.meas tran i_vddl find i(vvddl) at=0.9u
.meas tran i_vddh find i(vvddh) at=0.9u
.meas tran q_vddh integ i(vvddh) from=1u to=2.9u
.meas tran q_vddl integ i(vvddl) from=3u to=4.9u
.meas tran static_vddl_na param='abs(i_vddl) * 1e9'
.meas tran static_vddh_na param='abs(i_vddh) * 1e9'
.meas tran cap_vddh_ff param='-q_vddh / dv * 1e15'
.meas tran cap_vddl_ff param='-q_vddl / dv * 1e15'
.end
