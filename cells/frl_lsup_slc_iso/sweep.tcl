# the series pair MN2 and MN8 (tied), on the split-control cell's selected set: its width
# trades tpLH, which it pulls down, against tpHL, which n2's drain capacitance slows
grid base MN2,MN8 {3.5 4 4.25 4.5 5 7}
