.SUBCKT case_updcvs i iovdd o vdd vss
.ENDS
.SUBCKT case_down core iovdd iovss pad vdd vss
.ENDS
.SUBCKT case_pad c2p iovdd iovss pad vdd vss
.ENDS
