# an up-converter and its stronger drive, benched at the bench's load and at 120 fF
[vars]
top = "frl_up_a"

[library]
cells = ["frl_up_a", "frl_up_a_x4"]

[[bench]]
name = "frl_up_a"
cell = "frl_up_a"
command = "./frlevel bench frl_up_a"

[[bench]]
name = "frl_up_a_x4"
cell = "frl_up_a_x4"
command = "./frlevel bench frl_up_a_x4"

[[bench]]
name = "frl_up_a_x4_120"
cell = "frl_up_a_x4"
command = "./frlevel bench frl_up_a_x4 -load 120"

[[spec]]
name = "a_tplh_ps_tt"
figure = "frl_up_a.tplh_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "a_tplh_ps_ss"
figure = "frl_up_a.tplh_ps"
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "a_tphl_ps_tt"
figure = "frl_up_a.tphl_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "a_tphl_ps_ss"
figure = "frl_up_a.tphl_ps"
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "a_mismatch_pct_tt"
figure = "frl_up_a.mismatch_pct"
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "a_mismatch_pct_ss"
figure = "frl_up_a.mismatch_pct"
unit = "%"
corners = ["ss"]
stretch = true

[[spec]]
name = "a_jitter_total_ps_tt"
figure = "frl_up_a.jitter_total_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "a_jitter_total_ps_ss"
figure = "frl_up_a.jitter_total_ps"
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "a_energy_fj_tt"
figure = "frl_up_a.energy_fj"
unit = "fJ"
corners = ["tt"]
stretch = true

[[spec]]
name = "a_energy_fj_ss"
figure = "frl_up_a.energy_fj"
unit = "fJ"
corners = ["ss"]
stretch = true

[[spec]]
name = "x4_tplh_ps_tt"
figure = "frl_up_a_x4.tplh_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "x4_tplh_ps_ss"
figure = "frl_up_a_x4.tplh_ps"
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "x4_tphl_ps_tt"
figure = "frl_up_a_x4.tphl_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "x4_tphl_ps_ss"
figure = "frl_up_a_x4.tphl_ps"
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "x4_mismatch_pct_tt"
figure = "frl_up_a_x4.mismatch_pct"
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "x4_mismatch_pct_ss"
figure = "frl_up_a_x4.mismatch_pct"
unit = "%"
corners = ["ss"]
stretch = true

[[spec]]
name = "x4_jitter_total_ps_tt"
figure = "frl_up_a_x4.jitter_total_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "x4_jitter_total_ps_ss"
figure = "frl_up_a_x4.jitter_total_ps"
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "x4_energy_fj_tt"
figure = "frl_up_a_x4.energy_fj"
unit = "fJ"
corners = ["tt"]
stretch = true

[[spec]]
name = "x4_energy_fj_ss"
figure = "frl_up_a_x4.energy_fj"
unit = "fJ"
corners = ["ss"]
stretch = true

[[spec]]
name = "x4_120_tplh_ps_tt"
figure = "frl_up_a_x4_120.tplh_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "x4_120_tplh_ps_ss"
figure = "frl_up_a_x4_120.tplh_ps"
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "x4_120_tphl_ps_tt"
figure = "frl_up_a_x4_120.tphl_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "x4_120_tphl_ps_ss"
figure = "frl_up_a_x4_120.tphl_ps"
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "x4_120_mismatch_pct_tt"
figure = "frl_up_a_x4_120.mismatch_pct"
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "x4_120_mismatch_pct_ss"
figure = "frl_up_a_x4_120.mismatch_pct"
unit = "%"
corners = ["ss"]
stretch = true

[[spec]]
name = "x4_120_jitter_total_ps_tt"
figure = "frl_up_a_x4_120.jitter_total_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "x4_120_jitter_total_ps_ss"
figure = "frl_up_a_x4_120.jitter_total_ps"
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "x4_120_energy_fj_tt"
figure = "frl_up_a_x4_120.energy_fj"
unit = "fJ"
corners = ["tt"]
stretch = true

[[spec]]
name = "x4_120_energy_fj_ss"
figure = "frl_up_a_x4_120.energy_fj"
unit = "fJ"
corners = ["ss"]
stretch = true

[[spec]]
name = "a_area"
figure = "frl_up_a.converter_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true

[[spec]]
name = "x4_area"
figure = "frl_up_a_x4.converter_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true
