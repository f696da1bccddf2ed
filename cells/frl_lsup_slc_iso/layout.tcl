# three more nets than the split-control cell (EN, EN_N and n5, the node of the series
# pair) do not fit beside its columns, so an x serves two nets where one net's Metal2
# ends above the other's: the input and pull-down groups above take A, EN and n5, and
# the load group below takes N4, VDDH and N4's second column at the same x
# N1 and N2 pass from the pull-downs to the loads; each of N1, N2, N3 and N4 takes a
# second column right of the diffusions that its other gates start, joined by a bridge
column VSS 2.19
column A 2.60
column N4 2.60 5.47
column N3 3.01 6.43
column EN 3.42
column VDDH 3.42
column A_N 3.83
column EN_N 4.24
column N2 4.65 7.25
column N1 5.06 6.84
column N5 5.47
column Y 6.02
column VDDL 7.66

group input_p pmos {MP0 MP6} -top 158.3
group input_n nmos {MN0 MN6}
group pulldown nmos {MN7 MN1 MN5 MN2 MN8}

# one VDDH well holds the cross-coupled pair, both diodes and the output PMOS; its n+
# ring is the well's only tap
group load pmos {MP3 MP1 MP2 MP4 MP5}

bridge N1 MP3
bridge N3 MP1
bridge N4 MP2
bridge N2 MP4
