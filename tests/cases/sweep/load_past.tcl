load 1000.5
grid base MP2 {0.3 0.45}
