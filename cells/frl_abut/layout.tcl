place Xpad
place X1
place X2 mirrored
place X3
place X4 mirrored
place Xfill
