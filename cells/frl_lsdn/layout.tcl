column A 2.60

# a_n keeps clear of A, because a 20 ps edge on A couples onto the thin-oxide gate of MN2
column A_N 4.20
column Y 6.02
column VDDL 7.40
column VSS 7.82

# both wells fit above the pad wells that cross the slice near y = 148
group input_p pmos {MP1}
group output_p pmos {MP2}
group input_n nmos {MN1}
group output_n nmos {MN2}
