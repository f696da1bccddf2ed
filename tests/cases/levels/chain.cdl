* made-up array for the level check: frl_lsdn's Y on the output pad's c2p
.SUBCKT frl_case_chain A pad VDDL VDDH VSS IOVSS
X7 A c2p VDDL VDDH VSS IOVSS frl_lsdn
Xout VSS VDDL IOVSS VDDH c2p pad sg13g2_IOPadOut4mA
.ENDS
