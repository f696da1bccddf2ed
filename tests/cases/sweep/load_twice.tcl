load 120
load 30
grid base MP2 {0.3 0.45}
