# a second bench of frl_lsup_dcvs with Y loaded by 60 fF, a load point of the case libraries
[[bench]]
name = "frl_lsup_dcvs_60"
cell = "frl_lsup_dcvs"
command = "./frlevel bench frl_lsup_dcvs -load 60"

[[spec]]
name = "dcvs_60_tplh"
figure = "frl_lsup_dcvs_60.tplh_ps"
unit = "ps"
stretch = true

[[spec]]
name = "dcvs_60_tphl"
figure = "frl_lsup_dcvs_60.tphl_ps"
unit = "ps"
stretch = true

[[spec]]
name = "dcvs_60_mismatch_tt"
figure = "frl_lsup_dcvs_60.mismatch_pct"
unit = "%"
corners = ["tt"]
stretch = true
