[[spec]]
name = "iso_tplh"
figure = "frl_case_iso.tplh_ps"
unit = "ps"
stretch = true

[[spec]]
name = "iso_tphl"
figure = "frl_case_iso.tphl_ps"
unit = "ps"
stretch = true

[[spec]]
name = "iso_static_vddh_tt"
figure = "frl_case_iso.static_vddh_na"
unit = "nA"
corners = ["tt"]
stretch = true

[[spec]]
name = "iso_area"
figure = "frl_case_iso.converter_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true

[[spec]]
name = "iso_sequence_down_y_v"
figure = "frl_case_iso.sequence_down_y_v"
unit = "V"
stretch = true

[[spec]]
name = "iso_sequence_down_y"
figure = "frl_case_iso.sequence_down_y_pct"
unit = "%"
stretch = true

[[spec]]
name = "iso_sequence_down_vddh"
figure = "frl_case_iso.sequence_down_vddh_ua"
unit = "uA"
stretch = true

[[spec]]
name = "iso_sequence_down_vddh_end"
figure = "frl_case_iso.sequence_down_vddh_end_ua"
unit = "uA"
stretch = true

[[spec]]
name = "iso_sequence_up_y_v"
figure = "frl_case_iso.sequence_up_y_v"
unit = "V"
stretch = true

[[spec]]
name = "iso_sequence_up_y"
figure = "frl_case_iso.sequence_up_y_pct"
unit = "%"
stretch = true

[[spec]]
name = "iso_sequence_collapse_y_v"
figure = "frl_case_iso.sequence_collapse_y_v"
unit = "V"
stretch = true

[[spec]]
name = "iso_sequence_collapse_y"
figure = "frl_case_iso.sequence_collapse_y_pct"
unit = "%"
stretch = true

[[spec]]
name = "iso_sequence_collapse_vddh"
figure = "frl_case_iso.sequence_collapse_vddh_end_ua"
unit = "uA"
stretch = true
