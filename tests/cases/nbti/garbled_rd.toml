[stages
t1_s = 1e-6
