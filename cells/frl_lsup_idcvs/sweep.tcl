# the series PMOS MP4 against the load MP1 it interrupts, which set how far the load
# weakens while MN1 pulls H_N down, against the pull-down MN1 and the output PMOS MP3,
# which balances the edges; MP5 and MP2 on the H side keep the cell's widths
grid base MP4 {1.0 1.5 2.0 3.0} MP1 {0.8 1.0 1.3} MN1 {4.5 5.5} MP3 {0.9 1.1 1.4}
