include = "tests/cases/values/top.toml"

[[spec]]
name = "top_mismatch_tt"
figure = "$top.mismatch_pct"
max = 5.00000001
corners = ["tt"]

[[spec]]
name = "a_tplh"
figure = "frl_a.tplh_ps"
stretch = true

[[spec]]
name = "c_tplh"
figure = "frl_c.tplh_ps"
stretch = true
