column A 2.60
column A_N 3.52
column Y 6.02
column VDDL 7.40
column VSS 7.82

group output_p pmos {MP2}
group output_n nmos {MN2}
group input_n nmos {MN1}
group input_p pmos {MP1}
