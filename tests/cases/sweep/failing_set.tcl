grid base MP1 {0.6 0.05}
