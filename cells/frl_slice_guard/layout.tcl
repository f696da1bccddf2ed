# the pads' iovdd n-tap band and iovss p-tap band at their heights, from edge to edge, so
# that they run on through a row of slices
band VDDH ntap 6 61 1.5 4.5 7.5
band IOVSS ptap 65 140.17 3 6 9
