grid base MP2 {0.22 0.05}
