# the cross-coupled load MP1 against its pull-down MN1, which set how tpLH moves with
# VDDH, against the output PMOS MP3, which sets the balance of the edges
grid base MP1 {0.6 0.8 1.0 1.2} MN1 {4 5 6} MP3 {0.9 1.1 1.4 1.8}

# finer steps along the valley of the mismatch, where a wider MN1 takes a narrower MP3
grid base MP1 {0.55 0.6 0.65} MN1 {5.5 6 6.5 7} MP3 {0.8 0.9 1.0 1.1}
