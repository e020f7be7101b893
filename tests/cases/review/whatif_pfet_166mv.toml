# What-if corner for review case S5: 166 mV on every pfet, about ten years at 25 C with half-time stress.
[shift]
pfet_mv = 166

[operating]
process = "tt"
vdd = 1.8
temp_c = 25
