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
name = "idcvs_mismatch_tt"
figure = "frl_lsup_idcvs.mismatch_pct"
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "idcvs_mismatch_ss"
figure = "frl_lsup_idcvs.mismatch_pct"
unit = "%"
corners = ["ss"]
at = {temp = [-20, 125]}
stretch = true

[[spec]]
name = "idcvs_jitter_ps"
figure = "frl_lsup_idcvs.jitter_total_ps"
unit = "ps"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "idcvs_jitter_pct"
figure = "frl_lsup_idcvs.jitter_total_pct"
unit = "%"
corners = ["tt", "ss"]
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

[[spec]]
name = "idcvs_energy"
figure = "frl_lsup_idcvs.energy_fj"
unit = "fJ"
stretch = true

[[spec]]
name = "idcvs_powerseq_vddl_off"
figure = "frl_lsup_idcvs.powerseq_vddl_off_ua"
unit = "uA"
stretch = true

[[spec]]
name = "idcvs_powerseq_vddh_off"
figure = "frl_lsup_idcvs.powerseq_vddh_off_ua"
unit = "uA"
stretch = true

[[spec]]
name = "idcvs_function_ss"
figure = "frl_lsup_idcvs.slowest_edge_ns"
unit = "ns"
corners = ["ss"]
at = {temp = [-20, 125]}
stretch = true

[[spec]]
name = "idcvs_area"
figure = "frl_lsup_idcvs.converter_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true

# rows of the central configuration, repeated with the same figures

[[spec]]
name = "dcvs_tplh"
figure = "frl_lsup_dcvs.tplh_ps"
unit = "ps"
stretch = true

[[spec]]
name = "top_area"
figure = "$top.converter_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true
