include = "signoff/frlevel.limits.toml"

[library]
cells = []

[[cell]]
name = "sg13g2_LevelDown"
levels = {pad = [0, "vddh"]}
bench = "sg13g2_LevelDown"

# sg13g2_LevelDown

[[spec]]
name = "kitdown_tplh"
figure = "sg13g2_LevelDown.tplh_ps"
unit = "ps"
stretch = true

[[spec]]
name = "kitdown_tphl"
figure = "sg13g2_LevelDown.tphl_ps"
unit = "ps"
stretch = true

[[spec]]
name = "kitdown_mismatch_tt"
figure = "sg13g2_LevelDown.mismatch_pct"
max = 5
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitdown_mismatch_ss"
figure = "sg13g2_LevelDown.mismatch_pct"
max = 5
unit = "%"
corners = ["ss"]
at = {temp = [-20, 125]}
stretch = true

[[spec]]
name = "kitdown_mismatch_vddl_low"
figure = "sg13g2_LevelDown.mismatch_vddl_low_pct"
max = 5
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitdown_jitter_ps"
figure = "sg13g2_LevelDown.jitter_total_ps"
unit = "ps"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "kitdown_jitter"
figure = "sg13g2_LevelDown.jitter_total_pct"
max = 5
unit = "%"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "kitdown_static_vddl"
figure = "sg13g2_LevelDown.static_vddl_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "kitdown_static_vddh"
figure = "sg13g2_LevelDown.static_vddh_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "kitdown_energy"
figure = "sg13g2_LevelDown.energy_fj"
unit = "fJ"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "kitdown_area"
figure = "sg13g2_LevelDown.converter_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitdown_tplh_vddl_low"
figure = "sg13g2_LevelDown.tplh_vddl_low_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitdown_tphl_vddl_low"
figure = "sg13g2_LevelDown.tphl_vddl_low_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitdown_tplh_fo4"
figure = "sg13g2_LevelDown.tplh_fo4"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitdown_tphl_fo4"
figure = "sg13g2_LevelDown.tphl_fo4"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitdown_vddl_low_change"
figure = "sg13g2_LevelDown.delay_change_vddl_low_pct"
max = 30
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitdown_function_ss"
figure = "sg13g2_LevelDown.slowest_edge_ns"
max = 10
unit = "ns"
corners = ["ss"]
at = {temp = [-20, 125]}
