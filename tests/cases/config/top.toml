[vars]
top = "frl_up_a"

[[spec]]
name = "included_row"
figure = "frl_up_a.tplh_ps"
stretch = true
