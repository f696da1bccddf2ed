# pull-down nodes N1 and N2 and the upper nodes N3 and N4 each take a column left of
# the diffusions they gate; a diode's drain, and MP1's drain on N3, need a second column
# right of them, joined by a bridge
column VSS 2.19
column A 2.60
column A_N 3.30
column N1 3.71 6.84
column N2 4.12 5.61
column N3 4.53 6.43
column N4 5.20
column Y 6.02
column VDDH 7.25
column VDDL 7.66

group input_p pmos {MP0} -top 158.3
group input_n nmos {MN0}
group pulldown nmos {MN1 MN5 MN2}

# one VDDH well holds the cross-coupled pair, both diodes, both keepers and the output
# PMOS; its n+ ring is the well's only tap
# each keeper sits above its own side's diode, so N1 and N2 carry the least wiring of
# the row orders tried, and N3 a longer column
group load pmos {MK1 MP3 MK2 MP4 MP1 MP2 MP5}

bridge N1 MP3
bridge N3 MP1
bridge N2 MP4
