# Stress of every pin at P(pin = 1) = 0.5, at the fresh operating point
[stress]
lifetime_years = 0
vdd = 1.8

[operating]
process = "tt"
vdd = 1.8
temp_c = 25

[probability]
default = 0.5
