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
name = "kitdown_mismatch"
figure = "sg13g2_LevelDown.mismatch_pct"
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitdown_jitter_tt_ps"
figure = "sg13g2_LevelDown.jitter_total_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitdown_jitter_ss_ps"
figure = "sg13g2_LevelDown.jitter_total_ps"
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "kitdown_jitter"
figure = "sg13g2_LevelDown.jitter_total_pct"
unit = "%"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "kitdown_energy"
figure = "sg13g2_LevelDown.energy_fj"
unit = "fJ"
stretch = true
