grid base MP1 {0.8 1.2}
