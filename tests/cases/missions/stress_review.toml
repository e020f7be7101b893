# The probabilities of the review's stress cases: mux2i_2 with S mostly high, xor3_1 with A and B mostly high
[stress]
lifetime_years = 0
vdd = 1.8

[operating]
process = "tt"
vdd = 1.8
temp_c = 25

[probability]
default = 0.5
sky130_fd_sc_hd__mux2i_2 = { S = 0.9 }
sky130_fd_sc_hd__xor3_1 = { A = 0.9, B = 0.9, C = 0.5 }
