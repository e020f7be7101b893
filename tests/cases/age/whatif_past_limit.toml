# What-if corner just past max_shift_mv of models/nbti_rd.toml (800 mV).
[shift]
pfet_mv = 800.1

[operating]
process = "tt"
vdd = 1.8
temp_c = 25
