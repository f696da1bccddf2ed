# the inner devices of the four times stronger output, benched with Y loaded by 120 fF, the
# load of its target; MN3 and MP3 stay at four times the widths of frl_lsup_dcvs's
load 120

# along the valley where the edges match at tt and ss: a wider pull-down MN1 of H_N takes
# a wider load MP1 and a wider pull-down MN2 of H, which starts the falling edge
grid base MN1 16.5 MP1 {1.95 2.1 2.25} MN2 {5.4 5.85 6.3}
grid base MN1 19.5 MP1 {2.25 2.4} MN2 {6.3 7.05}
grid base MN1 22.5 MP1 {2.4 2.55} MN2 {7.2 8.1}
