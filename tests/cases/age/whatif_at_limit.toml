# What-if corner exactly at max_shift_mv of models/nbti_rd.toml (800 mV).
[shift]
pfet_mv = 800

[operating]
process = "tt"
vdd = 1.8
temp_c = 25
