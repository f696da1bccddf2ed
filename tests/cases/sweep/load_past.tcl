load 1000.5
grid base MP2 {0.22 0.45}
