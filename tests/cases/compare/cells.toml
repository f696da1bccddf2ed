# the rows of central.toml and library.toml of this folder in one configuration, as the
# project signs off its cells
include = "signoff/frlevel.limits.toml"

[vars]
top = "frl_up_a"

[library]
cells = ["frl_up_a", "frl_up_b", "frl_dn", "frl_array", "frl_up_c"]

[[cell]]
name = "frl_dn"
levels = {A = [0, "vddh"]}

[[cell]]
name = "frl_array"
levels = {A3 = [0, "vddh"]}

[[cell]]
name = "sg13g2_LevelUp"
bench = "sg13g2_LevelUp"

[[bench]]
name = "abut_pad"
cell = "frl_array"

[[spec]]
name = "abut_pad_high"
figure = "abut_pad.p2c_high_share"
min = 0.9
corners = ["tt", "ss"]

[[spec]]
name = "abut_pad_low"
figure = "abut_pad.p2c_low_share"
max = 0.1
corners = ["tt", "ss"]

[[spec]]
name = "dn_high"
figure = "frl_dn.y_high_share"
min = 0.9
corners = ["tt", "ss"]

[[spec]]
name = "dn_low"
figure = "frl_dn.y_low_share"
max = 0.1
corners = ["tt", "ss"]

# the chosen topology

[[spec]]
name = "top_mismatch_tt"
figure = "$top.mismatch_pct"
max = 5
unit = "%"
corners = ["tt"]

[[spec]]
name = "top_mismatch_ss"
figure = "$top.mismatch_pct"
max = 5
unit = "%"
corners = ["ss"]
at = {temp = [-20, 125]}

[[spec]]
name = "top_mismatch_vddl_low"
figure = "$top.mismatch_vddl_low_pct"
max = 5
unit = "%"
corners = ["tt"]

# frl_up_a

[[spec]]
name = "a_tplh"
figure = "frl_up_a.tplh_ps"
unit = "ps"
stretch = true

[[spec]]
name = "a_tphl"
figure = "frl_up_a.tphl_ps"
unit = "ps"
stretch = true

[[spec]]
name = "a_mismatch_tt"
figure = "frl_up_a.mismatch_pct"
max = 5
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "a_mismatch_ss"
figure = "frl_up_a.mismatch_pct"
max = 5
unit = "%"
corners = ["ss"]
at = {temp = [-20, 125]}
stretch = true

[[spec]]
name = "a_mismatch_vddl_low"
figure = "frl_up_a.mismatch_vddl_low_pct"
max = 5
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "a_jitter_ps"
figure = "frl_up_a.jitter_total_ps"
unit = "ps"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "a_jitter"
figure = "frl_up_a.jitter_total_pct"
max = 5
unit = "%"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "a_static_vddl"
figure = "frl_up_a.static_vddl_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "a_static_vddh"
figure = "frl_up_a.static_vddh_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "a_powerseq_vddl_off"
figure = "frl_up_a.powerseq_vddl_off_ua"
max = 1
unit = "uA"
corners = ["tt"]

[[spec]]
name = "a_energy"
figure = "frl_up_a.energy_fj"
unit = "fJ"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "a_area"
figure = "frl_up_a.converter_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true

[[spec]]
name = "a_tplh_vddl_low"
figure = "frl_up_a.tplh_vddl_low_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "a_tphl_vddl_low"
figure = "frl_up_a.tphl_vddl_low_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "a_tplh_fo4"
figure = "frl_up_a.tplh_fo4"
corners = ["tt"]
stretch = true

[[spec]]
name = "a_tphl_fo4"
figure = "frl_up_a.tphl_fo4"
corners = ["tt"]
stretch = true

[[spec]]
name = "a_vddl_low_change"
figure = "frl_up_a.delay_change_vddl_low_pct"
max = 30
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "a_function_ss"
figure = "frl_up_a.slowest_edge_ns"
max = 10
unit = "ns"
corners = ["ss"]
at = {temp = [-20, 125]}

# frl_up_b

[[spec]]
name = "b_tplh"
figure = "frl_up_b.tplh_ps"
unit = "ps"
stretch = true

[[spec]]
name = "b_tphl"
figure = "frl_up_b.tphl_ps"
unit = "ps"
stretch = true

[[spec]]
name = "b_mismatch_tt"
figure = "frl_up_b.mismatch_pct"
max = 5
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "b_mismatch_ss"
figure = "frl_up_b.mismatch_pct"
max = 5
unit = "%"
corners = ["ss"]
at = {temp = [-20, 125]}
stretch = true

[[spec]]
name = "b_mismatch_vddl_low"
figure = "frl_up_b.mismatch_vddl_low_pct"
max = 5
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "b_jitter_ps"
figure = "frl_up_b.jitter_total_ps"
unit = "ps"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "b_jitter"
figure = "frl_up_b.jitter_total_pct"
max = 5
unit = "%"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "b_static_vddl"
figure = "frl_up_b.static_vddl_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "b_static_vddh"
figure = "frl_up_b.static_vddh_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "b_powerseq_vddl_off"
figure = "frl_up_b.powerseq_vddl_off_ua"
max = 1
unit = "uA"
corners = ["tt"]

[[spec]]
name = "b_energy"
figure = "frl_up_b.energy_fj"
unit = "fJ"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "b_area"
figure = "frl_up_b.converter_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true

[[spec]]
name = "b_tplh_vddl_low"
figure = "frl_up_b.tplh_vddl_low_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "b_tphl_vddl_low"
figure = "frl_up_b.tphl_vddl_low_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "b_tplh_fo4"
figure = "frl_up_b.tplh_fo4"
corners = ["tt"]
stretch = true

[[spec]]
name = "b_tphl_fo4"
figure = "frl_up_b.tphl_fo4"
corners = ["tt"]
stretch = true

[[spec]]
name = "b_vddl_low_change"
figure = "frl_up_b.delay_change_vddl_low_pct"
max = 30
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "b_function_ss"
figure = "frl_up_b.slowest_edge_ns"
max = 10
unit = "ns"
corners = ["ss"]
at = {temp = [-20, 125]}

# frl_dn

[[spec]]
name = "dn_tplh"
figure = "frl_dn.tplh_ps"
unit = "ps"
stretch = true

[[spec]]
name = "dn_tphl"
figure = "frl_dn.tphl_ps"
unit = "ps"
stretch = true

[[spec]]
name = "dn_mismatch_tt"
figure = "frl_dn.mismatch_pct"
max = 5
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "dn_mismatch_ss"
figure = "frl_dn.mismatch_pct"
max = 5
unit = "%"
corners = ["ss"]
at = {temp = [-20, 125]}
stretch = true

[[spec]]
name = "dn_mismatch_vddl_low"
figure = "frl_dn.mismatch_vddl_low_pct"
max = 5
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "dn_jitter_ps"
figure = "frl_dn.jitter_total_ps"
unit = "ps"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "dn_jitter"
figure = "frl_dn.jitter_total_pct"
max = 5
unit = "%"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "dn_static_vddl"
figure = "frl_dn.static_vddl_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "dn_static_vddh"
figure = "frl_dn.static_vddh_na"
unit = "nA"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "dn_energy"
figure = "frl_dn.energy_fj"
unit = "fJ"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "dn_area"
figure = "frl_dn.converter_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true

[[spec]]
name = "dn_tplh_vddl_low"
figure = "frl_dn.tplh_vddl_low_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "dn_tphl_vddl_low"
figure = "frl_dn.tphl_vddl_low_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "dn_tplh_fo4"
figure = "frl_dn.tplh_fo4"
corners = ["tt"]
stretch = true

[[spec]]
name = "dn_tphl_fo4"
figure = "frl_dn.tphl_fo4"
corners = ["tt"]
stretch = true

[[spec]]
name = "dn_vddl_low_change"
figure = "frl_dn.delay_change_vddl_low_pct"
max = 30
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "dn_function_ss"
figure = "frl_dn.slowest_edge_ns"
max = 10
unit = "ns"
corners = ["ss"]
at = {temp = [-20, 125]}

# sg13g2_LevelUp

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
name = "kitup_mismatch_tt"
figure = "sg13g2_LevelUp.mismatch_pct"
max = 5
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitup_mismatch_ss"
figure = "sg13g2_LevelUp.mismatch_pct"
max = 5
unit = "%"
corners = ["ss"]
at = {temp = [-20, 125]}
stretch = true

[[spec]]
name = "kitup_mismatch_vddl_low"
figure = "sg13g2_LevelUp.mismatch_vddl_low_pct"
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
name = "kitup_jitter"
figure = "sg13g2_LevelUp.jitter_total_pct"
max = 5
unit = "%"
corners = ["tt", "ss"]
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
name = "kitup_energy"
figure = "sg13g2_LevelUp.energy_fj"
unit = "fJ"
corners = ["tt", "ss"]
stretch = true

[[spec]]
name = "kitup_area"
figure = "sg13g2_LevelUp.converter_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitup_tplh_vddl_low"
figure = "sg13g2_LevelUp.tplh_vddl_low_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitup_tphl_vddl_low"
figure = "sg13g2_LevelUp.tphl_vddl_low_ps"
unit = "ps"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitup_tplh_fo4"
figure = "sg13g2_LevelUp.tplh_fo4"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitup_tphl_fo4"
figure = "sg13g2_LevelUp.tphl_fo4"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitup_vddl_low_change"
figure = "sg13g2_LevelUp.delay_change_vddl_low_pct"
max = 30
unit = "%"
corners = ["tt"]
stretch = true

[[spec]]
name = "kitup_function_ss"
figure = "sg13g2_LevelUp.slowest_edge_ns"
max = 10
unit = "ns"
corners = ["ss"]
at = {temp = [-20, 125]}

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
