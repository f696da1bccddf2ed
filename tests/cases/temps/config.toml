[vars]
top = "frl_lsup_dcvs"

[[spec]]
name = "dcvs_tplh"
figure = "frl_lsup_dcvs.tplh_ps"
unit = "ps"
stretch = true

[[spec]]
name = "dcvs_tphl"
figure = "frl_lsup_dcvs.tphl_ps"
unit = "ps"
stretch = true

[[spec]]
name = "dcvs_mismatch"
figure = "frl_lsup_dcvs.mismatch_pct"
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "dcvs_jitter_tt_ps"
figure = "frl_lsup_dcvs.jitter_total_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "dcvs_jitter_ss_ps"
figure = "frl_lsup_dcvs.jitter_total_ps"
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "dcvs_jitter"
figure = "frl_lsup_dcvs.jitter_total_pct"
unit = "%"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "dcvs_energy"
figure = "frl_lsup_dcvs.energy_fj"
unit = "fJ"
stretch = true

[[spec]]
name = "dcvs_static_vddl"
figure = "frl_lsup_dcvs.static_vddl_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "dcvs_static_vddh"
figure = "frl_lsup_dcvs.static_vddh_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "kitup_tplh"
figure = "sg13g2_LevelUp.tplh_ps"
unit = "ps"
stretch = true

[[spec]]
name = "kitup_tphl"
figure = "sg13g2_LevelUp.tphl_ps"
unit = "ps"
stretch = true

[[spec]]
name = "kitup_mismatch"
figure = "sg13g2_LevelUp.mismatch_pct"
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitup_jitter_tt_ps"
figure = "sg13g2_LevelUp.jitter_total_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitup_jitter_ss_ps"
figure = "sg13g2_LevelUp.jitter_total_ps"
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "kitup_jitter"
figure = "sg13g2_LevelUp.jitter_total_pct"
unit = "%"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "kitup_energy"
figure = "sg13g2_LevelUp.energy_fj"
unit = "fJ"
stretch = true

[[spec]]
name = "kitup_static_vddl"
figure = "sg13g2_LevelUp.static_vddl_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "kitup_static_vddh"
figure = "sg13g2_LevelUp.static_vddh_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "top_tplh"
figure = "$top.tplh_ps"
unit = "ps"
corners = ["tt"]
stretch = true
