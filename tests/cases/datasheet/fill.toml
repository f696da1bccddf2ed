# the fill slice's bench and two of its rows
[[bench]]
name = "fill"
deck = "benches/fill.sp"
cell = "frl_slice_fill"

[[spec]]
name = "fill_static_tt"
figure = "fill.static_vddl_na"
unit = "nA"
corners = ["tt"]
stretch = true

[[spec]]
name = "fill_cap_vddh"
figure = "fill.cap_vddh_ff"
unit = "fF"
corners = ["tt", "ss"]
stretch = true
