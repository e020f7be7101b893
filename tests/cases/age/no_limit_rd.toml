# The model of models/nbti_rd.toml without its [limits] table.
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
