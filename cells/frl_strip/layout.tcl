# a guard slice between each pad and the converters, the fill slice beside the output
# pad's guard, and the kit's filler at the end
place Xin
place Xguard_in
place X1
place X1m mirrored
place X2
place X2m mirrored
place X3
place X3m mirrored
place X4
place X4m mirrored
place X5
place X5m mirrored
place X6
place X6m mirrored
place X7
place X7m mirrored
place Xfill
place Xguard_out
place Xout
place Xend

# the chain from the input pad to the output pad, on tracks above the cells
join p2c
join h1
join c2p
