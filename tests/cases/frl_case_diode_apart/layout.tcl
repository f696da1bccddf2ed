column A 2.60
column N1 3.50 5.20
column N2 4.60
column Y 6.02
column VDDH 6.50
column VSS 7.82

group pull_down nmos {MN1 MN2}
group load pmos {MP1 MP3}
group diode pmos {MP2}

bridge N1 MN1
