column A 2.60
column N1 4.12
column Y 6.02
column VDDH 6.50
column VSS 7.82

group pull_down nmos {MN1}
group pull_up pmos {MP1 MP2}
