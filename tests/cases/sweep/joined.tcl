grid base MN1 {5} MP1,MP2 {0.3 0.6}
