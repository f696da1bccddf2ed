[vars]
top = "frl_a"

[[spec]]
name = "top_mismatch_tt"
figure = "$top.mismatch_pct"
max = 5
corners = ["tt"]

[[spec]]
name = "a_mismatch_tt"
figure = "frl_a.mismatch_pct"
stretch = true
corners = ["tt"]

[[spec]]
name = "a_tplh"
figure = "frl_a.tplh_ps"
stretch = true

[[spec]]
name = "b_tplh"
figure = "frl_b.tplh_ps"
stretch = true
