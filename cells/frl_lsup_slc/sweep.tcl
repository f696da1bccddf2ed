# the diodes MP3 and MP4 against the output NMOS MN5, with the pull-downs MN1 and MN2;
# MP3 and MN1 take one finger, so they fit up to about 3.0 and 3.8 um
grid base MP3,MP4 {1.5 2.25 3} MN5 {2.5 3.25 4.5 5.5} MN1,MN2 {2.5 3.5}

# a cross-coupled keeper that ties the released pull-down node to its upper node, so
# that n1 and n2 have a defined high level
variant keeper cdl sweep/keeper.cdl layout sweep/keeper.tcl
grid keeper MK1,MK2 {0.6 1.2 2.0} MP3,MP4 {1.5 3} MN5 {2.5 3.25 4.5 5.5}
