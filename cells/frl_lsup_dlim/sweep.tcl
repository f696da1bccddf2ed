# the diodes MP3 and MP4 against the extra pull-downs MN3 and MN4, with the main pull-downs
# MN1 and MN2, the output NMOS MN5, which balances the edges, and the load MP1 on n3, whose
# drive sets how soon n1 rises to turn MP2 off on a rising A
grid base MP3,MP4 {1.5 2.5 3.5} MN3,MN4 {4.5 6.6} MN1,MN2 {2 3} MN5 {3.5 4.5} MP1 {1.6 2.4}
