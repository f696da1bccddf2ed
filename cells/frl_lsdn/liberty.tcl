pin A input VDDH VSS
pin Y output VDDL VSS
level_shifter_type HL
input_voltage_range 3.00 3.60
output_voltage_range 1.08 1.32
