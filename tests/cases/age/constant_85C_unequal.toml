# Hand-calculation case: ten years at a constant 85 C with unequal probabilities on a221oi_1.
[stress]
lifetime_years = 10
vdd = 1.8

[temperature]
profile = "constant"
temp_c = 85

[operating]
process = "tt"
vdd = 1.8
temp_c = 25

[probability]
default = 0.5
sky130_fd_sc_hd__a221oi_1 = { A1 = 0.3, A2 = 0.8, B1 = 0.6, B2 = 0.1, C1 = 0.4 }
