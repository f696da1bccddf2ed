load 120
load 30
grid base MP2 {0.22 0.45}
