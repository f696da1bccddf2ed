include = "signoff/top.toml"

[[spec]]
name = "idcvs_tplh"
figure = "frl_lsup_idcvs.tplh_ps"
unit = "ps"
stretch = true

[[spec]]
name = "idcvs_tphl"
figure = "frl_lsup_idcvs.tphl_ps"
unit = "ps"
stretch = true

[[spec]]
name = "idcvs_mismatch"
figure = "frl_lsup_idcvs.mismatch_pct"
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "idcvs_jitter_tt_ps"
figure = "frl_lsup_idcvs.jitter_total_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "idcvs_jitter"
figure = "frl_lsup_idcvs.jitter_total_pct"
unit = "%"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "idcvs_energy"
figure = "frl_lsup_idcvs.energy_fj"
unit = "fJ"
stretch = true

[[spec]]
name = "idcvs_static_vddl"
figure = "frl_lsup_idcvs.static_vddl_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "idcvs_static_vddh"
figure = "frl_lsup_idcvs.static_vddh_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

# rows of the central configuration, repeated with the same figures

[[spec]]
name = "kitup_tplh"
figure = "sg13g2_LevelUp.tphl_ps"
unit = "ps"
stretch = true

[[spec]]
name = "top_tplh"
figure = "$top.tplh_ps"
unit = "ps"
corners = ["tt"]
stretch = true
