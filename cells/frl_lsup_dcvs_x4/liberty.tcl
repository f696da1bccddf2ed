pin A input VDDL VSS
pin Y output VDDH VSS
level_shifter_type LH
input_voltage_range 1.08 1.32
output_voltage_range 3.00 3.60
# four times the output of frl_lsup_dcvs: loads from 2 to 400 fF, with the datasheet's 30 and 120 fF
loads 0.002 0.01 0.03 0.12 0.25 0.4
