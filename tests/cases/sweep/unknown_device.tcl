grid base MP9 {0.6}
