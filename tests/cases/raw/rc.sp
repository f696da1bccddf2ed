rc delay for the raw reader
va a 0 pwl(0 0 1n 0 1.1n 1.2 3n 1.2 3.05n 0)
r1 a y 1k
c1 y 0 100f
.control
tran 2p 5n
meas tran rise_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran fall_delay trig v(a) val=0.6 fall=1 td=2n targ v(y) val=0.6 fall=1 td=2n
set numdgt=12
print rise_delay fall_delay
write rc.raw v(a) v(y)
set filetype=ascii
write rc_ascii.raw v(a) v(y)
.endc
.end
