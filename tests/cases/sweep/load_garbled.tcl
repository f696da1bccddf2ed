load heavy
grid base MP2 {0.3 0.45}
