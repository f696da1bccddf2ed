load 120
grid base MP2 {0.3 0.45}
