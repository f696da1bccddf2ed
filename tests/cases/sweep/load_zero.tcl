load 0
grid base MP2 {0.22 0.45}
