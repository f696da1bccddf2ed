column A 2.60
column A_N 3.30
column H 3.72 6.92
column H_N 4.60
column I_N 5.10
column I 5.55
column Y 6.02
column VDDH 6.50
column VDDL 7.40
column VSS 7.82

group input_p pmos {MP0} -top 158.3
group input_n nmos {MN0}
group pulldown nmos {MN1 MN3 MN2}
group load pmos {MP4 MP1 MP2 MP5 MP3}

bridge H MP1
