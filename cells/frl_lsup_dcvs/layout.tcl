column A 2.60
column A_N 3.30
column A_B 2.60 5.30
column H 3.72 6.92
column H_N 4.60
column Y 6.02
column VDDH 6.50
column VDDL 7.40
column VSS 7.82

# A_B's first column is the leftmost, under MN1's gate, so that MN1's fingers fit; it shares
# x 2.60 with A, whose column ends at the input rows, and its second column, at x 5.30,
# takes the second inverter's drains and meets the first below MN1 (bridge A_B MN1)

# the stack starts where the load rows (y 133.95 to 139.97) fall between the VSS and IOVSS
# rails on Metal3 (y 134 to 140), where H and H_N pass under no rail
group input_p pmos {MP0 MP4} -top 163.0
group input_n nmos {MN0 MN4}

# MN2 and the cross-coupled pair are adjacent rows, so H spans three rows, and the one
# column of H_N runs well clear of both columns of H
group pulldown nmos {MN1 MN3 MN2}
group load pmos {MP1 MP2 MP3}

bridge H MP1
bridge A_B MN1
