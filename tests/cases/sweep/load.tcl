load 120
grid base MP2 {0.22 0.45}
