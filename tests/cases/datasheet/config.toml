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
name = "dcvs_mismatch_tt"
figure = "frl_lsup_dcvs.mismatch_pct"
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "top_mismatch_ss"
figure = "$top.mismatch_pct"
unit = "%"
corners = ["ss"]
at = {temp = [-20, 125]}
stretch = true

[[spec]]
name = "dcvs_jitter_ps"
figure = "frl_lsup_dcvs.jitter_total_ps"
unit = "ps"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "dcvs_jitter_pct"
figure = "frl_lsup_dcvs.jitter_total_pct"
unit = "%"
corners = ["tt", "ss"]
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
name = "dcvs_energy"
figure = "frl_lsup_dcvs.energy_fj"
unit = "fJ"
stretch = true

[[spec]]
name = "dcvs_powerseq_vddl_off"
figure = "frl_lsup_dcvs.powerseq_vddl_off_ua"
unit = "uA"
stretch = true

[[spec]]
name = "dcvs_powerseq_vddh_off"
figure = "frl_lsup_dcvs.powerseq_vddh_off_ua"
unit = "uA"
stretch = true

[[spec]]
name = "dcvs_function_ss"
figure = "frl_lsup_dcvs.slowest_edge_ns"
unit = "ns"
corners = ["ss"]
at = {temp = [-20, 125]}
stretch = true

[[spec]]
name = "top_area"
figure = "$top.converter_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true

[[spec]]
name = "lsdn_tplh"
figure = "frl_lsdn.tplh_ps"
unit = "ps"
stretch = true
