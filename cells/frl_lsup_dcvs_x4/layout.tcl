column A 2.60
column A_N 3.30
column H 3.72 6.92
column H_N 4.60
column Y 6.02
column VDDH 6.50
column VDDL 7.40
column VSS 7.82

# the stack starts low so that the load rows fall between the VSS and IOVSS rails on
# Metal3 (y 134 to 140), where H and H_N pass under no rail
group input_p pmos {MP0} -top 158.3
group input_n nmos {MN0}

# MN2 and the cross-coupled pair are adjacent rows, so H spans three rows, and the one
# column of H_N runs well clear of both columns of H
group pulldown nmos {MN1 MN3 MN2}
group load pmos {MP1 MP2 MP3}

bridge H MP1
