[shift]
pfet_mv = 10

[operating]
process = "tt"
vdd = 1.8
temp_c = 125
