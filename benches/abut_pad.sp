frl_abut: the kit's input pad beside the converters, p2c with the pad held at each rail
xdut pad p2c a1 y1 a2 y2 a3 y3 a4 y4 vddl vddh vss iovss frl_abut
vvddl vddl 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
viovss iovss 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
vpad pad 0 0
.dc vpad 0 {vddh} {vddh}
.meas dc p2c_low find v(p2c) at=0
.meas dc p2c_high find v(p2c) at={vddh}
.meas dc p2c_high_share param='p2c_high / vdd'
.meas dc p2c_low_share param='p2c_low / vdd'
.end
