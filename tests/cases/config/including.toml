include = ["signoff/frlevel.limits.toml", "tests/cases/config/top.toml"]

[library]
cells = ["frl_up_b"]

[[spec]]
name = "own_row"
figure = "frl_up_b.tplh_ps"
stretch = true
