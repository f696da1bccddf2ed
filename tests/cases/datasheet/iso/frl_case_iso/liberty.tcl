# a made-up isolation cell: Y = A & EN, and EN low clamps Y low
pin A input VDDL VSS
pin EN input VDDL VSS
pin Y output VDDH VSS
enable EN
level_shifter_type LH
input_voltage_range 1.08 1.32
output_voltage_range 3.00 3.60
