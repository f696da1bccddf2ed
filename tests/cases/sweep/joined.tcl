grid base MN3 {2.1} MP1,MP2 {0.3 0.45}
