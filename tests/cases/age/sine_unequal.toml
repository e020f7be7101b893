# Hand-calculation case: ten years under the sinusoid between 25 C and 125 C at 1 mHz, a whole
# number of periods, with the probabilities of the constant case.
[stress]
lifetime_years = 10
vdd = 1.8

[temperature]
profile = "sinusoid"
tref_c = 25
tmax_c = 125
frequency_hz = 0.001

[operating]
process = "tt"
vdd = 1.8
temp_c = 25

[probability]
default = 0.5
sky130_fd_sc_hd__a221oi_1 = { A1 = 0.3, A2 = 0.8, B1 = 0.6, B2 = 0.1, C1 = 0.4 }
