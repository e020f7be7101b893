# The model of models/nbti_rd.toml with a limit of 240 mV, which lies between the two largest
# shifts of a221oi_1 at constant_85C_unequal (X9 239.65 mV, X2 243.89 mV).
[stages]
t1_s = 1e-6
t2_s = 1e-3
t3_s = 1.0
reason = "the stages of models/nbti_rd.toml"

[reference]
tref_c = 25
time_s = 1000

[stress]
vdd = 1.2

[[target]]
temp_c = 25
time_s = 1000
shift_mv = 22.56

[[target]]
temp_c = 125
time_s = 1000
shift_mv = 36.98

[limits]
max_shift_mv = 240
