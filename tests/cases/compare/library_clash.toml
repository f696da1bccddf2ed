include = ["signoff/frlevel.limits.toml", "tests/cases/compare/top.toml"]

[library]
cells = ["frl_up_c"]

[[cell]]
name = "sg13g2_LevelUp"
bench = "sg13g2_LevelUp"

# frl_up_c

[[spec]]
name = "c_tplh"
figure = "frl_up_c.tplh_ps"
unit = "ps"
stretch = true

[[spec]]
name = "c_tphl"
figure = "frl_up_c.tphl_ps"
unit = "ps"
stretch = true

[[spec]]
name = "c_mismatch_tt"
figure = "frl_up_c.mismatch_pct"
max = 5
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "c_mismatch_ss"
figure = "frl_up_c.mismatch_pct"
max = 5
unit = "%"
corners = ["ss"]
at = {temp = [-20, 125]}
stretch = true

[[spec]]
name = "c_mismatch_vddl_low"
figure = "frl_up_c.mismatch_vddl_low_pct"
max = 5
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "c_jitter_ps"
figure = "frl_up_c.jitter_total_ps"
unit = "ps"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "c_jitter"
figure = "frl_up_c.jitter_total_pct"
max = 5
unit = "%"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "c_static_vddl"
figure = "frl_up_c.static_vddl_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "c_static_vddh"
figure = "frl_up_c.static_vddh_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "c_energy"
figure = "frl_up_c.energy_fj"
unit = "fJ"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "c_area"
figure = "frl_up_c.converter_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true

[[spec]]
name = "c_tplh_vddl_low"
figure = "frl_up_c.tplh_vddl_low_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "c_tphl_vddl_low"
figure = "frl_up_c.tphl_vddl_low_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "c_tplh_fo4"
figure = "frl_up_c.tplh_fo4"
corners = ["tt"]
stretch = true

[[spec]]
name = "c_tphl_fo4"
figure = "frl_up_c.tphl_fo4"
corners = ["tt"]
stretch = true

[[spec]]
name = "c_vddl_low_change"
figure = "frl_up_c.delay_change_vddl_low_pct"
max = 30
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "c_function_ss"
figure = "frl_up_c.slowest_edge_ns"
max = 10
unit = "ns"
corners = ["ss"]
at = {temp = [-20, 125]}

# rows of central.toml, repeated with the same figures

[[spec]]
name = "top_mismatch_tt"
figure = "$top.mismatch_pct"
max = 5
unit = "%"
corners = ["tt"]

[[spec]]
name = "kitup_mismatch_tt"
figure = "sg13g2_LevelUp.mismatch_pct"
max = 5
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitup_jitter_ps"
figure = "sg13g2_LevelUp.jitter_total_ps"
unit = "ps"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "kitup_energy"
figure = "sg13g2_LevelUp.jitter_total_ps"
unit = "fJ"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "kitup_area"
figure = "sg13g2_LevelUp.converter_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true
