* made-up level-down whose protection has a diode with one net
.subckt case_protection iovdd iovss pad core
XDN core dantenna l=3.1um w=0.64um
.ends case_protection
.subckt sg13g2_LevelDown vdd vss iovdd iovss pad core
Xsecondprot iovdd iovss pad core case_protection
.ends sg13g2_LevelDown
