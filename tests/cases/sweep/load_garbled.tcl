load heavy
grid base MP2 {0.22 0.45}
