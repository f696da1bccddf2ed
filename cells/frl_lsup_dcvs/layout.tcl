column A 2.60
column A_N 3.30
column H_N 3.72 5.22
column H 4.14 4.80
column Y 6.02
column VDDH 6.50
column VDDL 7.40
column VSS 7.82

group input_p pmos {MP0}
group input_n nmos {MN0}
group pulldown nmos {MN1 MN2 MN3}
group load pmos {MP1 MP2 MP3}

bridge H_N MP1
bridge H MP2
