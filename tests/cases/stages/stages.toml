# Driver cells into real receiver pins, for OpenSTA against ngspice (duty-corner stages).
# A slew is set at the driver's input, thresholds to thresholds, as set_input_transition sets it.
# Each stage's bounds on the size of OpenSTA's delay and slew errors, in % of ngspice's figures, are
# the least multiple of 5 that lies at least 2 points above the stage's worst error over every mission,
# measured with the inputs' capacitance of decks/capacitance.toml; reports/pin_capacitance.md gives those errors
# and names the run. The bounds follow the definition's own errors, so they catch a change that makes a
# stage worse. Whether a model misses is judged on whole paths against the 10 % of the timed-path check,
# whose designs include two of these stages with the receiver's input as the driver's only load.
# clkinv_8's input draws much of its charge only once its output moves, so no one figure gives a driver
# into it both its delay and its slew: OpenSTA's slew of such a driver is up to 23 % short.
slews_ns = [0.02, 0.1, 0.4]
receiver_load_pf = 0.005

[[stage]]
driver = "nand2_1"
input = "A"
receiver = "clkinv_8"
pin = "A"
held = {}
load_pf = 0
delay_bound_pct = 20
slew_bound_pct = 25

[[stage]]
driver = "buf_1"
input = "A"
receiver = "clkinv_8"
pin = "A"
held = {}
load_pf = 0
delay_bound_pct = 15
slew_bound_pct = 25

[[stage]]
driver = "a221oi_1"
input = "A1"
receiver = "clkinv_8"
pin = "A"
held = {}
load_pf = 0
delay_bound_pct = 20
slew_bound_pct = 25

[[stage]]
driver = "nand2_1"
input = "A"
receiver = "clkinv_8"
pin = "A"
held = {}
load_pf = 0.01
delay_bound_pct = 15
slew_bound_pct = 20

[[stage]]
driver = "nand2_1"
input = "A"
receiver = "fa_1"
pin = "A"
held = { B = true, CIN = false }
load_pf = 0
delay_bound_pct = 15
slew_bound_pct = 10

[[stage]]
driver = "buf_1"
input = "A"
receiver = "fa_1"
pin = "CIN"
held = { A = true, B = false }
load_pf = 0
delay_bound_pct = 10
slew_bound_pct = 10

[[stage]]
driver = "buf_1"
input = "A"
receiver = "mux2i_2"
pin = "A0"
held = { A1 = true, S = false }
load_pf = 0
delay_bound_pct = 5
slew_bound_pct = 5

[[stage]]
driver = "a221oi_1"
input = "A1"
receiver = "mux2i_2"
pin = "S"
held = { A0 = false, A1 = true }
load_pf = 0
delay_bound_pct = 15
slew_bound_pct = 15

[[stage]]
driver = "a221oi_1"
input = "A1"
receiver = "fa_1"
pin = "B"
held = { A = true, CIN = false }
load_pf = 0
delay_bound_pct = 10
slew_bound_pct = 5
