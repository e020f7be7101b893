# The constant 85 C case with the probabilities of A1 and A2 swapped, so that X8 shifts most.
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
sky130_fd_sc_hd__a221oi_1 = { A1 = 0.8, A2 = 0.3, B1 = 0.6, B2 = 0.1, C1 = 0.4 }
