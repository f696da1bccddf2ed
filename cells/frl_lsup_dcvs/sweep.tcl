# the two widths that set the balance of the edges at every corner: MP4, the weak pull-up of
# the second input inverter, which delays the rising output alone, and MN2, the pull-down of
# H against MP2, which sets how far the falling output moves with VDDL and temperature
grid base MP4 {0.17 0.18 0.2} MN2 {1.45 1.5 1.55}
