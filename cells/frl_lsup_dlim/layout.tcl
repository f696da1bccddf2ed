# N4, which gates the output stage, takes the leftmost inner column so that the output
# devices' fingers fit; each inner net's second column lies right of the diffusions that
# its other gates start, and a bridge joins the two
column VSS 2.19
column A 2.60
column A_N 3.30
column N4 3.71 5.61
column N1 4.12 6.84
column N2 4.53 6.43
column N3 5.20
column Y 6.02
column VDDH 7.25
column VDDL 7.66

group input_p pmos {MP0} -top 158.3
group input_n nmos {MN0}
group pulldown nmos {MN1 MN3 MN5 MN4 MN2}

# one VDDH well holds the loads, both diodes and the output PMOS; its n+ ring is the
# well's only tap
group load pmos {MP3 MP1 MP2 MP4 MP5}

bridge N1 MP3
bridge N2 MP4
bridge N4 MP2
