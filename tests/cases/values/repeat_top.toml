include = "tests/cases/values/top_b.toml"

[[spec]]
name = "top_mismatch_tt"
figure = "$top.mismatch_pct"
max = 5.0
corners = ["tt"]

[[spec]]
name = "a_tplh"
figure = "frl_a.tplh_ps"
stretch = true

[[spec]]
name = "c_tplh"
figure = "frl_c.tplh_ps"
stretch = true
