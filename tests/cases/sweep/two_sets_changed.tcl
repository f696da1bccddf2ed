grid base MP2 {0.45 0.22}
