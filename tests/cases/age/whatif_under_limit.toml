# What-if corner just under max_shift_mv of models/nbti_rd.toml (800 mV).
[shift]
pfet_mv = 799.9

[operating]
process = "tt"
vdd = 1.8
temp_c = 25
