# A profile that peaks past the calibrated range, and a hot operating point: both are flagged.
[stress]
lifetime_years = 1
vdd = 1.8

[temperature]
profile = "sinusoid"
tref_c = 25
tmax_c = 130
frequency_hz = 0.001

[operating]
process = "tt"
vdd = 1.8
temp_c = 125.01
