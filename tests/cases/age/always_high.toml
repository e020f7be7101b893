# clkinv_8 with its input always high: no pfet is ever on, so none shifts.
[stress]
lifetime_years = 10
vdd = 1.8

[temperature]
profile = "constant"
temp_c = 25

[operating]
process = "tt"
vdd = 1.8
temp_c = 25

[probability]
default = 1.0
